Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Entries are kept when the fix lands, so the same trap is not met twice.

Sequencer synthesis mapped latches to isolation cells
-----------------------------------------------------

Yosys mapped the input latches to ``sky130_fd_sc_hd__lpflow_inputisolatch_1``,
and ABC picked ``lpflow_isobufsrc`` for one gate. These cells belong to the
power-gating family and need a switched supply. Both ``dfflibmap`` and ``abc``
now run with ``-dont_use *lpflow*``, and the latches map to ``dlxtp_1``.

Synthesised netlist check reported undriven outputs
---------------------------------------------------

``check -assert`` reported every output as undriven because Yosys did not know
the direction of the kit cells' pins. The Liberty is now read with
``read_liberty -lib`` before the RTL, so the check sees real drivers.

Wordline rose after sense enable at the slow corner
---------------------------------------------------

The first synthesised sequencer drove each wordline from the falling-edge
register through a shared ``pre_n`` gate with a heavy fanout, then a nand4
and a nor2 or nor3. The wordline reached 50% 1.05 ns after e3 at tt and
2.2 ns after e3 at ss, -40 C, while ``sae`` rose 0.81 ns after e4 there. The
split at sense enable was about 0 mV at ss and sf, and the column only read
correctly because the StrongARM was still resolving when the wordline came.
Rows on nor3 gates were also slower than rows on nor2 gates.

The fix places the e3 edges on kit gates instantiated in the RTL. The row is
selected from e2, a half cycle early, and ``half`` reaches a wordline through
a nor2 group enable and an and2 driver. ``half`` loads four group gates
instead of sixteen row gates, to keep its clock-rate switching small. The
read testbench then gave a split of 236 mV at ss, -40 C and 321 mV at tt.

NMOS-input StrongARM starved at slow and cold
---------------------------------------------

Switch injection (about -80 mV) and kickback (about -100 mV) pulled the
StrongARM inputs down to about 0.6 V at ss, -40 C. Under bounce on both rails
the preamplifier outputs also fell together, because ground bounce lifts the
bitline-coupled inverter inputs 70 mV to 85 mV above their trip point. The
latch froze half regenerated and gave a bounce error of 22 mV at ss (2.8 mV
at tt). A PMOS input pair, which only gains overdrive when the preamplifier
outputs fall, brought the error to 0.2 mV.

Auto-zero switch nearly off at fs, 125 C
----------------------------------------

With the inverter trip point near vdd/2 (1.0 V at fs, 1.62 V, 125 C), the
NMOS feedback switch had 0.62 V of gate drive against a body-affected
threshold of 0.70 V. Its conductance fell to 2.6 uS, the loop's unity-gain
frequency to 65 MHz, and the start-up residue reached 70 mV. The inverter
NMOS is now the stronger device, so the trip point sits near 0.45 vdd
(0.66 V to 0.86 V over the corners), and the switch has two fingers.

SR latch load depended on its state
-----------------------------------

The StrongARM drove the SR latch directly, and the two NAND inputs loaded its
regenerating nodes unequally depending on the stored bit. This gave 0.4 mV to
0.8 mV of hysteresis in the threshold, and 1 mV of bounce error at ss with
one buffer inverter. Three buffer inverters on each output and an lvt latch
PMOS removed it.

StrongARM reset kick inside the auto-zero window
------------------------------------------------

With ``sae`` released at e0 of the next access, the StrongARM reset kicked
the preamplifier outputs 2.5 ns before auto-zero opened. The start-up residue
was 0.96 mV at ss and fs and 0.61 mV at sf, against 0.5 mV. ``sae`` now ends
at e5, together with the auto-zero closing, because the SR latch holds the
decision until ``data_out`` loads at e0. The residue fell to 0.11 mV at ss and
0.04 mV at sf.

Reset released inside the removal window at slow and cold
---------------------------------------------------------

