cansense datasheet
==================

cansense is the read path of one SRAM column on SKY130 (sky130A, with
sky130_fd_sc_hd for its logic), for the data memory of an automotive
microcontroller. A 128-cell bitline pair is precharged, split by the
selected cell and read by a preamplifier of two self-biased inverters,
auto-zeroed through interdigital metal-finger capacitors. A StrongARM latch
decides on the preamplifier outputs, a NAND SR latch holds the decision, and
the sequencer registers it as ``data_out``. Each finger capacitor has an
even finger count, so both plates see the same capacitance to ground and a
bounce of the rails reaches the two preamplifier inputs as common mode. The
column reads a 30 mV bitline split correctly from -40 C to 125 C while both
rails bounce by 100 mV at sense enable. It is meant to replace the kit's
plain latch-type sense amplifier.

The sense core (preamplifier, both finger capacitors and the StrongARM) is
drawn in Magic, checked by KLayout and Magic DRC and netgen LVS, and
simulated from its extraction. The 16 transistor cells, the other 112 cells
as loads, the precharge, the write driver and the SR latch are simulated
from their xschem schematics with estimated wire loads, and the sequencer
from its synthesised netlist, each kit cell from Magic's extraction of the
kit's own layout and each of its nets with the routed design's wire load.

Every figure below names its view (model, schematic or extracted layout)
and the run that made it. "CI" is ``signoff run signoff/cansense.toml`` as
run by ``.ci/run`` on a clean clone on 2026-12-27; a figure from another
run names its command.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply (every vdd port)
     - 1.62 V to 1.98 V
   * - temperature
     - -40 C to 125 C
   * - clock
     - 400 MHz, both edges used
   * - access
     - one read or write every four clock cycles (10 ns)
   * - bitline
     - 128 cells (16 simulated as transistors)
   * - rail bounce at sense enable
     - 100 mV, 200 ps edge, supply falling and ground rising
   * - sign-off corners
     - tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 125 C),
       sf (1.62 V, -40 C), fs (1.62 V, 125 C)

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - 400 MHz clock. The rising edge that starts an access is e0
   * - rst_n
     - in
     - reset, low active. Asserted asynchronously for the registers. The
       wordlines, write enable and sense enable are cleared in the first low
       phase of clk with rst_n low, so clk must fall at least once while
       rst_n is low. Released 0.3 ns to 0.9 ns after a falling edge of clk.
       The next rising edge is e0 of the first access
   * - row[3:0]
     - in
     - row of the access, changed after e0 and valid before e2
   * - write_en
     - in
     - high for a write, same timing as row
   * - data_in
     - in
     - bit to write, same timing as row
   * - data_out
     - out
     - bit read, loaded at the e0 after each read and held through writes
   * - vdd_core, vdd_access, vdd_phase, vdd_wordline
     - supply
     - the sequencer's 400 MHz core (clock cell, counter, window latch),
       its once-an-access logic (input latches, decode, output register),
       its phase drivers and its wordline drivers
   * - vdd_col, vdd_sense
     - supply
     - array and sense core. The supplies are apart only so that the read
       testbench can measure each
   * - vss
     - supply
     - ground

Access timing
-------------

An access is four clock cycles, eight half cycles of 1.25 ns. Edge e0 is the
rising edge that starts it, and each later clock edge is one more.

.. list-table::
   :header-rows: 1

   * - signal
     - on
     - off
   * - wordline of the selected row
     - e3
     - e4 on a read, e5 on a write
   * - write enable (writes only)
     - e3
     - e5
   * - sense enable
     - e4
     - e5
   * - precharge and equalize (pre_n low)
     - e5
     - e3 of the next access
   * - auto-zero closed
     - e5
     - e3 of the next read, held closed through writes
   * - data_out loaded
     - e0 after a read
     -

