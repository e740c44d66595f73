Corners and crossings
=====================

The sign-off configuration runs every bench at five corners. Each pairs a
process corner with one end of the supply range and one end of the
temperature range, chosen for the case that the corner is meant to stress.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff
     - ff
     - 1.98 V
     - 125 C
     - low
   * - sf
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - fs
     - fs
     - 1.62 V
     - 125 C
     - typical

The specification allows 1.62 V to 1.98 V and -40 C to 125 C, so six
crossings are never reached by these corners. We ran the shortest testbench
of each block at each crossing, outside CI. The sense core has four
short benches (split, startup, preamp and azloop), the cell has one (cell),
and the bitline periphery and the sequencer are covered by the read bench.

Crossings
---------

Each crossing is a sign-off corner with its supply or temperature moved by
``--at``, so the resistor and capacitor corner stays that of the process.
Every run is::

    signoff sim signoff/cansense.toml BENCH OPTIONS --out DIR

with BENCH one of split, startup, preamp, azloop, cell and read, and OPTIONS
as below.

.. list-table:: Crossings run
   :header-rows: 1

   * - crossing
     - process, supply, temperature
     - OPTIONS
   * - slow and hot
     - ss, 1.62 V, 125 C
     - ``--corner ss --at temp=125``
   * - fast and cold
     - ff, 1.98 V, -40 C
     - ``--corner ff --at temp=-40``
   * - fast and hot at low supply
     - ff, 1.62 V, 125 C
     - ``--corner ff --at vdd=1.62``
   * - sf hot
     - sf, 1.62 V, 125 C
     - ``--corner sf --at temp=125``
   * - fs cold
     - fs, 1.62 V, -40 C
     - ``--corner fs --at temp=-40``
   * - slow at high supply
     - ss, 1.98 V, -40 C
     - ``--corner ss --at vdd=1.98``

Every figure is from the schematic view (leaf cells from xschem, kit models,
junction areas and estimated wire loads). The sense core is the one drawn
in Magic, with its StrongARM input pair 6 um wide, and each finger
capacitor is the 32-finger design comb (38.7 fF). A limit is given where a row holds
the figure at every corner, and a miss is in bold.

.. list-table:: Figures at the crossings (schematic)
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - limit
     - ss, 125 C
     - ff, -40 C
     - ff, 1.62 V
     - sf, 125 C
     - fs, -40 C
     - ss, 1.98 V
   * - 30 mV split resolved, both polarities (split)
     - resolved
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - sense time, worse polarity (split)
     -
     - 0.396 ns
     - 0.178 ns
     - 0.260 ns
     - 0.342 ns
     - 0.312 ns
     - 0.259 ns
   * - start-up residue (startup)
     - 0.5 mV
     - 0.026 mV
     - 0.003 mV
     - 0.005 mV
     - 0.020 mV
     - 0.019 mV
     - 0.003 mV
   * - gain k A at sense enable (preamp)
     - at least 12
     - **10.07**
     - 18.79
     - **11.31**
     - **11.10**
     - 13.85
     - 15.93
   * - coupling ratio k (preamp)
     -
     - 0.757
     - 0.700
     - 0.744
     - 0.752
     - 0.732
     - 0.723
   * - current of one inverter (preamp)
     -
     - 10.7 uA
     - 31.2 uA
     - 18.7 uA
     - 12.1 uA
     - 11.3 uA
     - 17.3 uA
   * - auto-zero phase margin (azloop)
     - at least 60 deg
     - 85.4 deg
     - 91.1 deg
     - 89.1 deg
     - 89.5 deg
     - 61.7 deg
     - 89.7 deg
   * - read current of one cell (cell)
     - at least 15 uA
     - 24.3 uA
     - 84.9 uA
     - 33.3 uA
     - 31.4 uA
     - 40.7 uA
     - 65.8 uA
   * - wordline at 50% to valid latch output (read)
     - 4.5 ns
     - 1.84 ns
     - 1.54 ns
     - 1.66 ns
     - 1.78 ns
     - 1.71 ns
     - 1.66 ns
   * - bitline split at sense enable (read)
     - at least 100 mV
     - 171 mV
     - 675 mV
     - 256 mV
     - 235 mV
     - 292 mV
     - 483 mV
   * - lowest bitline during a read (read)
     -
     - 1.42 V
     - 1.26 V
     - 1.34 V
     - 1.35 V
     - 1.30 V
     - 1.45 V
   * - supply current, alternating reads (read)
     -
     - 101.8 uA
     - 164.1 uA
     - 123.5 uA
     - 106.9 uA
     - 101.1 uA
     - 132.2 uA