To save the clock power of the reset-release register (2.8 uA at tt in the
read testbench), we tried releasing the phase registers straight from
``rst_n``, with ``rst_n`` rising 0.2 ns after the first e0. At ss, -40 C the
release fell inside the removal window of ``dfrtp_1``, so the counter already
advanced at e0. Every phase moved by one cycle, and the column read the
inverse of each written bit (32 errors of 32). The reset-release register is
kept, because it makes the release independent of when the host drops
``rst_n``.

Drawn StrongARM too slow for the sense pulse at slow and cold
-------------------------------------------------------------

The first drawn core spread the latch over four device rows, with metal2
tracks in the channels between them and metal3 spines across the rows. The
extraction put 15 fF of wiring on each latch node, 9 fF on ``p`` and ``q`` and
24 fF on ``sae_n``, about twice their device load. The core alone then took
2.03 ns at ss, -40 C from ``sae`` to its output at half supply, against
0.71 ns on the schematic, and missed the 1.25 ns sense pulse. Removing the
parasitics of one group of nets at a time in the extracted netlist showed
that every group cost time, so no single fix was enough.

The fix has two parts. The layout places the latch PMOS and NMOS in one row
and the input pair, tail and clock PMOS in a flipped row facing it, so each
latch node crosses one row. Centre nets use half tracks, and the clock
inverter sits at the centre of the latch row. The StrongARM is larger: clock
inverter 4 um and 2 um, tail 12 um, input pair 6 um, and output inverters
skewed toward the edge of a decision. The latch nodes fell to 7 fF of wiring
and the extracted core answers in 1.04 ns at ss, inside the pulse.

Auto-zero switch gate coupled into the inverter inputs
-------------------------------------------------------

With the preamplifier PMOS moved beside its NMOS, the ``az`` track ran next
to the inverter input track over a longer span, and coupled 0.74 fF into it.
As ``az`` fell at e2 both inputs dropped by about 12 mV, and the preamplifier
outputs sat 0.14 V higher at sense enable. The PMOS input pair of the
StrongARM lost that much overdrive at ss, -40 C and missed the sense pulse.
A vdd track between the two now screens them (0.25 fF left, matched by
``az_n``).

Substrate taps drawn as n-taps
------------------------------

The layout script classed every device type starting with ``p`` as PMOS,
``ptap`` included, and drew n-well over the substrate taps. Magic turned them
into n-taps, the NMOS bodies were left on an untied substrate, and LVS
failed. Only ``pfet`` devices and ``ntap`` are now PMOS.

Dummy hookup cut in two by its trim
-----------------------------------

The first trim of the bitline-side dummy hookup shortened its metal3 spine,
which cut off the reflected tracks beyond it, and the plate fell by 1 fF
instead of 0.1 fF. The trim now acts on the free ends of the reflected
metal1 drops, which are leaves of the dummy, so the dummy stays in one piece.

Narrow channel tracks broke metal2 spacing
------------------------------------------

Tracks of 0.2 um instead of 0.26 um left jogs at every via pad, and a pad
next to the end of a neighbouring track came 0.04 um to 0.12 um from it. Both
Magic and the kit's KLayout deck flagged 20 to 64 places. The tracks are back
at 0.26 um.

A wrong read voided the split run
---------------------------------

With the StrongARM input pair crossed, the split bench found no falling edge
on the expected output, computed the delay from the failed measure, and
ngspice's error voided the run instead of reporting ``read_ok = 0``. A fault
that only crashes a bench is no catch. The output edge is now measured only
after a good read.

Clock power outside the sequencer supply
----------------------------------------

The read testbench drove the five register clock pins straight from its
1 kohm source, so their charge never reached ``vdd_seq``. With a
``clkbuf_1`` placed in the RTL, the sequencer drew 80.2 uA instead of
73.2 uA, and the total at tt was 127.1 uA against 120 uA (a copy of the read
testbench with an ammeter on each sequencer cell). The buffer now belongs to
the sequencer, and the registers that moved every cycle were reworked: a
window latch open while the clock is low replaces the half-cycle register,
and the output register loads once per access.