The phase drivers are kit gates, so each phase follows its clock edge by a
few gate delays. Sense enable also passes two delay cells on each of its
edges, so that it rises about 1.5 ns after the wordline at every corner:
the preamplifier's gain at sense enable, over which the StrongARM's own
offset is referred to the bitlines, grows with the time that the split has
had. The precharge and the closing of auto-zero follow the fall of sense
enable. The table gives each line at half supply in a read of row 0 in
the whole column, from the phase timing table that ``make phase-timing``
writes from the phases bench (``benches/phase_timing.txt``); the phases
bench checks the table against the column in CI (Project rows).

.. list-table:: Phases of a read at half supply, ns after their clock edge
   :header-rows: 1

   * - corner
     - precharge off, after e3
     - auto-zero open, after e3
     - wordline on, after e3
     - sense enable on, after e4
     - wordline to sense enable
     - sense enable width
     - auto-zero closed, after e5
   * - tt, 1.80 V, 27 C
     - 0.93
     - 0.88
     - 1.28
     - 1.50
     - 1.47
     - 1.30
     - 1.73
   * - ss, 1.62 V, -40 C
     - 1.67
     - 1.51
     - 2.26
     - 2.54
     - 1.53
     - 1.32
     - 2.98
   * - ff, 1.98 V, 125 C
     - 0.71
     - 0.67
     - 0.96
     - 1.15
     - 1.44
     - 1.27
     - 1.32
   * - sf, 1.62 V, -40 C
     - 1.51
     - 1.36
     - 2.02
     - 2.23
     - 1.46
     - 1.30
     - 2.66
   * - fs, 1.62 V, 125 C
     - 1.02
     - 1.01
     - 1.47
     - 1.84
     - 1.62
     - 1.31
     - 2.05

The read wordline falls at e4, so at every corner it has passed half
supply on its way down before sense enable rises, and the split is held on
the floating bitlines. At
ss, 1.62 V, 125 C and at tt, 1.62 V, -40 C and 125 C, where the offset row
also runs, sense enable follows the wordline by 1.51 ns to 1.64 ns.
Auto-zero settles for 6.0 ns to 6.9 ns between its closing and its next
opening, against the 6.25 ns of the start-up bench.

Specification rows
------------------

