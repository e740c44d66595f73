Design review
=============

The plan of cansense was reviewed once before any design work, by reading
and by hand calculation from the kit's files, with no simulation. A second
reading of the plan later added three cases on rail bounce and on the gain
reached at sense enable. Every case that held was fixed in the plan, the
circuit or a testbench, and no limit of the specification was eased. The
runs that cover findings 9 and 10 came with the sequencer's testbench and
flow, which were built last. The design has since
moved away from the plan in a few places, and each of those changes is
listed in the last table with the failing case that forced it.

Each figure below is from the schematic view (leaf cells from xschem, kit
models, estimated wire loads) unless it says otherwise. "CI" means the run of
``.ci/run`` on a clean clone on 2026-12-25, which ran ``signoff run
signoff/cansense.toml`` whole. "Sim" means one ``signoff sim
signoff/cansense.toml BENCH --corner CORNER`` run of the design as committed.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 20 20

   * - #
     - failing case
     - severity
     - fix
     - covering run
     - result
   * - 1
     - The supply current did not add up. The sequencer alone came to 51 uA
       to 64 uA at tt, the inverters sit at their trip point almost all of
       the time, and a 2.5 ns wordline costs about 20 uA of bitline restore.
       The total was 119 uA to 140 uA against 120 uA.
     - fatal
     - Read wordline from e3 to e4. Inputs held in latches opened by a
       phase, no clock gate. Inverters budgeted at full duty.
     - read bench at tt, with the sequencer, the column and the sense core
       on separate supplies
     - CI: 119.9 uA in all, sequencer 73.2 uA, column 7.5 uA, sense core
       39.2 uA. The row is met with 0.05 uA to spare. The sequencer is 25 uA
       over its budget lines (40 uA and 8 uA of phase drivers) and the sense
       core 6 uA over (28 uA and 5 uA), so the 25 uA margin of the plan is
       used up. See change E below.
   * - 2
     - Auto-zero could not settle in 2.5 ns at ss, 1.62 V, -40 C. A start
       100 mV from the trip point left 5 mV to 20 mV against 0.5 mV.
     - fatal
     - Auto-zero closes at e5 and opens at e2, a 6.25 ns window.
     - startup bench from both rails with the sequencer's auto-zero window,
       every corner
     - CI: worst residue 0.112 mV at ss and 0.038 mV at sf, both at -40 C,
       against 0.5 mV.
   * - 3
     - A write released auto-zero while one bitline sat at 0 V, so the
       floating inverter input was lifted to about 2.2 V at ss and 2.4 V at
       ff, and the next auto-zero started 1.4 V away.
     - serious
     - Auto-zero held closed through every write and open only from e2 to
       e5 of a read.
     - column bench at every corner, printing the extremes of both preamp
       inputs over writes and reads of the same bitline pair
     - CI: lowest input -0.181 V (sf), highest input 0.841 V under vdd +
       0.3 V (fs). Both stay within 0.3 V of the rails at every corner.
   * - 4
     - A logic-rule cell carries about 120 uA at tt, so a 2.5 ns wordline
       discharges the bitline fully and the falling side's preamp input
       heads for -0.6 V.
     - serious
     - Read wordline from e3 to e4, and the cell sized down (access device
       0.42 um / 1.0 um) for 40 uA to 60 uA at tt.
     - project rows ``cell_read_current_tt`` and ``cell_read_current_cold``
       (cell bench), and read bench printing the bitline minimum and the
       split at sense enable, every corner
     - CI: cell read current 47.5 uA at tt, 39.6 uA at ss and 50.1 uA at
       sf. Bitline minimum 1.41 V at tt (a swing of 0.39 V), 1.31 V at ss
       and 1.54 V at ff. Split at sense enable 351 mV at tt, 265 mV at ss,
       410 mV at ff, 354 mV at sf and 184 mV at fs.
   * - 5
     - The offset budget assumed k = 0.85 and 0.5 mV of injection. The
       gates load the auto-zero node, so k is 0.77 to 0.83, and transmission
       gates inject 1 mV to 1.6 mV sigma at 125 C. The root sum reached
       2.1 mV to 2.75 mV.
     - serious
     - lvt nfet switches with half-size dummies. Long-channel inverters for
       A of 15 or more. Budget at A k = 12.
     - offset bench (30 fixed-seed samples at tt and ss, 1.62 V, -40 C and
       125 C) and preamp bench (k, A) at every corner
     - CI: offset sigma 1.00 mV (tt, -40 C), 1.34 mV (tt, 125 C), 1.12 mV
       (ss, -40 C) and 1.32 mV (ss, 125 C), against 2.5 mV. k = 0.78 at tt
       and 0.81 at ss. DC gain A = 37 at tt and 47 at ss.
   * - 6
     - The paper's conformal model gives a quarter of the lateral
       capacitance of a SKY130 comb and near-zero plate capacitance, so a
       comb sized by it would extract at 190 fF to 245 fF.
     - serious
     - Paper mode kept for its Table III test. A SKY130 stack mode with
       embedded permittivity, a sidewall term and plate-to-substrate
       capacitance, compared with Magic on generated combs.
     - tcltest suite in ``calc/tests``, and ``make combs`` (Magic
       extraction of N = 16, 32 and 48)
     - Table III within 0.2%. Stack mode within 3.0% of Magic on Cs and
       6.1% low on each plate, so no fitted correction was needed. The
       design comb (N = 32) is 54.5 fF by the calculator and 53.4 fF by
       Magic. The full table is in the finger capacitor note.
   * - 7
     - The plate-match row would compare plate nets that differ by the
       inverter hookup, about 10% of a 3 fF plate.
     - serious
     - Each whole plate net is measured, and the bitline-side plate gets a
       mirrored dummy hookup.
     - plates bench on the extracted core, with a planted layout fault that
       drops the dummy hookup
     - Sim, extracted: 4.430 fF and 4.432 fF to ground (0.06%). The planted
       fault that drops the dummy hookup reads 64%.
   * - 8
     - A column of about 1,000 MOSFETs over 640 ns may take 5 to 30 minutes
       a run, and all benches come to about 130 core-minutes.
     - serious
     - The column is timed at ss on its first landing, with a d_cosim
       fallback for the sequencer if one run exceeds 12 minutes.
     - wall time of one column run at ss and of the whole CI
     - First landing: sim column at ss 634 s, and CI on a clean clone with
       8 cores 1055 s. With the drawn core, the model, the logic bench and
       the flow: CI on a clean clone, 8 cores, 821 s in all, each column
       corner about 6.2 minutes and each model corner about 5 minutes
       beside the other runs. The d_cosim fallback is not needed.
   * - 9
     - The SR latch has no reset, and ``data_out`` was loaded after every
       access, so a write could pass on an unknown latch state.
     - minor
     - ``data_out`` is loaded only at the e0 after a read.
     - Icarus reset test with ``sa_q`` unknown until the first sense
     - The sequencer loads ``data_out`` only after reads. CI: the reset
       test releases ``rst_n`` at eight offsets from the clock edge and
       counts 0 unknown outputs (row ``logic_reset``). It also checks that
       ``sa_q`` is unknown at the e0 after each write, so a load there would
       be seen (case 25).
   * - 10
     - A falling-edge register fed through decode logic misses the 1.25 ns
       half cycle at the slow Liberty corner.
     - minor
     - The falling-edge register toggles on its own output.
     - flow slack at the slow corner
     - The reworked sequencer has no falling-edge register. Its half-cycle
       path runs from the counter through one gate into the window latch,
       which is open while the clock is low. CI, routed, slow Liberty at
       -40 C (ss, 1.60 V) with a 5% derate: the path reaches the latch
       0.16 ns after it opens and leaves 0.73 ns of borrow, and the worst
       slack of the whole sequencer at the slow Liberty is 0.183 ns (row
       ``flow_slack_slow``).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 20

   * - #
     - failing case
     - fix
     - covering run
     - result
   * - 11
     - At e4 the bitlines float with nearly all their capacitance to vss.
       A 100 mV ground step lifts both inverter inputs by about 78 mV, and
       the inverters amplify that common mode by A, which can pull both
       StrongARM inputs below threshold before the decision. A bounce bench
       with bitline sources on a quiet ground would not show it.
     - The bounce bench refers its 1 kohm bitline sources to the bounced
       vss, loads the bitlines with the cell load and the precharge, and
       requires a correct decision on a 30 mV split in both polarities
       before e5. The StrongARM input pair is PMOS (change A below).
     - project row ``bounce_split_30mv``, every corner
     - CI: resolved in both polarities at all five corners.
   * - 12
     - Without mismatch the two halves of the bounce bench are identical,
       so its threshold shift is near zero whatever the supply sensitivity
       of the inverters. About 4 mV at one sigma was estimated at ss,
       -40 C.
     - A project row runs the bounce bench with fixed-seed mismatch and
       holds the worst shift of any sample to 3 mV.
     - project row ``bounce_error_mismatch``, 10 samples at tt and at ss
     - CI: worst shift 1.18 mV (ss, sample 6), 0.50 mV at tt, against
       3 mV. The stretch of 1 mV is missed at ss by three samples of ten
       (1.06 mV to 1.18 mV). The nominal row is 0.21 mV at worst (ss).
   * - 13
     - The offset budget divides by the DC gain, but with an output time
       constant near 1.8 ns the preamp reaches a gain of about 7.5 by sense
       enable, 1.25 ns after a step at e3. A bench that lets the split
       settle would report half the true offset.
     - Every sense bench (offset, split, bounce, preamp, startup) was
       clocked from ideal edges: auto-zero opening at e2, the split at e3
       and sense enable at e4 (see case 37). The gain reached at sense
       enable is held as a row and the budget uses it.
     - project row ``preamp_gain_at_sense`` (bitline to preamp output,
       1.25 ns after a step at e3), every corner
     - CI: k A at sense enable 17.7 at tt, 12.8 at ss, 14.9 at ff, 14.5 at
       sf and 12.08 at fs, against 12. At fs the offset budget comes to
       1.35 mV, and the measured offset sigma is 1.34 mV at worst.

