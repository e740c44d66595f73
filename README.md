# cansense

cansense is an offset-cancelled read path for one SRAM column on SKY130, for
the data memory of an automotive microcontroller. A 128-cell bitline pair is
read by a preamplifier of two self-biased inverters that are auto-zeroed
through interdigital metal-finger capacitors. A StrongARM latch decides on
the preamplifier outputs, a NAND SR latch holds the decision, and a
SystemVerilog sequencer registers it as `data_out`. Each finger capacitor has
an even finger count, so its two plates see the same capacitance to ground
and rail bounce reaches both preamplifier inputs as common mode. The column
reads a 30 mV bitline split correctly from -40 C to 125 C while the rails
bounce, and it is meant to replace the kit's plain latch-type sense
amplifier.

```
 clk rst_n row[3:0] write_en data_in                          data_out
    |                                                             ^
 sequencer (SystemVerilog on sky130_fd_sc_hd)                     |
    | pre_n  az az_n  wl[15:0]  wen din din_n  sae          sa_q  |
    v                                                             |
 bl/blb: 16 x sram_cell, cell_load (112 cells), precharge, write_driver
    |                                                             |
 sense_core: preamp (2 finger caps, 2 inverters, az switches)     |
             -> strongarm -> sr_latch ----------------------------+
```

## Results

The sense core (preamplifier, its two finger capacitors and the StrongARM
latch) is drawn in Magic. Every bench that holds the core simulates Magic's
extraction of it, and the leaf cells, the column wiring and the sequencer are
simulated from their schematics (xschem netlists and kit-cell SPICE, with
junction areas and estimated wire loads); each kit cell of the sequencer is
simulated from Magic's extraction of the kit's own layout, and each of its
nets carries the routed design's wire load. The corners are tt (1.8 V,
27 C), ss (1.62 V, -40 C), ff (1.98 V, 125 C), sf (1.62 V, -40 C) and fs
(1.62 V, 125 C).

![Drawn sense core](doc/sense_core_layout.png)

The two combs of the drawn core sit at the bottom, each
plate with its bitline below and its inverter input above, and the bitline
plate carries a reflected copy of the input plate's hookup. Above them come
the preamplifier row, the input pair and tail facing the latch row across
one channel, and the output buffers. `signoff run signoff/sense_core.toml`
ends SIGNOFF PASS: zero errors in KLayout's deck and Magic's full rules, an
LVS match in netgen, and the core alone reading a 30 mV split at tt, ss and
ff.

Every row below is judged by `signoff run signoff/cansense.toml` at every
sign-off corner, and each figure is in the datasheet with its view and the
run that made it. Rows that are still missed stand in `signoff/pending`
with their best figure, their analysis and the attempts made.

| row of the specification | limit | status on the extracted core |
|---|---|---|
| column writes and reads the checkerboard and its inverse, tt | 0 errors | met |
| the same at every corner | 0 errors | **missed at ss and sf, listed** |
| offset sigma after auto-zero, 30 fixed-seed samples | 2.5 mV (stretch 1.5 mV) | met (stretch missed) |
| error from 100 mV bounce at sense enable | 3 mV (stretch 1 mV) | met (stretch met) |
| 30 mV split through 1 kohm, both polarities | resolved | met |
| wordline at 50% to valid latch output | 4.5 ns | met |
| supply current, alternating reads | 120 uA | **missed, listed** |
| auto-zero loop phase margin | 60 deg | met |
| auto-zero start-up residue | 0.5 mV | met |
| plate-to-ground match of each finger capacitor | 2% | met |
| model read time against the transistors | 10% | met |
| sequencer bench and reset test | 0 failures, 0 unknowns | met |
| routed sequencer: slack at the slow and fast Liberty with a 5% derate, violations | at least 0 ns, 0 violations | met |

The project holds further rows of its own, each from a case of the design
review.

| project row | limit | status on the extracted core |
|---|---|---|
| model failure rate at a 10 mV split under the bounce, 100000 draws | at most 160 ppm | met |
| gain k A at sense enable, 1.25 ns after a step at e3 | at least 12 | **missed, listed** |
| the same at both supply and temperature ends of every corner | at least 12 | **missed, listed** |
| auto-zero phase margin at the same 20 points | at least 60 deg | **missed at fs, 1.62 V, -40 C, listed** |
| offset with no mismatch | at most 0.5 mV | **missed at ff and fs, listed** |
| mean offset of the 30 samples (stretch) | within 0.5 mV | missed |
| bitline split at sense enable, whole column | at least 100 mV | met |
| lowest bitline during a read | at least 1.0 V | met |
| lowest and highest preamplifier input | -0.3 V to vdd + 0.3 V | met |
| 30 mV split under 100 mV bounce, both polarities, before sense enable falls | resolved | met |
| bounce error, 10 fixed-seed mismatch samples at tt and ss | 3 mV | met |
| read current of one cell, tt, and slow NMOS and cold | 40 uA to 60 uA; at least 15 uA | met |
| cell write and read under mismatch, 30 samples at sf and fs, both temperature ends | within 2.5 ns; no flip | met |
| read bump of the low cell node (stretch) | 100 mV | met |
| write order at e5: wordline below 10% before `pre_n` below 90% | at least 0 ns | met |
| clock current of one `dfrtp_1` at 400 MHz, data held, tt | 6.825 uA to 11.375 uA | met |
| routed sequencer endpoints without a check; routed nets above their wire-load estimate | 0; 0 | met |
| phase timing table against the column's read; phase lines of the sense core's benches against the column | 5 ps; 10 ps | met |
| StrongARM reset before auto-zero closes, in the column's read | at least 0 ns | met |

