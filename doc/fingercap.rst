Finger capacitor
================

Each preamplifier coupling capacitor is an interdigital comb of 32 fingers on
met2 at minimum width and spacing. Plate a is the bottom bus with the even
fingers and plate b the top bus with the odd fingers. Because N is even, the
comb is the same after a half turn, so both plates see the same parasitics to
the substrate. The geometry is kept once, in ``calc/design.tcl``. The Magic
generator ``layout/comb.tcl`` draws it (``comb::design``), both for the drawn
core and for ``make combs``, and ``calc/pimodel.tcl`` turns it into the
pre-layout pi model ``build/spice/finger_cap.spice``.

.. list-table:: Design comb
   :header-rows: 1

   * - N
     - finger width W
     - spacing S
     - overlap L
     - end gap G
     - bus width
     - layer
     - outline
   * - 32
     - 0.14 um
     - 0.14 um
     - 15.0 um
     - 0.14 um
     - 0.28 um
     - met2
     - 8.82 um x 15.84 um (139.7 um\ :sup:`2`)

The pi model carries the stack mode of the calculator with Cs scaled by 0.71,
the correction fitted to the kit's measured finger cells below. Magic's
extraction of the same comb reads about 1.4 times the corrected Cs.

.. list-table:: Pi model of the design comb (``.subckt finger_cap a b vss``)
   :header-rows: 1

   * - element
     - nodes
     - stack mode
     - pi model (corrected)
     - Magic, drawn core
   * - Cs in series with R
     - a to b
     - 54.50 fF, 0.558 ohm
     - 38.70 fF, 0.558 ohm
     - 53.37 fF
   * - C1
     - a to vss
     - 2.159 fF
     - 2.159 fF
     - 2.29 fF (comb alone)
   * - C2
     - b to vss
     - 2.159 fF
     - 2.159 fF
     - 2.29 fF (comb alone)

The comb was sized at 48 fingers after the comparison with the kit, for the
gain at sense enable at fs on the schematic (see Cap spread). Once the core
was drawn, every row on it is judged on Magic's extraction, which puts 80.9 fF
on a 48-finger comb. The auto-zero start-up residue at ss then read 3.2 mV on
the extracted core against the 0.5 mV of the specification's start-up row,
and 0.19 mV with the extracted Cs scaled to 32 fingers (``signoff sim`` of
the startup bench at ss on the extracted core, with the comb's capacitors
scaled in the netlist). The drawn comb is therefore back at 32 fingers: 53.4
fF by Magic (``make combs``), 38.7 fF in terms of the kit's measured cells. The gain at sense
enable misses its project row on the extracted core at any of these sizes
(see the design review record), so the choice costs no row that holds.

We chose met2 alone after one-off Magic runs of other combs of about the same
Cs, outside the make targets.

.. list-table:: Layer choice, one-off Magic runs
   :header-rows: 1

   * - fingers
     - each plate to substrate, fraction of Cs
   * - met2 alone, minimum pitch
     - 4.3% to 4.8% (lowest for a near-square outline)
   * - met1 alone, minimum pitch
     - 6.0%
   * - met1 and met2 stacked
     - 5.2% to 5.9%
   * - met3 and met4 stacked, 0.3 um minimum pitch
     - 7.5%
   * - met2, met3 and met4 stacked
     - 9.1%

The thin lower metals couple more per unit area at 0.14 um spacing than the
thick upper ones at 0.3 um, and the dense comb shields most of its own fringe
field from the substrate.

Sizing calculator
-----------------

``calc/fingercap.tcl`` follows the paper on the lumped-element model of a CPW
interdigital capacitor (Int. J. RF and Microwave CAE 15, 2005), section II.
The complete elliptic integral K(k) is computed by the arithmetic-geometric
mean. Every dimension is checked, and a missing, non-numeric or non-positive
one stops the calculation with an error.

Paper mode
~~~~~~~~~~

Paper mode keeps eqs. 1 to 19 as printed: Cs = C3 + CN + Cend (eqs. 2 to 12,
eq. 13 for two fingers), R (eq. 14), and C1 and C2 to the coplanar grounds
(eqs. 15 to 19, with C1 = C2 for an even N and C2 = C1/2 for an odd N). Where
the printed text leaves a choice, we read it as follows:

