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
   * - ff_1v08_code0
     - ff
     - 1.08 V
     - 70 C
     - bcs
     - bcs
     - bcs
     - op at code 0
   * - ff_1v08_code31
     - ff
     - 1.08 V
     - 70 C
     - bcs
     - bcs
     - bcs
     - op at code 31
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
bench runs at code 16 unless its crossing names another code.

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

The runs were made on commit daa1161. The resonator core runs from its C-only
extraction, written by ``signoff extract``, and the other blocks from their schematics
with estimated wire loads between them, as in sign-off. ``make crossings`` took
3 min 47 s of wall time on two cores. All 16 runs gave their figures, and every figure
meets its row.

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
     - -1.521
     - -1.531
     - -1.518
     - -1.518
   * - carrier_b (UT)
     - -1.504 to -1.140
     - -1.373
     - -1.389
     - -1.371
     - -1.371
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
     - 52.0
     - 52.0
   * - output_dc (nA)
     - at most 2.06
     - 0.049
     - 0.252
     - 0.067
     - 0.067
   * - saturation (UT)
     - at least 5
     - 5.90
     - 5.75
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
     - 0.318
     - 0.294
     - 0.297
     - 0.388
   * - centre frequency, code 16 (Hz)
     - reported
     - 938
     - 1170
     - 960
     - 1166

.. list-table:: Operating point at ff, 1.08 V and 70 C over the trim range
   :header-rows: 1

   * - row
     - limit
     - code 0
     - code 31
   * - carrier_a (UT)
     - -1.686 to -1.322
     - -1.535
     - -1.529
   * - carrier_b (UT)
     - -1.504 to -1.140
     - -1.396
     - -1.386
   * - input_level (V)
     - 0.35 to 0.75
     - 0.394
     - 0.437
   * - preamp_dc (pA)
     - at most 412
     - 105.7
     - 62.9
   * - output_dc (nA)
     - at most 2.06
     - 0.260
     - 0.263
   * - saturation (UT)
     - at least 5
     - 5.04
     - 6.11

.. list-table:: THD at tt over the trim range
   :header-rows: 1

   * - code
     - centre frequency (Hz)
     - input stage bias (nA)
     - THD (%)
   * - 0
     - 674
     - 14.77
     - 0.202
   * - 31
     - 1408
     - 30.84
     - 0.452

The THD limit of 1 % holds across the trim range. At code 16 the full sign-off run gives
the tt figure.

The least saturation margin at ff, 1.08 V, 70 C and code 0 is the discharge mirror of B
(5.04 UT), with the k pair's capacitor side, the follower of B and the NRL level within
0.25 UT of it. The earlier runs on db8505d missed the row at ff, 1.08 V and 70 C with XK2
at 3.9 UT. The follower-driven shunt of the k reference fixed that, and the op runs that we
added at codes 0 and 31 then found the k sinks' cascode, the R0 copy's cascode and the
integrators' followers short of 5 UT at one end of the trim range each. The failure notes
give the fixes. The MIM capacitance does not enter the dc solution: the op and trim DAC
figures at cap wcs and cap bcs equal those of tt, and only the centre frequency moves.
The trim DAC holds its span at 2.107 to 2.108 (59/28 is 2.107) and stays monotonic at
every crossing.