Inverter current bounded by the start-up residue
-------------------------------------------------

Lengthening the four inverter devices from 0.5 um to 0.6 um, with the
StrongARM pair at 2 um to hold the gain, cut their current by 17%, but the
start-up residue at ss rose from 0.23 mV to 1.07 mV. Narrowing the inverters
by 10% instead gave 0.57 mV against 0.5 mV. The inverters were left as
drawn.

Gated clock on the window register saved nothing
------------------------------------------------

An ``or2`` that passed only the e3 and e5 falling edges to a toggling window
register drew 9.6 uA with its gate and inverter, against 9.4 uA for a
register that samples the count every cycle. It also moved the wordline from
1.03 ns to 1.44 ns after e3 at ss. The window is now a latch open while the
clock is low.

Kit finger cells extracted as empty netlists
--------------------------------------------

Magic extracted the kit's metal-finger cells with zero capacitance, because
each cell is marked as a device (``string device primitive``). The
comparison in ``make combs`` now copies each cell into its own folder and
drops the mark with ``property device {}`` before extracting. Loading a kit
cell by its kit path also made Magic write its ``.ext`` file into the kit's
own folder, so the script loads a copy and fails unless the file appears in
its run folder.

Comb sized against Magic alone
------------------------------

The calculator's stack mode agreed with Magic to 2.5%, but both read the
kit's measured m1m2 finger cells 28% to 45% high. A 32-finger comb sized
that way is 38.7 fF in the kit's terms and gives a gain at sense enable of
11.26 at fs. A fitted factor of 0.71 now scales Cs in the calculator. Over
the kit's cap spread no finger count holds both the gain at sense at fs and
the start-up residue at ss, so both misses are listed in the finger
capacitor note.

Gain at sense enable under 12 at hot and slow points
----------------------------------------------------

The StrongARM input pair, widened to 6 um for the drawn core, loads the
preamplifier outputs, and the 32-finger comb lowers k to 0.72 to 0.76. On
the schematic the gain reached 10.0 to 11.3 at ss, sf and fs and at their
125 C and 1.62 V crossings. A 4 um pair recovers about 1.2 of it, but the
drawn core needs the wider pair for its decision time, and its own wiring
halves the gain on the extraction, so the row is listed.

A failed write read as a flipped cell
-------------------------------------

The first cell mismatch testbench judged each read against the data the
previous write should have left, so a failed write also failed the read row
and reported the high node as the bump. Each read now compares the cell just
before and 3 ns after its own wordline, and takes the bump on whichever node
was low. A write with no crossing voided the whole sample, because a failed
measure that later lines use ends the run, so ``cross_one`` and ``cross_zero``
are allowed to fail and ``write_ns`` is printed only when both writes
flipped and held.

Offset with no mismatch refused as unprefixed
---------------------------------------------

The symmetric schematic core ends its bisection 6 uV from zero, and signoff
refused 0.0061 mV against 0.5 mV as probably not in millivolts. The offset
testbench lists ``offset_abs_mv`` in ``as_printed``.

Supply current over its row on the extracted core
-------------------------------------------------

On the extracted core the supply current at tt is 122.9 uA against 120 uA
(CI), although the schematic draws 110.4 uA. The wiring of the drawn core
roughly doubles the capacitance that the StrongARM switches on every sense,
which adds about 10 uA to the sense core. Three attempts were recorded, each
on the extracted read testbench at tt. A tail of 8 um instead of 12 um saved
1.0 uA and cost decision time that the read under bounce at ss needs. Inverters
15% narrower saved 4.5 uA and raised the start-up residue at ss to 0.82 mV.
Dropping the resets of ``p`` and ``q`` saved 0.65 uA. A clock PMOS of 1 um was
kept. The row stays listed at 122.9 uA.

