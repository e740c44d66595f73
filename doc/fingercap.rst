Finger capacitor
================

Each preamplifier coupling capacitor is an interdigital comb of 32 fingers on
met2 at minimum width and spacing. Plate a is the bottom bus with the even
fingers and plate b the top bus with the odd fingers. Because N is even, the
comb is the same after a half turn, so both plates see the same parasitics to
the substrate. The geometry is kept once, in ``calc/design.tcl``. The Magic
generator ``layout/comb.tcl`` draws it (``comb::design``) and
``calc/pimodel.tcl`` turns it into the pre-layout pi model
``build/spice/finger_cap.spice``.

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

.. list-table:: Pi model of the design comb (``.subckt finger_cap a b vss``)
   :header-rows: 1

   * - element
     - nodes
     - stack mode
     - Magic extraction
   * - Cs in series with R
     - a to b
     - 54.50 fF, 0.558 ohm
     - 53.35 fF
   * - C1
     - a to vss
     - 2.159 fF (4.0% of Cs)
     - 2.299 fF (4.3% of Cs)
   * - C2
     - b to vss
     - 2.159 fF (4.0% of Cs)
     - 2.299 fF (4.3% of Cs)

The comb meets the first-cut targets: Cs between 50 fF and 60 fF, an even N,
and each plate under 5% of Cs to the substrate, by the calculator and by
Magic. R is the paper's eq. 14 with the DC sheet resistance of met2.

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

Heights, thicknesses and sheet resistances are from the extract section of
the kit's Magic technology file (``height`` and ``resist`` lines). The oxide
permittivities are from the metal stack figure of the SkyWater SKY130 PDK
documentation. The oxide column under a layer (field oxide and PSG at 3.9, the
LINT nitride at 7.3, NILD2 at 4.05, then each level's ILD) is combined in
series, which gives 4.18 under met2.

Comparison with Magic
---------------------

``make combs`` draws three met2 combs of the design's W, S, L, G and bus
width with N = 16, 32 and 48, checks each with Magic's DRC (zero errors),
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
   * - N = 16
     - Cs
     - 6.057
     - 26.592
     - 25.823
     - -76.5%
     - +3.0%
   * - N = 16
     - a to substrate
     - 0.332
     - 1.347
     - 1.434
     - -76.8%
     - -6.1%
   * - N = 16
     - b to substrate
     - 0.332
     - 1.347
     - 1.434
     - -76.8%
     - -6.1%
   * - N = 32
     - Cs
     - 12.063
     - 54.501
     - 53.350
     - -77.4%
     - +2.2%
   * - N = 32
     - a to substrate
     - 0.332
     - 2.159
     - 2.299
     - -85.5%
     - -6.1%
   * - N = 32
     - b to substrate
     - 0.332
     - 2.159
     - 2.299
     - -85.5%
     - -6.1%
   * - N = 48
     - Cs
     - 18.069
     - 82.410
     - 80.877
     - -77.7%
     - +1.9%
   * - N = 48
     - a to substrate
     - 0.332
     - 2.971
     - 3.164
     - -89.5%
     - -6.1%
   * - N = 48
     - b to substrate
     - 0.332
     - 2.971
     - 3.164
     - -89.5%
     - -6.1%

Paper mode gives less than a quarter of the extracted Cs and a plate
capacitance that does not grow with N, because it sees only the outer fingers
and a distant coplanar ground. A comb sized to 55 fF with it would extract at
about 240 fF. Stack mode is within 3% on Cs and reads the plates 6% low. No
figure is more than 10% off, so no fitted correction has been added and the
pi model uses the stack mode as it stands. ``layout/combs.tcl`` fails when a
stack-mode figure drifts past 10%, so a design outside this family cannot pass
``make combs`` until a fitted correction is added. The plates extract equal to
within the printed digits, as the half-turn symmetry requires.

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
- stack mode within 10% of the Magic figures above for N = 16 and 32
- the generator's rectangles for a known comb, the half-turn symmetry of the
  design comb and its outline against the calculator's
- the pi model's topology, its values, and the design targets
- the extraction reader on the netlists in ``tests/cases`` (both node orders,
  summed parallel capacitors, pF and aF values)
- a missing or garbled dimension, value or netlist, each of which must fail