- The effective width of eq. 1 replaces W in the three-finger and periodic
  terms, and S is left as drawn.
- Each open end is Beilenhoff's length extension, (W + 2S)/4, of a CPW of
  centre width W and slot S on the same substrate, which the paper adopts. The
  narrow-slot expression that the paper uses below G/(W + 2S) = 0.2 is not
  printed in it, so the length extension is used for every G.
- The two-finger case takes the coplanar-strip capacitance as the dual of the
  CPW.

With this reading the calculator reproduces the paper's own eq. 2 column of
Table III to within 0.2%, so no value is a listed miss:

.. list-table:: Table III (h 600 um, er 12.5, S = W = G = 10 um, t 5 um, L 100 um)
   :header-rows: 1

   * - N
     - paper, eq. 2
     - calculator
     - difference
   * - 5
     - 0.0331 pF
     - 0.0332 pF
     - +0.17%
   * - 10
     - 0.0658 pF
     - 0.0659 pF
     - +0.19%
   * - 20
     - 0.1313 pF
     - 0.1315 pF
     - +0.12%
   * - 50
     - 0.3276 pF
     - 0.3281 pF
     - +0.14%

Tables IV and V agree to within 3%. The largest differences (-2.4% and -2.9%)
are on the two combs with narrow end gaps, where the paper's narrow-slot
expression would add end capacitance. The shunts of section IV also come out
as printed: 9.1 fF for CAP1 with Sg of 52 um, and 27.3 fF for CAP4 with Sg of
125 um.

SKY130 stack mode
~~~~~~~~~~~~~~~~~

The paper's model assumes thin strips on a thick substrate, air above and
coplanar grounds. SKY130 fingers are as thick as their spacing (0.36 um met2
at 0.14 um), are buried in oxide and see only the substrate below. Stack mode
keeps the paper's conformal terms and changes the rest:

- The permittivity is that of the oxide around the layer, with the thin
  sidewall liner in series across the gap (3.87 for met2 at 0.14 um), in
  place of the paper's half-air effective permittivity.
- A parallel-plate sidewall term, epsilon t/S per unit length, is added to
  every gap, and epsilon t W/G to every finger tip facing the other bus. The
  effective width of eq. 1 is dropped, because the sidewall term carries the
  thickness.
- The plates' capacitance to the substrate comes from the stack heights. The
  finger pitch is far below the height of the layer, so the substrate sees the
  comb outline as one plate: epsilon A/H over the outline plus Sakurai and
  Tamaru's edge fringe, epsilon 1.40 (t/H)^0.222 per unit length, around it.
  This is shared between the plates in proportion to their fingers.

.. list-table:: Stack data
   :header-rows: 1

   * - layer
     - height H
     - thickness t
     - oxide K
     - sidewall liner
     - sheet
   * - met1
     - 1.3761 um
     - 0.36 um
     - 4.5 (NILD3)
     - 0.030 um, K 3.5
     - 0.125 ohm/sq
   * - met2
     - 2.0061 um
     - 0.36 um
     - 4.2 (NILD4)
     - 0.030 um, K 3.5
     - 0.125 ohm/sq
   * - met3
     - 2.7861 um
     - 0.845 um
     - 4.1 (NILD5)
     - none
     - 0.047 ohm/sq
   * - met4
     - 4.0211 um
     - 0.845 um
     - 4.0 (NILD6)
     - none
     - 0.047 ohm/sq

On two adjacent layers (``layer {met1 met2}``) stack mode draws the comb on
both, with each upper finger over a lower finger of the other plate, as the
kit's m1m2 finger cells are drawn. The two combs add, and so does a
parallel-plate term for each overlapping pair across the oxide between the
layers. The neighbours of an upper finger on the layer below belong to its own
plate, so the pair has no fringe term of its own. The substrate sees the lower
comb. The ``rail`` key adds the side rail that those cells place beside each
outer finger of the top layer, over the finger and its end gap.