Gain at sense enable on the extracted core
------------------------------------------

The wiring on the inverter inputs and outputs of the drawn core halves the
gain that the preamplifier reaches by sense enable: 5.13 at ss and 5.13 to
7.87 over the corners (CI), against 12. The attempts were the first drawn
core (5.7 at fs), the preamplifier PMOS beside its NMOS with screened inputs
(6.5 at fs), and inverters 1.3 and 2 times wider in the extracted netlist
(7.4 and 8.8 at fs, for 10 uA and 34 uA more supply current). The row stays
listed. The offset and bounce rows that the gain protects are held on the
extracted core and met.

Offset with no mismatch at the hot corners
------------------------------------------

The first drawn core read -2.1 mV to -3.8 mV of offset with no mismatch at
1.62 V, from coupling that differed between its halves (symmetrizing the
extracted capacitors brought it to 0.006 mV). Balanced crossing tracks,
``sae_n`` midway between the pairs, a mirrored clock PMOS and turned-over
pair units brought it within 0.32 mV there, and 0.92 mV at fs and 0.82 mV at
ff (CI). Swapping the screens beside the latch tracks changed nothing,
because the remaining 0.2 fF between ``latl`` and ``latr`` comes from their
drops crossing different tracks. The row stays listed at 0.92 mV.

Auto-zero phase margin at fs and cold on the extracted core
------------------------------------------------------------

The crossed row reads 53.8 degrees at fs, 1.62 V, -40 C on the extracted
core against 60 degrees (61.7 on the schematic), because the drawn core loads
the preamplifier outputs more. A feedback switch of three and of four
fingers, with its dummy at half size, gave 55.6 and 58.2 degrees and raised
the start-up residue at ss to 0.30 mV and 0.41 mV against 0.5 mV. The
two-finger switch is kept and the point stays listed.

Model read every read at ss as late
-----------------------------------

The first decision table of the read-path model held the delay from sense
enable to the SR latch output, and the model required it before sense
enable fell. At ss that delay is 1.31 ns to 1.49 ns against a sense pulse of
1.09 ns, so the model called every read at ss unknown while the transistors
read in 2.21 ns. The table now holds the StrongARM time, which must end
while sense enable is high, and the SR latch time, which may follow it.

Model decision table keyed by the preamplifier output
-----------------------------------------------------

The decision times were first looked up by the preamplifier output
difference at sense enable. With an unbalanced input pair that difference is
about 50 mV at the threshold, not zero, and a read of 0 at 2 mV beyond the
threshold gave -50 mV and stopped the bench. Decision times are now looked
up by the bitline input beyond the threshold, and the gain is the slope
between the two smallest reads.

Integer ratios in the model bench
---------------------------------

Tcl divided two printed integers as integers, so a gain of 2.95 came out as
2. A test with integer points caught it, and every ratio is now taken in
floating point.

Model edges at the same instant
-------------------------------

The one-read testbench of the model drops the wordline as sense enable
rises, and Icarus ran the sense process first, so the split read 0 mV. The
model keeps the open wordline pulse and counts it up to the sense edge in
either order. The split was also kept until the next wordline, so a sense
with no wordline decided on the previous read. It is now cleared when sense
enable falls, where precharge starts.

Sequencer testbench saw unknown phases before reset
---------------------------------------------------

The first run of the sequencer testbench reported unknown wordlines at
0.1 ns, because the reset-release register is unknown until ``rst_n`` is
first asserted. The phase checks now start once reset has been asserted and
the lines have settled.

Kept gates in the stock flow
----------------------------