Cases of the review after the first landing
-------------------------------------------

The landed column was read again, netlists and waveforms, before the core was
drawn. Each case below was fixed or is listed in ``signoff/pending`` with its
best figure. "Sim" runs of the extracted core used a configuration equal to
``signoff/cansense.toml``, and "extracted" means the sense core simulated is
Magic's extraction of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 20

   * - #
     - failing case
     - fix
     - covering run
     - result
   * - 14
     - The read testbench fed the five register clock pins from its 1 kohm
       source, so about 7 uA of clock power never reached vdd_seq. With a
       kit clock buffer in the sequencer the total at tt was 127.1 uA
       against 120 uA, and the toggling half-cycle register alone drew
       14.5 uA.
     - A ``clkbuf_1`` in the RTL drives every clock pin. A window latch open
       while the clock is low replaces the half-cycle register, the output
       register is clocked once per access, and the reset-release register
       is kept with its clock gated off once it has released.
     - read bench at tt with the breakdown, column bench at ss
     - Sim on the schematic: 110.4 uA (sequencer 58.7 uA, column 7.6 uA,
       sense core 44.1 uA). The column reads at ss, tt and ff with no
       error. On the extracted core the total is 122.9 uA (sense core
       54.4 uA, sequencer 60.9 uA), above the 120 uA row; see case 22.
   * - 15
     - The comb was sized against Magic alone. Magic and the calculator read
       the kit's measured m1m2 finger cells 28% to 45% high, so the
       32-finger comb is 38.7 fF in the kit's terms, and the gain at sense
       enable at fs drops to 11.26.
     - A fitted factor of 0.71 on Cs in the calculator, with its tests, and
       the kit comparison in ``make combs``. The finger capacitor note gives
       the table.
     - ``make combs``, ``make calc-test``
     - Corrected stack mode within 3% of the kit's two plain cells.
   * - 16
     - Over the kit's cap spread of 0.7 to 1.3, no comb holds both the gain
       at sense enable at fs (needs Cs of about 55 fF or more) and the
       auto-zero start-up residue at ss (about 64 fF or less).
     - None in the comb alone. On the drawn core the rows are judged on
       Magic's extraction, and the comb is sized for that (case 21).
     - preamp and startup benches at fs and ss with Cs at 0.7 and 1.3 times
       the corrected value
     - Sim: gain 11.42 at fs and 0.7 Cs, residue 1.63 mV at ss and 1.3 Cs
       (48 fingers). Listed in ``signoff/pending``.
   * - 17
     - The corners were never crossed: slow and hot, fast and cold, fast and
       hot at low supply, sf hot, fs cold and slow at high supply.
     - Each block's shortest testbench run once at each crossing, outside CI,
       in the corners note. Two cases became rows:
       ``preamp_gain_at_sense_crossed`` and ``autozero_stability_crossed``,
       each at both ends of the supply and temperature ranges at every
       process corner.
     - split, startup, preamp, azloop, cell and read benches at the six
       crossings
     - Sim on the schematic: every row holds at every crossing except the
       gain at sense enable (10.07 at ss, 125 C, case 23). The phase margin
       is 61.7 degrees at fs, -40 C. On the extracted core it is 53.8
       degrees there, because the drawn core loads the preamplifier outputs
       more. A feedback switch of three and four fingers gave 55.6 and 58.2
       degrees, with the start-up residue at ss rising to 0.30 mV and
       0.41 mV, so the two-finger switch is kept and the point is listed.
   * - 18
     - The 6T cell was judged without mismatch.
     - The ``cell_mismatch`` testbench writes and reads one cell on the
       whole bitline, 30 fixed-seed samples at sf and fs, -40 C and 125 C:
       rows ``cell_write_mismatch`` (write within the 2.5 ns window),
       ``cell_read_mismatch`` (no flip with both bitlines held precharged)
       and the stretch row ``cell_read_bump``.
     - ``cell_mismatch`` bench, 120 samples
     - Sim on the schematic: worst write 1.254 ns (fs, 125 C), no flip in
       120 samples, worst read bump 94.8 mV (fs, -40 C).
   * - 19
     - signoff renames an inner net of the core only where the core stands
       in the deck, so the column bench's probe of the preamplifier inputs
       through the column would fail on the extraction.
     - The inverter inputs are ports of the preamplifier, so ``inl`` and
       ``inr`` are nets of ``sense_core`` itself, with the same name on the
       schematic, the extraction and the drawn labels.
     - column bench at ss on the extracted core
     - Sim, extracted: 0 errors, preamplifier inputs from 0.042 V to
       1.02 V under vdd + 0.3 V.
   * - 20
     - A plate figure summed over every net but the partner plate reads
       matched when one plate couples to a signal net and the other to vss.
     - The plates bench counts only vss and the substrate as ground and
       prints the coupling to vdd and to signal nets beside it. Its tests
       include a netlist where signal coupling hides a 10.5% mismatch to
       ground.
     - ``make bench-test``, plate row on the extracted core
     - 15 tests pass. The drawn core's plates read 4.430 fF and 4.432 fF to
       ground (0.06%).
   * - 21
     - On the extraction Magic's comb of 48 fingers is 80.9 fF, and the
       start-up residue at ss read 3.2 mV against 0.5 mV.
     - The drawn comb has 32 fingers (53.4 fF by Magic, 38.7 fF in the kit's
       terms). The gain row it costs misses on the extraction at any size.
     - startup bench on the extracted core, every corner
     - Sim, extracted: 0.16 mV at ss and 0.10 mV at sf.
   * - 22
     - The drawn core's wiring roughly doubles the switched capacitance of
       the StrongARM, so the sense core draws 54.4 uA at tt against
       44.1 uA on the schematic, and the supply row reads 122.9 uA.
     - Not fixed. A smaller clock PMOS is taken; a smaller tail (1.0 uA
       less) and narrower inverters (4.5 uA less, start-up residue 0.82 mV
       at ss) cost rows that hold, and dropping the p and q resets saved
       0.65 uA. Listed with its best figure.
     - read bench at tt on the extracted core
     - CI, extracted: 122.9 uA.
   * - 23
     - The preamplifier reaches a gain of 12.08 at sense enable at fs on the
       schematic with 1 fF of estimated wire load. The drawn core adds
       wiring on the inverter inputs and outputs, and the gain falls to
       about 6.
     - Not fixed. Inverters twice as wide reach only 8.8 on the extraction,
       at 17 uA more supply current. Listed with its best figure. The
       offset rows, which the gain protects, are held directly on the
       extracted core.
     - preamp bench on the extracted core, every corner
     - CI, extracted: 5.13 at ss, 5.13 to 7.87 over the five corners.
   * - 24
     - The offset row is a sigma about the mean, so a systematic offset
       would pass unseen, and the wiring of the drawn core is not the same
       on its two halves. The
       first balanced layout still read -2.1 mV to -3.8 mV of offset with
       no mismatch, from unequal coupling of the latch, tail and output
       nets to ``sae_n`` and the supplies.
     - Crossing pairs of tracks get like neighbours and mirror-image spans,
       ``sae_n`` runs midway between them, the clock PMOS is two mirrored
       halves and the outer input-pair units are turned over.
     - rows ``offset_nominal`` (the offset with no mismatch, every corner)
       and the stretch row ``offset_mean`` (the mean of the sigma row's own
       samples), offset bench
     - Sim on the schematic: 0.006 mV at every corner. Sim, extracted:
       0.02 mV (ss), 0.01 mV (sf), 0.35 mV (tt), 0.82 mV (ff) and 0.92 mV
       (fs) against 0.5 mV. The two hot corners stay listed.