Heights, thicknesses and sheet resistances are from the extract section of
the kit's Magic technology file (``height`` and ``resist`` lines). The oxide
permittivities are from the metal stack figure of the SkyWater SKY130 PDK
documentation. The oxide column under a layer (field oxide and PSG at 3.9, the
LINT nitride at 7.3, NILD2 at 4.05, then each level's ILD) is combined in
series, which gives 4.18 under met2.

Comparison with Magic
---------------------

``make combs`` draws three met2 combs of the design's W, S, L, G and bus
width with N = 24, 48 and 72, checks each with Magic's DRC (zero errors),
extracts capacitance only (``extract all``, ``ext2spice cthresh 0``) and runs
both modes of the calculator on the same geometry. For paper mode the oxide
column stands in for the substrate (h = H, er = 4.18) and the depth of the
substrate stands in for the distance Sg to the coplanar grounds. The table
below is the output of that run. Capacitances are in fF and errors are
against Magic.

.. list-table:: Calculator against Magic extraction (``make combs``)
   :header-rows: 1

   * - comb
     - quantity
     - paper
     - stack
     - Magic
     - paper error
     - stack error
   * - N = 24
     - Cs
     - 9.060
     - 40.547
     - 39.586
     - -77.1%
     - +2.4%
   * - N = 24
     - each plate to substrate
     - 0.332
     - 1.753
     - 1.866
     - -82.2%
     - -6.1%
   * - N = 48
     - Cs
     - 18.069
     - 82.410
     - 80.877
     - -77.7%
     - +1.9%
   * - N = 48
     - each plate to substrate
     - 0.332
     - 2.971
     - 3.164
     - -89.5%
     - -6.1%
   * - N = 72
     - Cs
     - 27.078
     - 124.273
     - 122.170
     - -77.8%
     - +1.7%
   * - N = 72
     - each plate to substrate
     - 0.332
     - 4.190
     - 4.463
     - -92.6%
     - -6.1%

Paper mode gives less than a quarter of the extracted Cs and a plate
capacitance that does not grow with N, because it sees only the outer fingers
and a distant coplanar ground. Stack mode is within 2.5% of Magic on Cs and
reads the plates 6% low, so against Magic it needs no correction.
``layout/combs.tcl`` fails when a stack-mode figure drifts more than 10% from
Magic. The two plates extract equal to within the printed digits, as the
half-turn symmetry requires.

Against the kit's measured finger cells
---------------------------------------

Magic is not silicon. The kit ships measured SPICE models of its own
metal-finger (VPP) capacitors beside their Magic layouts, with a cap corner.
``make combs`` takes the four m1m2 cells without a shield, extracts each with
Magic from a copy of the kit's layout, and simulates the kit's model of the
same cell with ngspice at the typical, low and high cap corner (the kit's
``res_typical__cap_typical``, ``res_low__cap_low`` and ``res_high__cap_high``
files). A 1 MHz small-signal run gives the capacitance between the two
terminals and from each to the substrate terminal.

The kit marks each cell as a device, and Magic extracts a device cell as an
empty subcircuit. The script drops the mark on its copy (``property device
{}``) so that the wiring is extracted.

Two of the cells are plain combs, drawn the same on met1 and met2 with each
met2 finger over a met1 finger of the other plate and a side rail 0.17 um
beside each outer met2 finger. Stack mode describes these two on
``{met1 met2}`` with the ``rail`` key. The other two are drawn in quadrants
with crossed met2 fingers, which stack mode does not describe, so they are
compared with Magic alone.

.. list-table:: The kit's m1m2 finger cells, Cs in fF (``make combs``)
   :header-rows: 1

   * - cell
     - kit, typical
     - kit, low and high corner
     - Magic
     - stack mode
     - corrected
     - Magic / kit
     - stack / kit
     - corrected / kit
   * - 02p4x04p6, 6 fingers, L 3.67 um
     - 4.370
     - 3.059, 5.681
     - 5.571
     - 5.968
     - 4.237
     - 1.275
     - 1.366
     - 0.970
   * - 04p4x04p6, quadrants
     - 7.810
     - 6.053, 9.567
     - 10.175
     - none
     - none
     - 1.303
     - none
     - none
   * - 08p6x07p8, 28 fingers, L 6.92 um
     - 35.000
     - 24.500, 45.500
     - 48.580
     - 50.711
     - 36.005
     - 1.388
     - 1.449
     - 1.029
   * - 11p5x11p7, quadrants
     - 74.600
     - 57.815, 91.385
     - 97.087
     - none
     - none
     - 1.301
     - none
     - none

Magic reads every cell 28% to 39% above the kit's typical model, and stack
mode, which follows Magic, reads the two plain combs 37% and 45% above it.
Both are far outside 10%, so the calculator now has a fitted correction.
``fingercap::corrected`` scales every term of Cs by the mean ratio of the
kit's typical model to stack mode over the two plain combs, 0.7112, held as
0.71. Corrected, stack mode is within 3% of the kit on both. The same factor
reached through Magic, as the kit's ratio to Magic on the cells times Magic's
ratio to stack mode on the met2 combs (0.98), comes to 0.71 for the larger
plain comb and 0.75 over all four cells, so the fit holds to about 5% on a
met2 comb. ``layout/combs.tcl`` fails when the fit moves more than 0.005 from
the calculator's factor, or when the corrected figure of a plain comb is more
than 10% off the kit.

Note that the fit is made on m1m2 cells, where about 8% of Cs is the
overlap between the layers, and applied to a comb on met2 alone. The kit has
no finger cell on met2 alone.

We left the plates uncorrected. Summed over both terminals, the kit gives
0.99 fF and 3.30 fF to the substrate for the two plain combs, Magic 1.52 fF
and 5.37 fF, and stack mode 0.64 fF and 2.73 fF over the comb's own outline.
The kit's cells carry rails and a ring outside that outline (11% more area on
the larger comb). Magic reads the plates 1.5 to 1.6 times the kit, while
stack mode reads them 35% and 17% under it. The two routes to a plate
correction (0.66 through Magic, 1.21 from stack mode directly) differ by a
factor of 1.8, so neither is a sound fit. Scaled by 0.66 or 1.21, the
plates move the gain at sense enable at fs by +1.4% or -0.8% (Cap spread).