The read delay row is held at two temperatures, so the read runs at ff,
1.62 V and at ss, 1.98 V also took the other end of the range. At ff,
1.62 V, -40 C the delay is 1.67 ns, the split at sense enable 395 mV and the
lowest bitline 1.19 V. At ss, 1.98 V, 125 C they are 1.68 ns, 279 mV and
1.67 V.

What the crossings show
-----------------------

- The gain at sense enable misses its row at ss, 125 C (10.07), at ff,
  1.62 V (11.31) and at sf, 125 C (11.10). The same row also misses at the
  ss, sf and fs corners themselves (10.01, 11.28 and 10.04), so the miss is
  not particular to the crossings. Two changes made for the drawn core
  lowered it: the 6 um StrongARM input pair loads the preamplifier outputs,
  and the 32-finger comb lowers k to 0.72 to 0.76. The project row
  ``preamp_gain_at_sense_crossed`` keeps these cases. It runs the preamp
  bench at both ends of the supply and temperature ranges at every process
  corner.
- The phase margin falls to 61.7 degrees at fs, -40 C, from 80.4 degrees at
  the fs corner, 1.7 degrees over its limit. The project row
  ``autozero_stability_crossed`` holds it at the same 20 points as the gain.
- Before the StrongARM and the comb were changed for the drawn core (input
  pair 4 um wide, comb modelled at 54.5 fF), the same crossings met every
  row, with a gain at sense of 12.70 at ss, 125 C and 13.96 at sf, 125 C.
- Every other row that holds at every corner is met at every crossing.
- Slow and hot gives the lowest cell read current (24.3 uA), the longest
  read delay (1.84 ns) and the smallest split at sense enable (171 mV).
- The supply current and the cell current band of 40 uA to 60 uA are held
  at tt alone, and ``signoff sim`` prints them as missed at some crossings
  (164.1 uA at ff, -40 C and 1.98 V). Those rows are not judged there.

Mend of the gain at sense enable
--------------------------------

The gain is not mended here, because the StrongARM, the preamplifier and
the comb are sized for the drawn core. In scratch copies of the design, the
preamp bench gave these worst figures over the 20 points of
``preamp_gain_at_sense_crossed``:

- Input pair back to 4 um with its kickback dummies at 0.42 um, larger
  tail and clock inverter kept, 48-finger comb: 12.02 at fs, 1.62 V,
  125 C, so every point was met.
- The same StrongARM with the 32-finger comb: 11.21 at fs, 1.62 V, 125 C
  and 11.84 at ss, 125 C, so two points missed.

The 4 um input pair recovers about 1.2 of the gain, and the rest needs a
larger k or more preamplifier current. A larger comb raised the start-up
residue on the extraction, and the supply current leaves no room, so the
choice rests with the sizing of the sense core.

Not run at the crossings
------------------------

- The kit's resistor and capacitor corners against the transistor corners.
  They follow the process corner (high at ss, low at ff), and ``--at`` moves
  only the supply, the temperature and parameters, so a typical or opposite
  passive corner under a skewed process needs a corner of its own. The one
  passive that sets a row, the finger capacitor, was run at the low and
  high end of the kit's cap spread at fs and ss; the finger capacitor note
  gives those runs.
- The column, bounce and offset benches. The column is the whole circuit,
  and the bounce and offset benches are longer than the four sense core
  benches above.