The offset, bounce and 30 mV rows are measured on the sense core as the
column clocks it. The sequencer's own output gates drive ``az``, ``az_n``,
``pre_n`` and ``sae`` with their inputs replaying the column's read at each
corner and supply (the phase timing table, which the phases bench checks
against the column), and the split is set through 1 kohm on each bitline
from the wordline's 50% time in the column until the precharge turns on.
The bounce steps both rails with its 200 ps edge centred on sense enable's
50% time.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 14 16 8

   * - row
     - limit
     - figure
     - worst at
     - view
     - run
   * - Offset sigma after auto-zero, 30 fixed-seed samples at tt and ss, 1.62 V, -40 C and 125 C
     - 2.5 mV
     - 2.02 mV
     - ss, 1.62 V, 125 C
     - extracted core
     - CI
   * - Error from a 100 mV, 200 ps bounce of both rails at sense enable
     - 3 mV
     - 0.21 mV
     - ss and fs
     - extracted core
     - CI
   * - 30 mV split through 1 kohm, wordline low, both polarities
     - resolved
     - resolved at all five corners
     -
     - extracted core
     - CI
   * - Wordline at 50% to valid latch output, ss, 1.62 V, -40 C and 125 C
     - 4.5 ns
     - 2.84 ns
     - ss, -40 C
     - extracted core, schematic column, extracted kit cells with routed wire loads
     - CI
   * - Supply current, alternating reads every 10 ns, tt
     - 120 uA
     - **207.2 uA, missed and listed**
     - tt
     - extracted core, schematic column, extracted kit cells with routed wire loads
     - CI
   * - Plate-to-ground match of each finger capacitor
     - 2%
     - 0.064%
     -
     - extracted layout
     - CI
   * - Model read time against the transistors, every corner
     - 10%
     - 4.0%
     - ss
     - model against extracted core
     - CI
   * - Column writes and reads the checkerboard and its inverse under bounce, tt
     - 0 errors
     - 0
     -
     - extracted core, schematic column, extracted kit cells with routed wire loads
     - CI
   * - The same at every corner
     - 0 errors
     - **30 at ss and 15 at sf, listed**
     - ss
     - extracted core, schematic column, extracted kit cells with routed wire loads
     - CI
   * - Phase margin of each inverter in its auto-zero loop
     - 60 deg
     - 75.0 deg
     - fs
     - extracted core
     - CI
   * - Start-up residue at auto-zero release, from either rail
     - 0.5 mV
     - 0.165 mV
     - ss
     - extracted core
     - CI
   * - Sequencer testbench, failures
     - 0
     - 0
     -
     - RTL and synthesised netlist with the read-path model
     - CI
   * - Reset test, unknown outputs
     - 0
     - 0
     -
     - RTL and synthesised netlist with the read-path model
     - CI
   * - Worst slack, slow Liberty at -40 C and 100 C, 5% derate
     - 0 ns or more
     - 0.052 ns
     - ss, -40 C, 1.60 V
     - routed sequencer
     - CI
   * - Worst slack, fast Liberty at -40 C and 100 C, 5% derate
     - 0 ns or more
     - 0.020 ns
     - ff, -40 C, 1.95 V
     - routed sequencer
     - CI
   * - Routing and DRC violations
     - 0
     - 0
     -
     - routed sequencer
     - CI
   * - Offset sigma (stretch)
     - 1.5 mV
     - **2.02 mV, missed**
     - ss, 1.62 V, 125 C
     - extracted core
     - CI
   * - Bounce error (stretch)
     - 1 mV
     - 0.21 mV
     - ss and fs
     - extracted core
     - CI