The four planted faults (a dropped dummy hookup of a finger capacitor plate,
a crossed StrongARM input pair, a narrow StrongARM input device and a
sequencer that loads `data_out` after writes) are each caught by their row
in CI; the datasheet gives the figure under each.

The datasheet (`doc/datasheet.rst`) gives the access timing, every row with
the view and run behind it, the model's parameters at each corner, the
failure rate against split (`doc/failrate.csv`), the routed sequencer and
the plots. The design review record holds the case behind
each row, and the corners note holds the crossings of supply and temperature.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | 400 MHz clock, one access every four cycles |
| rst_n | in | reset, low active. Asserted asynchronously for the registers. The wordlines, write enable and sense enable are cleared in the first low phase of clk with rst_n low, so clk must fall at least once while rst_n is low. Released 0.3 ns to 0.9 ns after a falling edge of clk. The next rising edge is e0 of the first access |
| row[3:0] | in | row of the access, valid before e2 |
| write_en | in | high for a write, valid before e2 |
| data_in | in | bit to write, valid before e2 |
| data_out | out | bit read, loaded at the e0 after each read and held through writes |
| vdd_core, vdd_access, vdd_phase, vdd_wordline, vdd_col, vdd_sense | supply | the sequencer's 400 MHz core, its once-an-access logic, its phase drivers and its wordline drivers, then the array and the sense core, 1.62 V to 1.98 V, apart only so that the read testbench can measure each |
| vss | supply | ground |

An access is four clock cycles. Edge e0 is the rising edge that starts it and
each later half cycle is one more edge. The wordline is high from e3 to e4 on
a read and to e5 on a write, sense enable from e4 to e5, precharge from e5 to
e3 of the next access, and auto-zero is open only from e3 to e5 of a read.
Each line follows its edge by a few gate delays, and sense enable by two
delay cells as well, so that it rises about 1.5 ns after the wordline; the
datasheet gives each line's time at each corner.

## Using it

The tools are those of the machine image: ngspice, xschem, Yosys, Magic,
netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`), tclsh, make and the SKY130 PDK
under `$PDK_ROOT` (default `/opt/pdk`), with KLayout's Python module for the
layout picture. The project also needs `signoff`, the sign-off command of
this machine, which judges every figure against the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off. Today
`signoff/sense_core.toml` ends SIGNOFF PASS and `signoff/cansense.toml` ends
SIGNOFF OPEN, with the open rows listed in `signoff/pending`.

```
make column    # the whole column at tt: writes, reads and prints what it read
make test      # calculator and bench tests, then signoff run on each configuration in signoff/
```

`make layout` draws the sense core with `layout/sense_core.tcl` in Magic and
writes its GDS and LVS schematic under `build/`, and `make layout-png`
renders the picture above from that GDS. `make combs` draws the
finger-capacitor combs in Magic, extracts them and the kit's m1m2 finger
cells, and compares them with the sizing calculator. `make flow` runs the
sequencer through the stock ORFS flow, as the flow bench does. `make
failrate` runs the model bench at each corner and counts the model's read
failures against split, and `make plots` draws the datasheet's plots. Both
need matplotlib, which the machine image lacks, so they take the Python
interpreter from `PLOT_PYTHON` (a virtual environment with matplotlib from
PyPI served here). Neither runs in CI, and their outputs in `doc/` are
committed. `.ci/run` installs what it is missing and runs `make test`.

## Run times

The whole CI on a clean clone, pinned to six of this machine's eight cores,
took 4215 s on 2026-12-27, and the shell's `times` gave 360.8 minutes of
user and 2.7 minutes of system time in the tools. For its first 49 minutes
another CI run used the other two cores, and for 17 minutes the failure
count below shared its six. The runs contend for the machine: the column
bench, one ngspice run a corner, took 29 to 34 minutes a corner with its
five corners side by side, more than on two cores below.

On two cores the CI does not finish within 120 minutes. A clean-clone run
pinned to two cores, with the benches as they are and the model bench's old
20-minute time-out, was stopped after 118 minutes, with the column bench
done at tt and ss and under way at ff and sf, and the write, cell, flop,
phases, auto-zero, preamplifier, start-up, flow and logic benches and the
four planted faults not yet run. Up to then, with two runs at a time, each
offset run took about 15 s (125 runs), each read run about 6 minutes (seven
points), the model bench 14 to 20 minutes a corner (at sf it did not
finish within that time-out) and the column bench 22 and 19 minutes at tt and ss. The
model bench repeats the read bench's deck at each corner, and draws its 20
mismatch samples at every corner, though CI judges the failure count at tt
alone.

`make failrate`'s count of a million draws at each corner took 17 minutes
after the model bench's runs, which take as long as in CI.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | `sense_core` and `column`, the levels above the leaf cells |
| `rtl/`, `synth/` | the sequencer, its Yosys script and the writer of its kit-cell SPICE netlist |
| `tb/` | the sequencer's self-checking testbench, its reset test and the behavioural column |
| `model/` | the real-number read-path model, its one-read testbench and the failure-rate count and plot |
| `flow/` | the ORFS configuration, SDC and scripts of the sequencer's flow |
| `calc/` | the finger-capacitor sizing calculator and its tcltest suite |
| `layout/` | the Magic script of the drawn sense core, the comb generator, the comb and kit-cell comparison, and the picture renderer |
| `benches/` | ngspice testbenches, the command benches (plates, model, logic) and their tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the failure-rate table, the finger-capacitor note, the corners note, the design review record and the design failures |
| `tests/cases/` | inputs written for the tests |
| `tests/faults/` | the planted faults, each a patch with its first lines saying so |
