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
nets carries the routed design's wire load. "CI" is `signoff run
signoff/cansense.toml` as run by `.ci/run` on a clean clone on 2026-12-26.
"Sim" is one `signoff sim signoff/cansense.toml BENCH --corner CORNER` run,
and "first landing" is the CI run of the design before the core was drawn.
The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 125 C), sf
(1.62 V, -40 C) and fs (1.62 V, 125 C).

![Drawn sense core](doc/sense_core_layout.png)

The drawn core is 20.4 um by 57.2 um. The two combs sit at the bottom, each
plate with its bitline below and its inverter input above, and the bitline
plate carries a reflected copy of the input plate's hookup. Above them come
the preamplifier row, the input pair and tail facing the latch row across
one channel, and the output buffers. `signoff run signoff/sense_core.toml`
ends SIGNOFF PASS: zero errors in KLayout's deck and Magic's full rules, an
LVS match in netgen, and the core alone reading a 30 mV split at tt, ss and
ff.

| row of the specification | limit | extracted core (CI) | where | schematic | run of the schematic figure |
|---|---|---|---|---|---|
| column writes and reads the checkerboard and its inverse, tt | 0 errors | 0 | tt | 0 | first landing |
| the same at every corner | 0 errors | **30 at ss and 15 at sf, listed** | ss | 0 | first landing |
| offset sigma after auto-zero, 30 fixed-seed samples | 2.5 mV (stretch 1.5 mV) | 1.91 mV | ss, 1.62 V, 125 C | 1.34 mV | first landing |
| error from 100 mV bounce at sense enable | 3 mV (stretch 1 mV) | 0.23 mV | fs | 0.21 mV | first landing |
| 30 mV split through 1 kohm, both polarities | resolved | resolved | all five | resolved | first landing |
| wordline at 50% to valid latch output | 4.5 ns | 1.86 ns | ss, 1.62 V, -40 C | 2.17 ns | first landing |
| supply current, alternating reads | 120 uA | **190.3 uA, listed** | tt | 122.9 uA on the kit's bare cell netlists | CI of the previous landing |
| auto-zero loop phase margin | 60 deg | 75.0 deg | fs | 85.7 deg | first landing |
| auto-zero start-up residue | 0.5 mV | 0.163 mV | ss | 0.112 mV | first landing |
| plate-to-ground match of each finger capacitor | 2% | 0.064% | | | only on the extraction |
| model read time against the transistors | 10% | 1.6% (model against the extracted core) | ss | | the model simulates no schematic |
| sequencer bench and reset test (RTL and synthesised netlist in Icarus with the read-path model) | 0 failures, 0 unknowns | 0 and 0 on each | | | RTL and netlist only |
| routed sequencer: worst slack at the slow and fast Liberty, each at -40 C and 100 C, with a 5% derate, violations | at least 0 ns, 0 violations | 0.067 ns and 0.020 ns, 0 violations | fast, -40 C | | routed layout only |

The stretch offset sigma of 1.5 mV is missed on the extracted core (1.41 mV
to 1.91 mV over the four points). The supply current is listed in
`signoff/pending` with its analysis and the attempts made; the datasheet
splits it by supply group (sim read, tt), and the design failures note
holds the sequencer's attempts at its power floor.

The project holds further rows of its own, each from a case of the design
review. Rows missed on the extracted core after recorded attempts are listed
in `signoff/pending` with their best figure.

| project row | limit | extracted core (CI) | where |
|---|---|---|---|
| model failure rate at a 10 mV split under the bounce, 100000 draws | at most 160 ppm | 30 ppm, the bound from the count (no read failed) | tt |
| gain k A at sense enable, 1.25 ns after a step at e3 | at least 12 | **5.13, listed** | ss |
| the same at both supply and temperature ends of every corner | at least 12 | **5.13, listed** | ss, 1.62 V, -40 C |
| auto-zero phase margin at the same 20 points | at least 60 deg | **53.8 deg, listed** | fs, 1.62 V, -40 C |
| offset with no mismatch | at most 0.5 mV | **0.92 mV, listed** (0.35 mV at tt, 0.03 mV at ss) | fs |
| mean offset of the 30 samples (stretch) | within 0.5 mV | 0.46 mV | tt, 1.62 V, 125 C |
| bitline split at sense enable, whole column | at least 100 mV | 106 mV | ss |
| lowest bitline during a read | at least 1.0 V | 1.46 V | tt |
| lowest preamplifier input | at least -0.3 V | -0.05 V | sf |
| highest preamplifier input, margin under vdd + 0.3 V | at least 0 V | 0.84 V | fs |
| 30 mV split under 100 mV bounce, both polarities, before sense enable falls | resolved | resolved | all five |
| bounce error, 10 fixed-seed mismatch samples | 3 mV | 1.89 mV | ss |
| read current of one cell | 40 uA to 60 uA | 47.5 uA | tt |
| read current of one cell, slow NMOS and cold | at least 15 uA | 39.6 uA | ss |
| cell write under mismatch, 30 samples at sf and fs, both temperature ends | within 2.5 ns | 1.31 ns | fs, 125 C |
| cell holds its data on a read under mismatch, same samples | no flip | no flip | all 120 |
| read bump of the low cell node (stretch) | 100 mV | 94.8 mV | fs, -40 C |
| write order at e5: wordline below 10% before `pre_n` below 90% | at least 0 ns | 0.130 ns | ff |
| clock current of one `dfrtp_1` at 400 MHz, data held, tt | 6.825 uA to 11.375 uA | 9.643 uA (3.82 uA without its extracted layout) | tt |
| routed sequencer endpoints without a check; routed nets above their wire-load estimate | 0; 0 | 0; 0 | |

The four planted faults are caught in CI. Dropping the bitline plate's dummy
hookup moves the plate match to 64%. A StrongARM input pair crossed in both
the schematic and the layout (so LVS still matches) fails the 30 mV split at
every corner. One StrongARM input device drawn 4 um wide in place of 6 um,
again in both views, moves the offset by 7.9 mV at tt and the model's
failure rate at 10 mV to 11520 ppm. A sequencer that loads `data_out` after
writes too leaves 464 unknown outputs in the reset test.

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
e3 of the next access, and auto-zero is open only from e2 to e5 of a read.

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

The whole CI on a clean clone with 8 cores took 1027 s on 2026-12-26, 855 s
of it in the benches of the column configuration, run side by side, and
166 s in its four planted faults; the shell's `times` gave 116.6 minutes of
user and 1.3 minutes of system time in the tools. With the kit's bare cell
netlists the run took 821 s (2026-12-25); the 206 s more come with every
kit cell from its extracted layout, the sequencer's wire loads and its
larger netlist, which were not timed apart. On 2 cores the CPU time alone
gives at least 59 minutes of wall time; no 2-core run was made. The longest runs are the column bench,
about 6.2 minutes a corner with the five corners running together, and the
model bench, about 5 minutes a corner (its ngspice decks, up to three at a
time, and the model in Icarus). Each read run takes about two minutes, each
bounce run 28 s to 38 s, each offset run 6 s to 10 s, the flow bench 65 s,
the logic bench 4 s and every other run a few seconds. The configuration of
the drawn core alone (DRC, LVS, extraction and its bench) takes about 10 s.
`make failrate` took 18 minutes, most of it in the million draws at each
corner, and `make plots` 33 s.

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