Marking every synthesised gate ``dont_touch`` before the floorplan kept all
53 gates out of global connection (ODB-0383), and the clock tree step then
stopped on the window latch (ODB-0370). With the gates kept, hold repair
could not place a buffer in front of a kept gate (RSZ-3009) and stopped the
clock tree step. The gates are now released for the power grid and clock
tree steps and marked again after each, timing is repaired after the tree
with setup repair limited to buffers, and the flow fails if any synthesised
gate is missing or has another cell at the end.

Stock clock tree on a four-sink clock
-------------------------------------

With the stock clock tree settings the flow put six ``clkbuf_8`` cells and a
dummy load behind the RTL's ``clkbuf_1``, about 139 uA at tt for the
buffers alone by ``report_power``, more than the whole supply row, and none
of it in the netlist that the column simulates. The tree is now built on
``clk`` only (``CTS_ARGS = -clk_nets clk``), so the RTL's clock buffer is the
whole tree, and the flow lists every cell that it adds.

Port budgets taken from a generated clock
-----------------------------------------

Input delays referred to a generated clock picked up its source latency
(1.47 ns at the slow corner), and the input latches looked 0.70 ns late. The
port budgets now count from a virtual clock with ideal edges at the ``clk``
port. In a session with both corners loaded, the output register's derived
clock also took the slow clock-to-output of ``count[1]`` at the fast corner
and showed hold misses of -0.40 ns to -0.76 ns that neither corner shows
alone, so the derived clocks are created only in the timing of the routed
design, one corner at a time.

Reset removal missed at the slow Liberty, cold
----------------------------------------------

The flow was first timed at the slow Liberty at 100 C only, where the
removal check of ``rst_n`` at the reset-release register passed by 35 ps
with a release at the falling edge of the clock. At the slow Liberty at
-40 C, the temperature of the column's own slow corner, the register's
clock arrives 0.63 ns late through the clock buffer and its gate and the
removal time is 0.74 ns, so the check failed by 0.13 ns. The flow now times
both temperature ends of the slow and fast Liberty, the port budget is a
release 0.3 ns to 0.9 ns after a falling edge, and the read and column
benches release ``rst_n`` 0.4 ns after one.

Precharge turned on under a write's wordline
--------------------------------------------

``pre_n`` came from one buffer after the window latch and a wordline from
four stages after it, so at e5 of a write the precharge turned on while the
selected wordline was still open: the wordline fell below 10% of the supply
0.353 ns after ``pre_n`` fell below 90% of it at tt and 0.576 ns after at ss
(write bench, one ``signoff sim`` run a corner). Three interlocks were tried,
each on the write bench and the routed timing:

- a four-input NOR on each group of four wordlines, a NAND of the four and
  an OR with the window: 0.659 ns at tt and 1.243 ns at ss, but 2.6 uA more
  in the phase drivers, and at the slow Liberty at -40 C ``pre_n`` settled
  0.25 ns after the next e0;
- a four-input NOR of the four group enables into a NAND with the inverted
  window: 0.014 ns at tt and -0.014 ns at ff, too little;
- the same with ``dlygate4sd1_1`` between the NOR and the NAND: 0.144 ns
  (ff) to 0.563 ns (ss) at the five corners (write bench, one run a
  corner). This one is kept; the final design reads 0.130 ns at ff (CI).

Static timing takes each arc of a gate on its own, so it saw ``pre_n`` rise
through the interlock at e3 and fall through the window at e5 of a write,
neither of which happens. The SDC now drops the rise of ``pre_n`` through
the interlock input and checks the wordlines and write enable against that
input's rise, which ``pre_n``'s fall always follows.

Sequencer at its power floor
----------------------------

Each change was measured on the read bench at tt (``signoff sim`` run),
with every kit cell from its extracted layout and the wire loads of the
change's own routed layout, so about 0.5 uA of each difference is the
routing. The sequencer drew 110.30 uA before (core 59.00, once-an-access
24.89, phase 17.45, wordline 8.97 uA).

