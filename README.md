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

Every figure below comes from the schematic view: leaf cells netlisted by
xschem, kit models, junction areas on every device and estimated wire loads.
The sense core is not drawn yet, so no figure is from an extracted layout.
"CI" is `signoff run signoff/cansense.toml` as run by `.ci/run` on a clean
clone on 2026-12-25, and "sim" is one `signoff sim signoff/cansense.toml
BENCH --corner CORNER` run. The corners are tt (1.8 V, 27 C), ss (1.62 V,
-40 C), ff (1.98 V, 125 C), sf (1.62 V, -40 C) and fs (1.62 V, 125 C).

| row of the specification | limit | figure | where | view | run |
|---|---|---|---|---|---|
| column writes and reads the checkerboard and its inverse, tt | 0 errors | 0 | tt | schematic | CI |
| the same at every corner | 0 errors | 0 | all five | schematic | CI |
| offset sigma after auto-zero, 30 fixed-seed samples | 2.5 mV (stretch 1.5 mV) | 1.34 mV | tt, 1.62 V, 125 C | schematic | CI |
| error from 100 mV bounce at sense enable | 3 mV (stretch 1 mV) | 0.21 mV | ss | schematic | CI |
| 30 mV split through 1 kohm, both polarities | resolved | resolved | all five | schematic | CI |
| wordline at 50% to valid latch output | 4.5 ns | 2.17 ns | ss, 1.62 V, -40 C | schematic | CI |
| supply current, alternating reads | 120 uA | 119.9 uA | tt | schematic | CI |
| auto-zero loop phase margin | 60 deg | 85.7 deg | fs | schematic | CI |
| auto-zero start-up residue | 0.5 mV | 0.112 mV | ss | schematic | CI |
| plate-to-ground match of each finger capacitor | 2% | not measured | | extracted layout | core not drawn |
| model read time against the transistors | 10% | not measured | | model | model not built |
| sequencer bench, reset test, routed slack and violations | 0 failures, 0 unknowns, slack of at least 0 ns, 0 violations | not measured | | | bench and flow not built |

The project holds further rows of its own, each from a case of the design
review.

| project row | limit | figure | where | run |
|---|---|---|---|---|
| gain k A at sense enable, 1.25 ns after a step at e3 | at least 12 | 12.08 | fs | CI |
| bitline split at sense enable, whole column | at least 100 mV | 184 mV | fs | CI |
| lowest bitline during a read | at least 1.0 V | 1.41 V | tt | CI |
| lowest preamplifier input | at least -0.3 V | -0.18 V | sf | CI |
| highest preamplifier input, margin under vdd + 0.3 V | at least 0 V | 0.84 V | fs | CI |
| 30 mV split under 100 mV bounce, both polarities, before e5 | resolved | resolved | all five | CI |
| bounce error, 10 fixed-seed mismatch samples | 3 mV | 1.18 mV | ss | CI |
| read current of one cell | 40 uA to 60 uA | 47.5 uA | tt | CI |
| read current of one cell, slow NMOS and cold | at least 15 uA | 39.6 uA | ss | CI |

The supply current at tt splits into 73.2 uA for the sequencer, 7.5 uA for
the column and 39.2 uA for the sense core (CI). The supply current row is met
with no margin, and the design review record says where the current goes over
the plan. That record also holds the case behind each project row and the
figures that cover it.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | 400 MHz clock, one access every four cycles |
| rst_n | in | reset, low active, asserted asynchronously. The first rising edge of clk after its release is e0 of the first access |
| row[3:0] | in | row of the access, valid before e2 |
| write_en | in | high for a write, valid before e2 |
| data_in | in | bit to write, valid before e2 |
| data_out | out | bit read, loaded at the e0 after each read and held through writes |
| vdd_seq, vdd_col, vdd_sense | supply | sequencer, array and sense core, 1.62 V to 1.98 V, apart only so that the read testbench can measure each |
| vss | supply | ground |

An access is four clock cycles. Edge e0 is the rising edge that starts it and
each later half cycle is one more edge. The wordline is high from e3 to e4 on
a read and to e5 on a write, sense enable from e4 to e5, precharge from e5 to
e3 of the next access, and auto-zero is open only from e2 to e5 of a read.

## Using it

The tools are those of the machine image: ngspice, xschem, Yosys, Magic,
tclsh, make and the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`). The
project also needs `signoff`, the sign-off command of this machine, which
judges every figure against the locked limits. Only a run whose last line is
SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, with the open
rows listed in `signoff/pending`.

```
make column    # the whole column at tt: writes, reads and prints what it read
make test      # calculator tests, then signoff run on each configuration in signoff/
```

`make combs` draws three finger-capacitor combs in Magic, extracts them and
compares them with the sizing calculator. `.ci/run` installs what it is
missing and runs `make test`.

## Run times

One column run at ss took 634 s with one other column run beside it (sim
column, ss), under the 12 minutes past which the plan would drive the
sequencer state through d_cosim. The whole CI on a clean clone with 8 cores
took 1055 s, with the benches running side by side. In that run each column
corner took about 14 minutes, each read run 3 to 4.5 minutes, each bounce run
about a minute, each offset sample 10 s to 15 s, and the split, azloop,
startup, preamp and cell benches a few seconds.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | `sense_core` and `column`, the levels above the leaf cells |
| `rtl/`, `synth/` | the sequencer, its Yosys script and the writer of its kit-cell SPICE netlist |
| `calc/` | the finger-capacitor sizing calculator and its tcltest suite |
| `layout/` | the Magic generator of finger-capacitor combs |
| `benches/` | ngspice testbenches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the finger-capacitor note, the design review record and the design failures |
| `tests/cases/` | inputs written for the tests |