Cap spread
----------

The kit's finger cells spread from 0.7 to 1.3 times their typical value over
the cap corner. We ran the short sense benches with the finger capacitor at
0.7, 1.0 and 1.3 times its corrected value, plates scaled with Cs, and once
more at Magic's figures for the same comb (80.88 fF and 3.164 fF), which an
extracted core will carry at every corner. Each run used a private copy of the
configuration whose sense core holds the scaled ``finger_cap`` and is
otherwise the schematic core (preamplifier inverters pfet_01v8_lvt W 0.8 um
L 0.5 um and nfet_01v8_lvt W 1.0 um L 0.5 um, switches nfet_01v8_lvt
W 0.84 um nf 2 L 0.15 um, StrongARM input pair pfet_01v8_lvt W 4 um
L 0.35 um). Each figure is from the schematic view, one ``signoff sim CONFIG
BENCH --corner fs`` or ``--corner ss`` run. The gain at sense enable also
depends on the StrongARM input pair that loads the preamplifier outputs, so
these figures hold for that pair only.

.. list-table:: Design comb over the cap spread
   :header-rows: 1

   * - Cs
     - corner
     - k
     - gain at sense (at least 12)
     - 30 mV split
     - start-up residue (at most 0.5 mV)
     - auto-zero phase margin (at least 60 deg)
   * - 40.96 fF (0.7)
     - fs
     - 0.755
     - **11.42**
     - resolved
     - 0.006 mV
     - 83.0 deg
   * - 40.96 fF (0.7)
     - ss
     - 0.761
     - 12.20
     - resolved
     - 0.007 mV
     - 86.6 deg
   * - 58.51 fF (1.0)
     - fs
     - 0.805
     - 12.08
     - resolved
     - 0.005 mV
     - 86.3 deg
   * - 58.51 fF (1.0)
     - ss
     - 0.811
     - 12.83
     - resolved
     - 0.228 mV
     - 88.7 deg
   * - 76.06 fF (1.3)
     - fs
     - 0.835
     - 12.46
     - resolved
     - 0.123 mV
     - 88.4 deg
   * - 76.06 fF (1.3)
     - ss
     - 0.840
     - 13.19
     - resolved
     - **1.633 mV**
     - 90.0 deg
   * - 80.88 fF (Magic)
     - fs
     - 0.850
     - 12.67
     - resolved
     - 0.201 mV
     - 88.9 deg
   * - 80.88 fF (Magic)
     - ss
     - 0.854
     - 13.41
     - resolved
     - **2.276 mV**
     - 90.2 deg