Cases from the model, the sequencer's testbench and its flow
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 20

   * - #
     - failing case
     - fix
     - covering run
     - result
   * - 25
     - The reset test would not see an unknown latch state passed on after
       a write. ``sa_q`` becomes known at each write's sense, where the
       latch decides on nothing, and an unknown input makes the load
       condition false in Icarus, which hides the bug.
     - The inputs are valid from the first access, and the behavioural
       column drives ``sa_q`` unknown before the first read's sense and
       after every write's sense. Unknown outputs are counted on every clock
       edge after the first access, for eight release times of ``rst_n``.
       The test also checks that ``sa_q`` is unknown at the e0 after each
       write.
     - logic bench, and the planted fault ``data_out_after_write`` (the
       output register loads at every e0)
     - CI: 0 failures and 0 unknowns, and 464 unknowns under the fault.
       One logic bench run on a patched copy also counted 268 failures.
   * - 26
     - The model's read time depends on its delay input alone, so a model
       that ignored its offset and bounce inputs would pass its row. An
       input device of the StrongARM drawn 4 um wide in place of 6 um, in
       the schematic and the layout alike, moves the threshold to +7.9 mV at
       tt and still passes DRC, LVS, the 30 mV split and the read-time row.
     - Project row ``model_failrate``: the model's failure rate at a 10 mV
       split under the 100 mV bounce, 100000 draws at tt, at most 160 ppm,
       the rate of a sense amplifier at the 2.5 mV sigma limit with 1 mV of
       bounce error.
     - model bench at tt, and the planted fault ``narrow_input_device``
     - CI: 30 ppm, the bound from the count (no read failed). Under the
       fault, 11520 ppm.
   * - 27
     - At ss the SR latch output follows sense enable by 1.31 ns to 1.49 ns,
       while the pulse is 1.09 ns wide, so a model judged on the latch
       output misreads every read at ss.
     - The model requires the StrongARM decision while sense enable is
       high and lets the SR latch follow, as the latch holds the decision.
     - model bench at ss
     - CI: read time within 4.1% of the transistors at ss.
   * - 28
     - At ss the StrongARM needs 1.13 ns at 2 mV beyond its threshold,
       against the 1.09 ns pulse. Under the 100 mV bounce, 330 ppm of sense
       amplifiers misread a 10 mV split.
     - None. The specification's split is 30 mV, where no failure was
       counted at any corner in a million draws, and the failure-rate row
       is held at tt, where the offset budget is set.
     - ``make failrate``
     - 330 ppm at 10 mV at ss, and at most 3 ppm (the bound) from 15 mV up
       at every corner.
   * - 29
     - With the stock clock tree settings the flow put six ``clkbuf_8`` and
       a dummy load behind the RTL's clock buffer on a four-sink clock,
       about 139 uA at tt, more than the whole supply row, and none of it
       in the netlist that the column simulates.
     - The tree is built on ``clk`` only, so the RTL's ``clkbuf_1`` is the
       whole tree. The flow fails if a synthesised gate changes, and lists
       every cell that it adds with its current.
     - flow bench
     - CI: no cell added. The RTL's clock buffer draws 11.0 uA at tt by
       ``report_power`` on the routed design.
   * - 30
     - The removal check of the output register's reset against the fall of
       ``count[1]`` fails by 0.90 ns at the slow corner after placement. It
       is never exercised, because ``run`` rises once, at the first e0,
       while ``count[1]`` is held low.
     - A hold false path to that one reset pin, with the reason in the SDC.
       Its recovery check stays.
     - flow bench
     - CI: recovery slack 2.80 ns at the slow corner.
   * - 31
     - ``rst_n`` released at a falling edge misses the removal check of the
       reset-release register by 0.13 ns at the slow Liberty at -40 C
       (0.63 ns through the clock buffer and the clock gate and 0.74 ns of
       removal, in a 1.25 ns half cycle). The flow had been timed at the
       slow Liberty at 100 C alone, where the margin was 35 ps, while the
       column's own slow corner is at -40 C.
     - The flow times the routed design at both temperature ends of the
       slow and fast Liberty and judges the worse. The port budget is a
       release 0.3 ns to 0.9 ns after a falling edge, and the read and
       column benches release ``rst_n`` 0.4 ns after one.
     - flow bench, rows ``flow_slack_slow`` and ``flow_slack_fast``
     - CI: 0.183 ns at the slow Liberty (removal of ``rst_n``, -40 C) and
       0.111 ns at the fast one.
   * - 32
     - In zero-delay RTL simulation the output register's clock (the fall
       of ``count[1]``) and the opening of the input latches fall in the
       same time step, so a host that changed ``write_en`` before e0 would
       make the load depend on the simulator's order.
     - None. In gates the path through the latch is longer than the
       register's hold time, and the host changes its inputs only after e0,
       as the ports table says. The routed design's hold check covers it.
     - flow bench (hold at both corners)
     - CI: worst hold slack at the output register 0.957 ns at the slow
       corner and 0.306 ns at the fast one. One ``report_checks`` run on a
       routed layout of the same flow gave 1.20 ns and 0.40 ns for the path
       from ``write_held``.

