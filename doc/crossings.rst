Crossing runs
=============

The sign-off corners tie process, supply, temperature and the passive models together
in three fixed sets. The specification's ranges also allow pairings that none of the
three corners covers, so before the corners count as closed we run the shortest bench
of each block once at those crossings. The runs stay out of CI.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - res, cap, hbt
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 70 C
     - bcs

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - process
     - VDD
     - temperature
     - res
     - cap
     - hbt
     - benches
   * - ss_70c
     - ss
     - 1.08 V
     - 70 C
     - wcs
     - wcs
     - wcs
     - op, trim_dac, thd
   * - ff_1v08
     - ff
     - 1.08 V
     - 70 C
     - bcs
     - bcs
     - bcs
     - op, trim_dac, thd
   * - tt_cap_wcs
     - tt
     - 1.20 V
     - 27 C
     - typical
     - wcs
     - typical
     - op, trim_dac, thd
   * - tt_cap_bcs
     - tt
     - 1.20 V
     - 27 C
     - typical
     - bcs
     - typical
     - op, trim_dac, thd
   * - tt_code0
     - tt
     - 1.20 V
     - 27 C
     - typical
     - typical
     - typical
     - thd at code 0
   * - tt_code31
     - tt
     - 1.20 V
     - 27 C
     - typical
     - typical
     - typical
     - thd at code 31

The ss and ff crossings keep the passive models of the corner they come from. Every
other bench runs at code 16.

How the runs are made
---------------------

``make crossings`` runs the fourteen simulations two at a time, each in its own folder
under build/crossings/ with one ngspice thread, and prints a table of the figures that
the sign-off rows name. ``signoff sim`` can move a corner's supply or temperature but
cannot swap one passive library, so the runs build their own header. It contains the
kit's corner libraries for MOS, resistor, MIM capacitor, HBT and diode, the simulator
options of the sign-off configuration with seed 1, the temperature and VDD. The leaf
cells, the bench decks and the THD post-processing are taken from the sign-off
configuration unchanged, and the code is set on the deck's ``.param code`` line.

A run counts as failed when ngspice reports an error, when the deck voids its figure
(the THD bench stops on a dead operating point), when the post-processing fails, or
when a figure that a row names is missing or not a finite number. The failing log
line is kept in the table, and the target exits non-zero. As a check of the header,
the op run at ss_70c gave the same figures to six digits as ``signoff sim`` on
slow_cold at 70 C.

Results
-------

The runs were made on commit 9cfabf2, whose circuit is that of c8c79e5. Every figure
comes from the schematic netlists with their estimated wire loads, because nothing is
extracted yet. ``make crossings`` took 3 min 18 s of wall time on two cores. All 14 runs
gave their figures and no row was missed.

.. list-table:: Operating point, trim DAC and THD at code 16
   :header-rows: 1

   * - row
     - limit
     - ss_70c
     - ff_1v08
     - tt_cap_wcs
     - tt_cap_bcs
   * - carrier_a (UT)
     - -1.686 to -1.322
     - -1.522
     - -1.525
     - -1.517
     - -1.517
   * - carrier_b (UT)
     - -1.504 to -1.140
     - -1.374
     - -1.418
     - -1.375
     - -1.375
   * - input_level (V)
     - 0.35 to 0.75
     - 0.548
     - 0.415
     - 0.547
     - 0.547
   * - preamp_dc (pA)
     - at most 412
     - 47.8
     - 84.9
     - 46.9
     - 46.9
   * - output_dc (nA)
     - at most 2.06
     - 0.043
     - 0.330
     - 0.073
     - 0.073
   * - saturation (UT)
     - at least 5
     - 5.95
     - 5.04
     - 7.18
     - 7.18
   * - dac_monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - dac_span
     - 2.065 to 2.149
     - 2.107
     - 2.108
     - 2.108
     - 2.108
   * - thd (%)
     - at most 1
     - 0.120
     - 0.694
     - 0.132
     - 0.149
   * - centre frequency, code 16 (Hz)
     - reported
     - 895
     - 1154
     - 908
     - 1108

.. list-table:: THD at tt over the trim range
   :header-rows: 1

   * - code
     - centre frequency (Hz)
     - input stage bias (nA)
     - fundamental (nA)
     - THD (%)
   * - 0
     - 638
     - 13.57
     - 2.87
     - 0.217
   * - 16
     - 998
     - 21.17
     - 4.49
     - 0.141
   * - 31
     - 1335
     - 28.29
     - 6.01
     - 0.094

The code 16 line comes from ``signoff sim`` of the THD bench at tt on the same commit,
for comparison. The THD limit of 1 % holds across the trim range, and distortion falls
as the code raises every bias together.

ff at 1.08 V is the tightest crossing. Its least V_DS is 5.04 UT, at the bottom devices
of integrator B's discharge mirror, which leaves 0.04 UT of margin. V_X sits at
0.415 V, IOUT's dc is 0.33 nA and THD is 0.69 %, all the highest of the crossings but
within their rows. The same process and temperature at 1.32 V (fast_hot) miss the
B-to-A carrier, V_X, IOUT's dc and the least V_DS on the sign-off's pending list, so
the higher supply, not the fast process at 70 C, takes the channel off its operating
point there.

The MIM capacitance does not enter the dc solution. The op and trim DAC figures at cap
wcs and cap bcs equal those of tt, and only the centre frequency moves, from 908 Hz to
1108 Hz around tt's 998 Hz. The trim DAC holds its span at 2.107 to 2.108 (59/28 is
2.107) and stays monotonic at every crossing. At ss and 70 C the carriers and V_X stay
near their tt values, and the least V_DS is 5.95 UT at the cascode of the carrier
removal.