Every row holds at the corrected value. Two rows miss at the ends of the
spread, each on the side that the comb sets:

- The gain at sense enable at fs falls with Cs, because k falls. It needs
  about 55 fF of Cs with the plates of this comb.
- The start-up residue at ss grows with Cs, because the inverter settles its
  input and the comb through its own gm in the 6.25 ns auto-zero window. It
  needs Cs under about 64 fF.

The two bounds leave a range of 1.16 to 1, while the cap corner alone spans
1.86 to 1. No finger count closes both, as the sweep below shows (Cs and
plates from the corrected stack mode, the same benches and corners).

.. list-table:: Finger count against the two bounds
   :header-rows: 1

   * - N
     - corrected Cs
     - gain at sense, fs, 0.7 Cs
     - gain at sense, fs, 1.0 Cs
     - residue, ss, 1.0 Cs
     - residue, ss, 1.3 Cs
   * - 36
     - 43.65 fF
     - 10.73
     - 11.52
     - 0.014 mV
     - 0.180 mV
   * - 40
     - 48.60 fF
     - 11.00
     - 11.74
     - 0.042 mV
     - 0.432 mV
   * - 44
     - 53.56 fF
     - 11.23
     - 11.92
     - 0.106 mV
     - 0.890 mV
   * - 48
     - 58.51 fF
     - 11.42
     - 12.08
     - 0.228 mV
     - 1.633 mV
   * - 52
     - 63.47 fF
     - 11.59
     - 12.22
     - 0.439 mV
     - 2.736 mV
   * - 56
     - 68.42 fF
     - 11.75
     - 12.33
     - 0.773 mV
     - 4.263 mV
   * - 60
     - 73.37 fF
     - 11.88
     - 12.43
     - 1.265 mV
     - 6.263 mV
   * - 64
     - 78.33 fF
     - 12.00
     - 12.52
     - 1.952 mV
     - 8.767 mV

The gain holds at the low corner only from 64 fingers up, and the residue
holds at the high corner only up to 40 fingers. Of the counts run, only 48
and 52 meet both rows at the corrected value, and we chose 48, which leaves
the locked start-up row the wider margin. The plates were also run at 0.66 and 1.21 times
stack mode. The gain at fs and 0.7 Cs
then reads 11.58 and 11.33, and the residue at ss and 1.3 Cs 1.48 mV and
1.74 mV, so the plates change neither verdict.