Cases of the review after the specification was built
------------------------------------------------------

The landed design was read again with the core drawn: the supply current
on the kit's own cell layouts, the routed sequencer's constraints, the
order of the lines at e5 of a write, how signoff treats a deck's kit cells,
and the supply budget. Figures named "sim" come from one ``signoff sim``
run of the committed design; the flow bench is ``tclsh flow/run.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 20

   * - #
     - failing case
     - fix
     - covering run
     - result
   * - 33
     - The supply row was judged on the kit's standard-cell SPICE
       netlists, whose devices carry no junction areas and no wiring, and
       the sequencer's nets carried no wire load. One ``dfrtp_1`` clocked
       at 400 MHz draws 3.82 uA there against 9.1 uA by the kit's typical
       Liberty.
     - Every bench that holds the sequencer simulates each kit cell from
       Magic's extraction of the kit's layout through generated
       ``[[cell]]`` entries, and the sequencer's nets carry the routed
       design's wire loads with a 1.2 margin. The read bench prints the
       current of each supply group. The sequencer was reworked toward its
       floor (design failures, "Sequencer at its power floor").
     - flop bench (project row ``flop_clock_power``), read bench at tt,
       flow bench (project row ``flow_wire_estimate``)
     - CI: 9.643 uA with the cell's entry, met; no routed net above its
       estimate. Read bench: the datasheet's supply table;
       the supply row is missed and listed with its analysis.
   * - 34
     - No output of the routed sequencer was timed, and at e5 of a write
       the precharge turned on while the wordline was still open: the
       wordline fell below 10% 0.353 ns after ``pre_n`` fell below 90% at
       tt and 0.576 ns after at ss (sim write at tt and ss, before the
       interlock). The functional models switch both in the same time step,
       so the testbench could not see it.
     - A precharge interlock: ``pre_n`` falls only after every group
       enable is low and a delay cell has passed. The SDC gives every output
       an output delay or a data check from the access timing, the write
       order among them, and the flow counts endpoints without a check and
       fails when that report is missing. The logic bench also runs the
       synthesised netlist.
     - write bench at every corner (project row ``write_order``), flow bench
       (rows ``flow_unconstrained``, ``flow_slack_slow``,
       ``flow_slack_fast``), logic bench
     - CI: write order 0.130 ns at ff, the worst of the five corners;
       0 unconstrained endpoints, slack 0.067 ns at the slow Liberty and
       0.020 ns at the fast one; 0 failures and 0 unknowns on the RTL and
       on the netlist.
   * - 35
     - signoff drops a deck's own copy of any kit cell and simulates the
       kit's bare netlist in its place, with no warning, so kit cells
       extracted by a build step would never be simulated.
     - ``make kit-cells`` writes a ``[[cell]]`` entry with ``parasitics =
       "c"`` for each kit cell that the netlist or a bench instantiates, and
       ``make kit-cells-check``, part of ``make test``, fails when a cell has
       none or when the model bench's cell key leaves one out.
     - flop bench run once without the ``dfrtp_1`` entry
     - sim flop at tt without the entry: 3.82 uA, the row missed; with it,
       9.643 uA.
   * - 36
     - The supply budget added up only with lines below their measured
       floors.
     - The read bench measures each group from its own supply, so the
       budget can be checked line by line against the floors. The
       sequencer's 400 MHz core alone is above its 36 uA line: its three
       clocked elements and clock buffer take 37 uA on their clock alone by
       the kit's typical Liberty, before any data or output load.
     - read bench at tt, split by group
     - the datasheet's supply table; the row stays missed
       and listed, with the attempts in the design failures note.
   * - 37
     - Ideal edges gave the split 1.25 ns before sense enable; the column
       gave 0.52 ns at ss, -40 C, and 4.41 mV.
     - Benches on the column's timing; sense enable 1.5 ns after the wordline.
     - phases, offset benches
     - CI of 2026-12-27: 2.02 mV.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 20

   * - #
     - failing case
     - change
     - covering run
     - result
   * - A
     - The NMOS-input StrongARM froze half regenerated at ss, -40 C, where
       injection, kickback and the common-mode drop under bounce left its
       inputs near 0.6 V. The bounce error was 22 mV at ss.
     - PMOS lvt input pair, which gains overdrive as the preamp outputs
       fall.
     - bounce bench, every corner, and the project rows 11 and 12
     - CI: bounce error 0.21 mV at worst (ss) against 3 mV.
   * - B
     - With sense enable held until e0 of the next access, the StrongARM
       reset kicked the preamp outputs inside the auto-zero window. The
       start-up residue was 0.96 mV at ss and fs.
     - Sense enable falls at e5, together with the closing of auto-zero.
       The SR latch holds the decision until ``data_out`` loads at e0.
     - startup bench and column bench, every corner
     - CI: residue 0.112 mV at worst. The column reads with no error at
       all five corners.
   * - C
     - With the trip point near vdd / 2, the NMOS feedback switch was nearly
       off at fs, 1.62 V, 125 C, and the start-up residue reached 70 mV.
     - The inverter NMOS is the stronger device, so the trip point sits near
       0.45 vdd, and the switch has two fingers.
     - azloop and startup benches, every corner
     - CI: phase margin 85.7 degrees at worst (fs), unity-gain frequency
       0.29 GHz there. Residue 0.002 mV at fs.
   * - D
     - The wordline rose after sense enable at ss, because synthesis put
       the e3 edge through a deep shared decoder. The split at sense enable
       was about 0 mV at ss and sf.
     - The e3 and e4 edges go through kit gates placed in the RTL
       (``pre_n``, ``sae``, group enables and wordline drivers), with the
       row selected from e2.
     - read bench, every corner
     - CI: split at sense enable 265 mV at ss and 354 mV at sf.
   * - E
     - The sequencer has five registers clocked every cycle where the plan
       budgets three, and the inverters draw 17.5 uA each at tt where the
       plan budgets 14 uA. The supply current at tt is 119.9 uA against
       120 uA.
     - The sequencer was reworked after the first landing (case 14). The
       reset-release register stays, because dropping it moved the phases by
       a cycle at ss (see the design failures), and the inverter current
       stays, because the start-up residue at ss needs it.
     - read bench at tt
     - First landing, CI: 119.9 uA. Now 110.4 uA on the schematic and
       122.9 uA on the extracted core (case 22).
   * - F
     - With the core drawn as first planned, the StrongARM took 2.03 ns at
       ss, -40 C from sense enable to its output at half supply, against
       0.71 ns on the schematic, and missed the 1.25 ns sense pulse. The
       latch nodes carried 15 fF of wiring each.
     - The latch PMOS and NMOS share one row and face the input pair, tail
       and clock PMOS across one channel. The clock inverter NMOS is 4 um,
       the tail 12 um, the input pair 6 um (so the kick cancellers 0.63 um),
       and the output inverters are skewed toward the edge of a decision,
       their NMOS lvt.
     - ``signoff run signoff/sense_core.toml`` (its own bench on the core
       alone), split and bounce benches on the extracted core
     - Sim, extracted: 0.93 ns at ss without bounce, and a 30 mV read under
       bounce resolved at every corner.
   * - G
     - The split, bounce and offset benches held sense enable high past e5
       and judged the outputs at 9.9 ns, 0.97 ns after sense enable rose
       through its driver, where the column gives the StrongARM the whole
       1.25 ns pulse. Near the threshold the buffered outputs had not moved
       by then, and the bisections followed their small differences.
     - Sense enable is a 1.25 ns pulse falling at e5 through the same
       driver, a read counts when the outputs are half a supply apart 0.1 ns
       before it falls, and the bisections read the sign on the latch
       nodes at that time.
     - split, bounce and offset benches, every corner
     - Sim, extracted: bounce error 0.15 mV to 0.24 mV at every corner
       (8 mV to 10.6 mV at ss before the bisection read the latch).
