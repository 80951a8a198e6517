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

The runs were made on commit db8505d. The resonator core runs from its C-only
extraction, written by ``signoff extract``, and the other blocks from their schematics
with estimated wire loads between them, as in sign-off. ``make crossings`` took
4 min 37 s of wall time on two cores. All 14 runs gave their figures. One row is missed:
the least V_DS at ff, 1.08 V and 70 C.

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
     - -1.522
     - -1.517
     - -1.517
   * - carrier_b (UT)
     - -1.504 to -1.140
     - -1.373
     - -1.405
     - -1.374
     - -1.374
   * - input_level (V)
     - 0.35 to 0.75
     - 0.554
     - 0.419
     - 0.552
     - 0.552
   * - preamp_dc (pA)
     - at most 412
     - 53.6
     - 81.0
     - 52.1
     - 52.1
   * - output_dc (nA)
     - at most 2.06
     - 0.044
     - 0.331
     - 0.077
     - 0.077
   * - saturation (UT)
     - at least 5
     - 5.91
     - 3.92 (missed)
     - 7.14
     - 7.14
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
     - 0.279
     - 0.712
     - 0.276
     - 0.360
   * - centre frequency, code 16 (Hz)
     - reported
     - 955
     - 1190
     - 971
     - 1179

.. list-table:: THD at tt over the trim range
   :header-rows: 1

   * - code
     - centre frequency (Hz)
     - input stage bias (nA)
     - THD (%)
   * - 0
     - 679
     - 14.78
     - 0.187
   * - 31
     - 1425
     - 30.85
     - 0.429

The THD limit of 1 % holds across the trim range. At code 16 the full sign-off run gives
the tt figure.

The miss at ff, 1.08 V and 70 C is XK2, the PMOS of the k reference that sits at RK. Its
drain voltage is the V_SG of its shunt XK3 less about 6 UT, and at ff and 70 C that
leaves 3.9 UT. A weaker XK3 (0.5u/12u) gave XK2 5.4 UT but could not carry the
capacitor-side currents of both integrators at code 31, where THD rose to 82 %, so XK3 is
1u/10u and the miss stays open in signoff/pending together with the same miss at
fast_hot. After these runs XK3 took its gate from FK through the follower XKF (failure
notes). Our op runs on the schematic at ff, 1.08 V and 70 C then give XK2 6.5 UT and the
k sinks' cascode 5.4 UT at code 16; the crossing runs were not repeated. The MIM capacitance does not enter the dc solution: the op and trim DAC
figures at cap wcs and cap bcs equal those of tt, and only the centre frequency moves.
The trim DAC holds its span at 2.107 to 2.108 (59/28 is 2.107) and stays monotonic at
every crossing.