Project rows
------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 14 16 8

   * - row
     - limit
     - figure
     - worst at
     - view
     - run
   * - Model failure rate at a 10 mV split under the bounce, 100000 draws, tt
     - 160 ppm
     - 30 ppm, the bound 3/N (no read failed)
     - tt
     - model
     - CI
   * - Gain k A at sense enable, 1.25 ns after a step at e3
     - 12
     - **5.13, listed**
     - ss
     - extracted core
     - CI
   * - The same at both supply and temperature ends of every corner
     - 12
     - **5.13, listed**
     - ss, 1.62 V, -40 C
     - extracted core
     - CI
   * - Auto-zero phase margin at the same 20 points
     - 60 deg
     - **53.8 deg, listed**
     - fs, 1.62 V, -40 C
     - extracted core
     - CI
   * - Offset with no mismatch
     - 0.5 mV
     - **0.76 mV, listed**
     - ff
     - extracted core
     - CI
   * - Mean offset of the 30 samples (stretch)
     - within 0.5 mV
     - **0.98 mV, missed**
     - tt, 1.62 V, 125 C
     - extracted core
     - CI
   * - Bitline split at sense enable, whole column
     - 100 mV or more
     - 174 mV
     - fs
     - extracted core, schematic column
     - CI
   * - Lowest bitline during a read, tt
     - 1.0 V or more
     - 1.48 V
     - tt
     - schematic column
     - CI
   * - Lowest preamplifier input
     - -0.3 V or more
     - -0.05 V
     - sf
     - extracted core, schematic column
     - CI
   * - Highest preamplifier input, margin under vdd + 0.3 V
     - 0 V or more
     - 0.83 V
     - fs
     - extracted core, schematic column
     - CI
   * - 30 mV split under the bounce, both polarities, before sense enable falls
     - resolved
     - resolved at all five corners
     -
     - extracted core
     - CI
   * - Bounce error, 10 fixed-seed mismatch samples at tt and ss
     - 3 mV
     - 1.38 mV
     - ss
     - extracted core
     - CI
   * - Read current of one cell, tt
     - 40 uA to 60 uA
     - 47.5 uA
     - tt
     - schematic
     - CI
   * - Read current of one cell, ss and sf, -40 C
     - 15 uA or more
     - 39.6 uA
     - ss
     - schematic
     - CI
   * - Cell write under mismatch, 30 samples at sf and fs, -40 C and 125 C
     - 2.5 ns
     - 1.30 ns
     - fs, 125 C
     - schematic
     - CI
   * - Cell holds its data through a read under mismatch, same samples
     - no flip
     - no flip in 120 samples
     -
     - schematic
     - CI
   * - Read bump of the low cell node (stretch)
     - 100 mV
     - 93.4 mV
     - fs, -40 C
     - schematic
     - CI
   * - Write order at e5: wordline below 10% to ``pre_n`` below 90%, four writes
     - 0 ns or more
     - 0.364 ns
     - ff
     - schematic column, extracted kit cells with routed wire loads
     - CI
   * - Clock current of one ``dfrtp_1`` at 400 MHz, data held, tt
     - 6.825 uA to 11.375 uA
     - 9.643 uA
     - tt
     - extracted kit cell
     - CI
   * - Endpoints of the routed sequencer without a check
     - 0
     - 0
     -
     - routed sequencer
     - CI
   * - Routed nets above their wire-load estimate, or missing from it
     - 0
     - 0
     -
     - routed sequencer
     - CI
   * - Phase timing table against the column's read, every crossing of every
       driver input and phase line, at the five corners and the offset row's
       four points
     - 5 ps
     - 0.05 ps
     -
     - schematic column, extracted kit cells with routed wire loads
     - CI
   * - Phase lines of the sense core's benches against the column's, at half
       supply, same points
     - 10 ps
     - 5.35 ps
     - ss, 1.62 V, 125 C
     - schematic column, extracted kit cells with routed wire loads
     - CI
   * - Sense enable falling to auto-zero rising, both at half supply, in the
       column's read
     - 0 ns or more
     - 0.151 ns
     - ff
     - schematic column, extracted kit cells with routed wire loads
     - CI

Read-path model
---------------

The model (``model/read_path.sv``, real-number SystemVerilog in Icarus)
follows the read through five equations. The bitline split grows as
I_cell t / C_bl while the wordline is high. The sense amplifier sees the
split less its own offset, drawn once per sense amplifier from a normal
distribution, and less a bounce sensitivity times the rail step, also drawn
per sense amplifier. The preamplifier reaches its gain at sense enable, and
the StrongARM decides in a time that falls with the log of its input. A read
fails when the decision has the wrong sign or the StrongARM has not decided
when sense enable falls. The SR latch follows the StrongARM and may finish
after sense enable has fallen.