- Clock inverter in place of ``clkbuf_1``, edges renamed (negative-edge
  counter registers, a window latch open while the inverted clock is high,
  and an OR gate on the reset-release register's clock): 107.85 uA, core
  57.10 uA, 2.45 uA less. Reverted: the negative-edge registers' removal
  time at the slow Liberty at -40 C is about 1 ns, so ``rst_n`` released
  0.3 ns after a falling edge missed the reset-release register's removal
  check by 0.173 ns, and with a one-stage NOR on its clock the flow's hold
  repair put a delay cell on ``run``. The flow's clock inverter repair also
  copies a clock inverter beside every clocked pin unless it is kept.
- The precharge interlock of the entry above: 115.34 uA, about 5 uA more
  (the NOR 1.6 uA, the delay cell 2.6 uA, the group enable that drives the
  NOR 1.0 uA more), kept because the write order needs it.
- ``and2_1`` in place of ``and2_2`` for sense enable and the 16 wordlines,
  and a window latch without reset (``dlxtn_1``): 114.66 uA, 0.68 uA less,
  but the read split at sense enable fell to 92.1 mV at ss against its
  100 mV row (read bench at ss). The split is the cell current times the
  time from the wordline's rise to sense enable, and the wordline path had
  slowed: the group enables, ``nor2_1`` rising through two PMOS, now also
  drive the interlock's NOR and about 8 fF of routed wire. A ``nand2b_2``
  precharge gate loaded the window more and gave 73.1 mV; ``and2_2``
  wordline drivers gave 99.5 mV; ``nor2_2`` group enables with them gave
  162.3 mV at ss and 123.3 mV at fs, now the worst corner, for 1.9 uA more
  in the wordline group (115.63 uA in all). ``and2_1`` wordline drivers
  behind ``nor2_2`` enables gave 116.45 uA and 108.8 mV at fs, so
  ``and2_2`` stays. The latch without reset is kept. The ``and2_1`` sense
  gate passed the read bench at every corner but not CI: its sense enable
  rose 1.73 ns after e4 at ss and the pulse was 0.68 ns wide, where the
  StrongARM needs about 0.95 ns, so the model bench found no decision at
  ss. It is back to ``and2_2`` (see the next entry).
- The upper counter register as ``dfrbp_1``, whose complement output
  replaces the inverter after it, tried before the split was restored:
  114.18 uA, 0.48 uA less in all, but the
  split by instance (one ngspice run of the read deck at tt with a supply
  source for each cell) gave 18.86 uA for that register against 18.25 uA
  for the ``dfrtp_1`` and its inverter; the rest of the difference is the
  routing. Reverted.

The changes of the next entry, which hold the slow corner, add about 11 uA
(126.75 uA, with the wire loads of the routed layout at 30% core
utilisation; the kept floorplan of 29% reads 128.52 uA). The split by
instance of the kept design shows what stops the row: the clock buffer draws 14.04 uA, the two counter registers 15.15 uA
and 16.74 uA, and the window latch 11.22 uA. The three clocked elements and
the buffer take 37 uA by the kit's typical Liberty on their clock alone
(the clock-pin energy of the registers and the latch, the buffer's own
energy and 10.1 fF of pins and wire), against the architecture's 36 uA for
the whole core, and their data and output loads take the rest.

Slow corner on the kit cells' layouts
-------------------------------------

The first CI run with every kit cell from its extracted layout and the
routed wire loads failed the column at ss (30 errors) and sf (17), and the
model bench at ss found no decision. At ss, 1.62 V, -40 C every phase line
came late: the wordline rose 2.75 ns after e3 and sense enable 1.6 ns to
1.7 ns after e4, through the clock buffer and a counter register, while it
fell at e5 through the faster window latch, so the pulse lost up to
0.57 ns of its 1.25 ns slot; and ``data_out`` was still moving at the column
bench's sample 2 ns after e0 (one column run at ss with the phase lines
saved). Each step below was run on the column bench at ss and sf and the
model bench at ss (``signoff sim``):