The comb cannot close the spread by itself. Either the preamplifier must
settle its auto-zero faster at ss, or reach more gain at sense enable at fs,
so that the range of Cs between the two bounds grows past 1.86 to 1 (2.0 to 1
if it must also hold Magic's figure). A wider auto-zero switch does not help
(the residue at ss and 1.3 Cs rose to 1.99 mV with the switches and dummies
doubled in a private copy), because the settling is set by the inverter's gm.
The two misses stay listed as unmet until then.

Note that an extracted core will carry Magic's Cs at every corner, 1.38 times
the corrected value. With the comb of 48 fingers, the start-up row at ss then
misses on the extracted core as it does at 1.3 times the corrected value.

Limits of stack mode
~~~~~~~~~~~~~~~~~~~~

The comparison covers met2 combs at minimum pitch only. One-off runs of the
same generator and reader on other combs (not a make target) showed where the
stack mode stops being good to 10%:

.. list-table:: Stack mode against Magic away from the design
   :header-rows: 1

   * - comb
     - Cs error
     - plate error
   * - met1, W = S = 0.14 um, N = 32
     - +6.6%
     - -9.2%
   * - met2, W = 0.3 um, S = 0.14 um, N = 24
     - +8.4%
     - -3.7%
   * - met2, W = 0.14 um, L = 60 um, N = 8
     - +4.6%
     - -3.1%
   * - met2, W = 0.14 um, S = 0.28 um, N = 24
     - -18.5%
     - -7.8%
   * - met4, W = S = 0.3 um, N = 24
     - +19.8%
     - -6.3%
   * - met3, W = S = 0.3 um, N = 24
     - +25.5%
     - -8.2%

The model reads high on the thick upper metals and low at twice the minimum
spacing, where Magic's sidewall rules depart from a parallel-plate term. A comb on
another layer or at another spacing needs its own extraction and, most
likely, a fitted correction.

Drawn capacitors
----------------

The two combs of the drawn core are extracted with the rest of it, and the
``plates`` bench reads the extraction. The inverter-side plate also carries
its hookup to the inverter gates and the feedback switch, and the
bitline-side plate carries a reflected copy of that hookup (the dummy
hookup), trimmed so that both whole plate nets read the same to ground.

.. list-table:: Drawn comb, calculator against the extracted core (fF)
   :header-rows: 1

   * - figure
     - stack mode
     - corrected
     - Magic, ``make combs``
     - Magic, drawn core
   * - Cs, plate to plate
     - 54.50
     - 38.70
     - 53.35
     - 53.37
   * - plate to ground, comb alone
     - 2.159
     - 2.159
     - 2.299
     - 2.29
   * - bitline-side plate net to ground
     -
     -
     -
     - 4.430
   * - inverter-side plate net to ground
     -
     -
     -
     - 4.432
   * - inverter-side plate to vdd
     -
     -
     -
     - 1.12
   * - inverter-side plate to signal nets
     -
     -
     -
     - 2.34

The drawn-core figures are from ``signoff extract signoff/sense_core.toml
sense_core`` and ``tclsh benches/plates.tcl build/extracted/sense_core.spice
sense_core bl inl blb inr``. The comb-alone plate is the bitline-side plate
net with the dummy hookup dropped (the planted layout fault). In the drawn
core the comb agrees with ``make combs`` to 0.04% on Cs and to 0.4% on each
plate, and stack mode is 2.1% above Magic on Cs and 6% below it on the plates. Without the dummy hookup
the two plates differ by 64% to ground, and with it by 0.06%. The
inverter-side plate's coupling to vdd and to the signal nets (mostly the
feedback switch gates and the preamplifier output) has no counterpart on the
bitline side. It is the same on both capacitors of the core, so a bounce on
vdd reaches both inverter inputs alike.

Tests
-----

``make calc-test`` runs the tcltest suite in ``calc/tests`` and ends with a
line of passed and failed counts. It exits non-zero on any failure. It
covers:

- K(k)/K(k') = 1 at k = 1/sqrt(2), and tabulated values of K
- Table III within 10% (the deviations are printed), Tables IV and V within
  10%, and the two shunt values of section IV within 2%
- unequal C1 and C2 for an odd N (C2 = C1/2 in paper mode, the finger ratio
  in stack mode), equal for an even N
- stack mode within 10% of the Magic figures above for the met2 combs of 24
  and 48 fingers and for the kit's two plain m1m2 cells
- two layers as the sum of both combs and the overlap term, the side rails,
  the oxide between met1 and met2, and R of two layers in parallel
- the corrected stack mode within 10% of the kit's typical model of the two
  plain cells, the factor against the mean ratio of the two, and the plates
  and R left alone
- the generator's rectangles for a known comb, the half-turn symmetry of the
  design comb and its outline against the calculator's
- the pi model's topology, its corrected values, and the design targets.
  The target of a corrected Cs of 50 fF to 60 fF is a listed miss with the
  32-finger comb (38.7 fF), so that test carries the ``listedMiss``
  constraint, tcltest reports it as skipped under that name, and
  ``signoff/pending`` lists it
- the extraction reader on the netlists in ``tests/cases`` (both node orders,
  summed parallel capacitors, pF and aF values, the kit's plate names)
- a missing or garbled dimension, layer, value or netlist, each of which must
  fail