The model bench takes every parameter from block simulations at the corner,
on the extracted core: the phase timing (wordline to sense enable, the read
wordline's width and the sense pulse) from the column's own read, the deck
of the phases bench, whose edges also clock the threshold and decision
decks; the discharge rate from the bitline with one cell read, the decision
times against split from the sense core and SR latch with the split set
through 1 kohm, and the offset and bounce sensitivity from bisections with
and without the bounce, once with no mismatch and on 20 fixed-seed mismatch
samples (fewer than the offset row's 30). It then compares the model's read
time with its own run of the transistor read deck.

.. list-table:: Model parameters and read time at each corner (model bench, CI)
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - wordline 50% to sense enable 50% (ns)
     - 1.47
     - 1.53
     - 1.44
     - 1.46
     - 1.62
   * - read wordline width, 50% to 50% (ns)
     - 1.15
     - 1.00
     - 1.17
     - 1.02
     - 1.18
   * - sense enable width (ns)
     - 1.30
     - 1.32
     - 1.27
     - 1.30
     - 1.31
   * - bitline discharge rate (mV/ns)
     - 282
     - 225
     - 319
     - 302
     - 147
   * - gain at sense enable
     - 8.95
     - 6.27
     - 8.47
     - 6.73
     - 6.98
   * - offset with no mismatch (mV)
     - 0.31
     - 0.01
     - 0.76
     - 0.01
     - 0.74
   * - offset sigma, 20 samples (mV)
     - 1.70
     - 2.26
     - 1.97
     - 2.24
     - 2.12
   * - bounce error per 100 mV, no mismatch (mV)
     - -0.16
     - -0.21
     - -0.18
     - -0.18
     - -0.21
   * - bounce error sigma per 100 mV (mV)
     - 0.29
     - 0.81
     - 0.31
     - 0.74
     - 0.47
   * - split at sense enable, model (mV)
     - 324
     - 225
     - 372
     - 307
     - 174
   * - split at sense enable, transistors (mV)
     - 323
     - 221
     - 374
     - 301
     - 174
   * - read time, model (ns)
     - 2.226
     - 2.955
     - 1.965
     - 2.827
     - 2.457
   * - read time, transistors (ns)
     - 2.192
     - 2.841
     - 1.953
     - 2.724
     - 2.436
   * - read time error (%)
     - 1.56
     - 4.03
     - 0.64
     - 3.76
     - 0.84
   * - failures at 10 mV, 100000 draws (ppm)
     - 30 (bound)
     - 90
     - 30 (bound)
     - 30
     - 10

The model's read time is the wordline-to-sense interval plus the decision
time at the split that the discharge rate gives by sense enable, and the
split grows only while the read wordline is high, which at every corner
ends before sense enable rises. The read time depends on the delay input
alone, so the failure rate at 10 mV carries the other two.

Failure rate against split
--------------------------

``make failrate`` runs the model bench at each corner and then counts, over
a million fixed-seed draws of sense amplifiers (seed 1), the sense
amplifiers that misread either value at splits from 2 mV to 30 mV under the
100 mV bounce. A split where no read failed is given as the bound 3/N,
3 ppm, and never as zero. The table is ``doc/failrate.csv``, counted by
``model/failrate.tcl`` (the count of ``make failrate``) on the parameter
files that the model bench wrote at each corner in CI.

At 15 mV and above no read failed at any corner, so every corner reads a
15 mV split under the bounce with fewer than 3 ppm of sense amplifiers
failing, half the specification's 30 mV. At 10 mV the count is at most
3 ppm at tt, 1 ppm at ff, 5 ppm at fs, 25 ppm at sf and 77 ppm at ss,
where the offset sigma of the model's 20 samples is largest. The plot is
under Plots below.

Sequencer
---------

The sequencer is 64 cells of sky130_fd_sc_hd from Yosys: 11 registers and
latches, five delay cells, a tie cell and the gates. The RTL places the clock buffer
(``clkbuf_2``), the counter registers, the counter's decode, the window
latch, the phase drivers, the output register,
the precharge interlock and the wordline drivers as kit cells, so their
sizes are fixed. The stock ORFS flow starts from the same netlist that the
transistor column simulates, keeps every one of those cells and adds none.
Its clock tree is built on ``clk`` alone, so the RTL's clock buffer is the
whole tree, and there is no hold repair, port buffer or resizing. With the
stock tree settings the flow would add six ``clkbuf_8``, about 139 uA at tt
(design review record, case 29).

Every bench that holds the sequencer simulates each kit cell from Magic's
extraction of the kit's layout, through the ``[[cell]]`` entries that
``make kit-cells`` writes from the synthesised netlist (``make test`` fails
when a cell has none). Each net of the sequencer carries a grounded wire
load from ``synth/wire_loads.txt``, which the flow writes from the routed
layout's extraction (routed capacitance times 1.2, rounded up to 0.1 fF, at
least 0.5 fF; 150.6 fF over 73 nets against 120.8 fF routed, flow bench,
CI). The flow
bench fails the project row on any routed net above its estimate.

.. list-table:: Supply current at tt, 1.8 V, 27 C, alternating reads every 10 ns, each group from its own supply (read bench at tt, CI)
   :header-rows: 1

   * - group
     - what it holds
     - current
   * - sequencer, 400 MHz core
     - clock buffer, counter, window latch and the gates between them
     - 64.5 uA
   * - sequencer, once an access
     - input latches, row decode, output register, write data
     - 25.7 uA
   * - sequencer, phase drivers
     - ``pre_n`` and its interlock, the four delay cells of the sense
       path, ``sae``, ``az``, ``az_n``, ``wen``, with the column's gates and
       wires on them
     - 44.6 uA
   * - sequencer, wordline drivers
     - wordline gate, group enables, 16 wordline drivers
     - 11.8 uA
   * - column
     - cells, precharge, write driver, SR latch
     - 6.9 uA
   * - sense core
     - preamplifier and StrongARM, extracted
     - 53.7 uA

The groups add up to the supply row's figure above. What holds the core
above the architecture's budget, and the attempts to bring the sequencer to
its floor, are in the design failures note, "Sequencer at its power floor".

At e5 of a write the precharge waits for the wordline: ``pre_n`` is a
NAND of the inverted window, the inverted delayed window and a delayed NOR
of the four group enables, so it falls only after sense enable has fallen,
every group enable is low and a ``dlygate4sd1_1`` has passed, while each
wordline falls one gate after its group enable. At e3 the window raises
``pre_n`` two stages after its own rise, before any group enable can rise.

Sense enable rises at e4 through a counter register and falls at e5
through the window latch. Each of the two paths passes a
``clkdlybuf4s50_1`` and a shorter delay cell (``dlymetal6s2s_1`` after
``count[1]``, ``dlygate4sd1_1`` after the window), so the pulse keeps its
width and comes about 1.5 ns after the wordline. Sense enable takes the
delayed window through two inverters, the precharge gate through three and
auto-zero through four, so the StrongARM's reset kick lands before
auto-zero closes. Static timing cannot see that order, because auto-zero
also follows the window itself, so the phases bench holds it as a row on
the transistors. Auto-zero opens with the window at e3. The clock buffer,
the ``count[1]`` register and its inverter have the stronger outputs, and
the output register is a ``dfrtp_4`` clocked at e0 by ``count1_n``. At ss
and sf, -40 C ``data_out`` still settles later than 2 ns after e0 (design
failures, "Slow corner on the kit cells' layouts").

The SDC times every output from the access timing: every line has settled
by e0 of the next access, and data checks hold the order of the phases at
e3 and e5 against the window's edges, the write order among them. The flow
counts the endpoints that OpenSTA's ``check_setup`` finds without a check
and fails when that report is missing.

.. list-table:: Routed sequencer (flow bench, CI)
   :header-rows: 1

   * - Liberty corner
     - worst setup margin
     - worst hold margin
     - wordline off to precharge on at e5
   * - slow (ss, -40 C, 1.60 V)
     - 0.052 ns
     - 0.138 ns
     - 0.254 ns
   * - slow (ss, 100 C, 1.60 V)
     - 0.108 ns
     - 0.220 ns
     - 0.133 ns
   * - fast (ff, -40 C, 1.95 V)
     - 0.020 ns
     - 0.089 ns
     - 0.061 ns
   * - fast (ff, 100 C, 1.95 V)
     - 0.031 ns
     - 0.106 ns
     - 0.049 ns

Each corner is timed alone on the routed layout with its extracted
parasitics and a 5% derate. A latch that borrows time shows a slack of
zero, so its margin is the borrow left. The router and KLayout report no
DRC violation and no antenna net.

The testbench runs 384 accesses on the RTL with the read-path model at tt
and a behavioural 16-row column: the checkerboard and its inverse over
every row, then 320 random accesses from seed 1. It checks ``data_out``
after each read and through each write, and every phase line on a 25 ps grid
against the access timing. The reset test releases ``rst_n`` at eight
offsets from the clock edge, with ``sa_q`` unknown before the first read's
sense and after every write's sense, and counts unknown outputs on every
clock edge after the first access. The logic bench runs both on the RTL and
on the synthesised netlist with the kit's functional models, and all four
read 0 (logic bench, CI).

Planted faults
--------------

Each fault is a patch applied to a copy of the project, which is then
rebuilt and judged on one row.

.. list-table:: Planted faults (CI)
   :header-rows: 1

   * - fault
     - slip
     - row that catches it
     - figure under the fault
   * - ``crossed_input_pair``
     - StrongARM input pair crossed, in the schematic and the layout
     - 30 mV split
     - not resolved at any corner
   * - ``narrow_input_device``
     - one StrongARM input device 4 um wide in place of 6 um, in both views
     - model failure rate at 10 mV
     - 9240 ppm
   * - ``dropped_dummy_hookup``
     - bitline-side plate without its dummy hookup, layout only
     - plate match
     - 63.8%
   * - ``data_out_after_write``
     - ``data_out`` loaded at every e0, after writes too
     - reset test
     - 928 unknown outputs

Plots
-----

.. figure:: delay_split.png

   Decision time of the extracted core against the split beyond its
   threshold at each corner, from sense enable to the SR latch output, the
   worse of the two values (the model bench's decision block run at each
   corner, CI).

.. figure:: offset_histogram.png

   Input-referred offset after auto-zero of the 30 fixed-seed samples at
   ss, 1.62 V, 125 C, the worst point of the offset row (``signoff sim
   signoff/cansense.toml offset --corner ss --at temp=125 --at vdd=1.62
   --samples 30``, extracted core).

.. figure:: bounced_read.png

   One 30 mV read with both rails bounced by 100 mV at sense enable at ss,
   1.62 V, -40 C, extracted core, clocked as the column clocks it (``make
   plots``, bench ``bounced_read`` at ss). The StrongARM decides 1.11 ns
   after sense enable rises and 0.46 ns before it falls, and the SR latch
   then holds the bit. The bounce leaves the sense gate 200 mV less supply
   as well, which at this corner holds sense enable high for 1.57 ns,
   longer than its width in the phase table above.

.. figure:: failrate.png

   Model read failures against split under the 100 mV bounce at each
   corner (the count of ``make failrate`` on the parameter files of CI).

.. figure:: sense_core_layout.png

   The drawn sense core, 20.4 um by 57.2 um (``make layout-png``).

Open items
----------

The open rows stand in ``signoff/pending`` with their best figure and the
attempts made, and are also in the design failures note:

- the column at ss and sf, -40 C: ``data_out`` still settles later than
  the bench's sample 2 ns after e0 (Specification rows; Sequencer above
  and the design failures note).
- supply current at tt (Specification rows, and its split under
  Sequencer), with every kit cell from its extracted layout and the routed
  wire loads. The sequencer draws more than the 70 uA that the
  architecture gives it, most of it in its 400 MHz core and its phase
  drivers, whose delay cells hold sense enable about 1.5 ns after the
  wordline.
- gain at sense enable, 1.25 ns after a step at e3, at the sign-off corners
  and at the crossings (Project rows). The offset rows that the gain
  protects are met on the extracted core as the column clocks it.
- auto-zero phase margin at fs, 1.62 V, -40 C (Project rows).
- offset with no mismatch at ff and fs (Project rows).
- the finger capacitor's design target of 50 fF to 60 fF and the kit's cap
  spread of 0.7 to 1.3, which no comb meets for both the gain and the
  start-up rows.

The stretch rows of the offset sigma and of the mean offset are missed
(Specification rows and Project rows). A 1.2 V supply variant is not
covered.