- ``and2_2`` sense gate again: pulse 0.85 ns, column 30 errors at ss and
  15 at sf, no model decision at ss.
- ``dfrtp_2`` for ``count[1]``: pulse 0.97 ns, the same errors.
- Sense enable and the closing of auto-zero from the window through two
  inverters, and ``clkbuf_2`` for the clock: pulse 1.26 ns, model read time
  within 2.0% at ss; column 15 errors at ss and 15 at sf, at ss each a rising
  ``data_out`` at 0.68 V at the sample. The model bench's phase run now lasts
  to the next e0, because sense enable falls after e6 at ss.
- A ``dfrtp_4`` output register clocked at e0 by ``count1_n`` in place of a
  ``dfrtn_1`` on the fall of ``count[1]``: 0 errors at sf, 30 at ss. Kept.
- The ``count[1]`` register's complement (``dfrbp_2``) in place of its
  inverter: 30 errors at ss and 15 at sf. Reverted.

The next CI run read a split at sense enable of 46.6 mV at ss, 83.2 mV at
sf and 96.3 mV at fs against the 100 mV row: the faster sense enable now
came only 0.28 ns after the wordline at ss. A ``o21ai_2`` wordline gate,
which drives the four group enables, gave 79.0 mV at ss (read bench at ss,
sf and fs). Sense enable then took ``count[1]`` through its inverter and
one more, and the window through four inverters in place of two: 0.71 ns
from the wordline to sense enable at ss and a pulse of 1.14 ns (model
bench at ss), and a split of 152.7 mV at ss, 190.2 mV at sf, 156.1 mV at fs
and 348.5 mV at ff (read bench at each).

An inverter of double drive for ``count1_n``, which clocks the output
register, left 30 errors at ss and 15 at sf, and kept the split at
134.5 mV at ss and 143.0 mV at fs with a pulse of 1.28 ns at ss. The column
row at ss and sf stays open in the pending list. Static timing gave
the delayed window's rise at e3 as a late fall of ``az``, which cannot
happen because ``window_next`` has opened auto-zero half a cycle before, so
the SDC drops that rise.

A planted RTL fault and the wire-load table
-------------------------------------------

The SPICE netlist of the sequencer takes one wire load for each of its nets
from the table that the flow writes from the routed layout, and fails on a
net that the table leaves out or on a table net that the netlist lacks. A
planted fault in the RTL changes the nets, so its build synthesises the
netlist alone (``make synth``): the logic bench, which catches it, reads the
RTL and that netlist.

Metal 3 spacing at two pins of the routed sequencer
---------------------------------------------------

With the delayed sense path the flow placed ``pre_n`` and ``wl[3]`` on
metal 3 at the right edge of the die, and KLayout found four m3.2 spacing
errors of 25 nm between each pin shape and the wire that reached it, which
the router had not reported. The core utilisation is now 29% in place of
30%, which moves the pins: no router, antenna or KLayout error (flow bench
run). The wire loads were written again from that layout, and the read
split at ss is then 106.4 mV (read bench at ss).

Offset on the sequencer's own phase timing
------------------------------------------

The offset, bounce, split and model threshold decks drove ``az``,
``pre_n`` and ``sae`` from ideal edges at e2, e3 and e4 and set the split at
e3, so the preamplifier always had 1.25 ns to integrate it. In the column
the wordline reached half supply 2.21 ns after e3 at ss, -40 C and sense
enable followed it by only 0.52 ns. Once the decks replayed the column's
phase timing and set the split from the wordline's 50% time, the offset
sigma read 4.41 mV at ss, 1.62 V, -40 C, 3.47 mV at 125 C, and 2.91 mV
and 2.95 mV at tt, 1.62 V, and the bounce error under mismatch 3.83 mV at
ss (offset and bounce benches on the landed sequencer). The residue is the
StrongARM's own offset over the preamplifier's gain at sense enable, and
that gain grows with the time that the split has had.

Each step below was run on the phases bench at the eight points of the
table, and the first and the last also on the offset bench with 30 samples
at tt and ss, 1.62 V, -40 C and 125 C (``signoff sim``):

- The table's sense enable, auto-zero and precharge edges moved later by
  hand, with no circuit change: 2.50 mV at ss, -40 C for 1.12 ns from the
  wordline to sense enable, 2.00 mV for 1.52 ns. On the ideal-edge deck at
  ss, opening auto-zero 1.2 ns before sense enable in place of 2.5 ns left
  the offset at 3.2 mV for a 0.5 ns gap, so the gap alone sets it.
- A ``dlygate4sd3_1`` in each path into sense enable: the gap at ss,
  -40 C grew only to 0.96 ns. By the kit's models this cell takes 0.45 ns
  at ss, -40 C, 0.58 ns at tt and 0.97 ns at sf, while the wordline is
  slowest at ss.
- A second ``dlygate4sd3_1`` on ``count[1]`` alone: at sf, -40 C sense
  enable rose so late that it never reached 70% of the supply.
- A ``clkdlybuf4s50_1`` and a shorter delay cell in each path: 1.44 ns to
  1.64 ns from the wordline to sense enable and a pulse of 1.27 ns to
  1.36 ns at the eight points, and 1.44 mV to 1.79 mV of offset sigma at
  tt and ss with the 16 idle cells as whole cells. Kept.

Static timing then took the window's own fall through the auto-zero gate
as a closing of auto-zero 1.3 ns before sense enable fell, at the slow
Liberty. The gate closes only once the delayed window has fallen too, and
neither a false path nor a stopped clock removed that edge from the check,
so the SDC dropped the check and the phases bench measures the order on
the transistors. With the faster auto-zero gate that the kick order then
needed, ``az_n`` settled 0.02 ns after the next e0 at the slow Liberty,
-40 C, until its inverter got double drive. The four delay cells draw about
15 uA at tt (2.6 uA to 4.3 uA each, by one pulse of each through a cell
alone), so the listed supply current rose.

The decks' transients now take 50 ps steps: on the 30 samples at ss they gave
the offsets of 10 ps steps within 0.004 mV in about a third of the time.
The first clean-clone CI run of the retimed benches still used 349 minutes
of CPU on 8 cores, and the 16 idle cells took 42% of each transient of the
offset bench. They now enter the decks as their access devices on held
storage nodes, which is all that the bitlines see of them with the
wordlines low. The fixed-seed samples are then new draws, and the offset
sigma at the four points moved from 1.44 mV to 1.79 mV to 1.62 mV to
2.02 mV (offset bench at tt and ss).

The next clean-clone CI run on 8 cores, 405 minutes of CPU, failed: the
model bench passed its 20-minute time-out at tt, ff, sf and fs. It spent
six of those minutes writing its 21 threshold decks, because finding the
sense core in the run's netlist with one regular expression over the whole
netlist took about 10 s of CPU for each deck that a timed bench writes. The
netlist is now read a line at a time, in 5 ms, and the decks are
byte-identical. The model bench now has 40 minutes a corner. A clean-clone
run pinned to two cores still does not finish within 120 minutes (the
README, "Run times").

Reset with the clock held high
------------------------------

The registers reset asynchronously, but the window latch that gates the
wordlines, write enable and sense enable has no reset. It is cleared only
when it passes the low ``window_next`` of the reset counter, in a low phase
of clk. With clk held high through reset, a wordline and write enable that
come up high from power-on stay high until clk first falls, and
``data_in`` can then be written into the addressed row during reset. The
ports table said that ``rst_n`` is asserted asynchronously, which holds for
the registers alone. The circuit is unchanged, and the ports table now asks
for at least one falling edge of clk while ``rst_n`` is low.

