Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and
the plan. The table keeps each failing case they showed, how the design answers it
and the test or run that covers it. A second review of the plan added case S1.
Figures named here come from the runs listed in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Node B had no dc sink, so the only equilibrium at code 16 had vA* = 0 and the
       damping, gyrator and output devices lost their carriers.
     - serious
     - Sink I_B0 (3 units of I_T/8) on integrator B and I_A0 (2 units) added to node
       A's input, both copies of I_T.
     - The op bench's own rows carrier_a and carrier_b at every corner; every deck
       stops without a figure outside 20 % of design. The damping and G_o* read node A.
       main_tt.
   * - R2
     - With the input as node A's only dc supply, the test peak could not give
       m = 0.4 on every carrier, and m reached 1.1 at code 0.
     - serious
     - Carriers from I_A0 and I_B0, the signal scaled by N = 5 in the conveyor, every
       bias a copy of I_T(code); designed m = 0.6 on node A and 0.5 on the B-to-A half.
     - thd at code 16. The swing of each carrier at codes 0 and 31 is not run yet
       and is listed in signoff/pending.
   * - R3
     - A 10 MOhm preamplifier returned to VSS drew more dc from IIN than the
       conveyor's bias.
     - serious
     - 1 GOhm || 2 pF returned to 0.5 V, with V_X held near 0.42 V at tt.
     - The op bench's own row preamp_dc at every corner.
   * - R4
     - Five loop nodes at 50 f0 lift Q to 2.4 to 2.5.
     - serious
     - k = 8 lifts the I_G nodes, capacitor-side mirrors are small, Q set by the
       unit count 2:1.
     - q_trimmed at every corner. The per-node pole listing is not built yet and is
       listed in signoff/pending.
   * - R5
     - A capacitor parked near a rail recovers only after seconds, and the dead state
       is a dc solution that .op can find.
     - serious
     - Two clamps on each capacitor compare OUT with the G* bias and switch about
       1 nA when OUT has left its operating point by 3 UT. Every deck checks the live
       point before it prints.
     - startup (five capacitor starts, supply ramp, bias 1 ms late).
   * - R6
     - The trim law missed its own spread at slow_cold with a -7 % mismatch tail.
     - serious
     - I_T(code) = I_u (28 + code), code 16 set about 4 % high.
     - trim_above and trim_above_mismatch.
   * - R7
     - 20 um2 NMOS pairs mismatch by 4 % and spread f0 by 5 to 7 %.
     - moderate
     - Pseudo-conductances, k pairs and DAC units are PMOS units of at least
       40 um2 as separate instances. The copies of I_T had to be NMOS sinks, so
       they are separate 20 um2 cascoded units.
     - fc_untrimmed_mismatch and q_trimmed over the 30-sample set.
   * - R8
     - The noise budget was below the integrator's own floor and left out the
       output stage.
     - serious
     - gamma <= 12 with the output apart, k = 8, m = 0.5, I_o = 2 I_G.
     - dr prints the share of the integrated noise of each device group
       (noise_share_*_pct).
   * - R9
     - Cascode margins from PTAT current through rhigh spread 1.56:1 over corners.
     - moderate
     - Margins from UT ln N: R0 = VDD - UT ln 48 and RK = R0 - UT ln 8 by current
       density ratios; rhigh only sets the conveyor's zero.
     - The op bench's own row saturation: the least V_DS/UT of the saturating devices
       at every corner. It misses at fast_hot and is listed in signoff/pending.
   * - R10
     - An input resistance of 1 % of the source needed 40 nA, and the loop was only
       checked at rest.
     - moderate
     - Input impedance under 2 % of the source at 4 kHz; zero at 20 kHz.
     - stability: every loop at rest and at the trough, driven by the preamplifier
       and by a previous channel.
   * - R11
     - The output carrier and its copy came from fixed bias while the core followed
       the code.
     - moderate
     - G_o* and the carrier removal both follow I_T.
     - IOUT's dc at codes 0 and 31 is not run yet and is listed in signoff/pending.
   * - R12
     - The trim searches dominate CPU, and a fault on a mismatch row would add
       30 CPU-minutes.
     - moderate
     - The planted fault aims at a short single-corner bench.
     - .ci/run prints its time.
   * - S1
     - No configuration checks the drawn core or forces its extraction, so a swapped
       gyrator wire in the layout would ship with fc_trimmed reported as met.
     - serious
     - Not built yet: the core is not drawn in this cut. When it is, it gets a
       configuration of kind analog of its own (DRC, LVS, extraction), and
       signoff/wailog.toml gets the resonator's layout key so every row simulates
       the extraction of the same run.
     - Listed in signoff/pending as the drawn core.

Review of the first transistor cut
----------------------------------

The first cut was read as netlists and waveforms, including single-device operating
points at five process and temperature pairs. Figures named here come from the runs of
the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - At ff and 70 C the lower devices of the stacked-diode cascodes sat under 2 UT, the
       copies of I_T ran 9 % high and the carriers left their windows.
     - serious
     - The I_T reference lifts its bottom units by the V_SG of a PMOS shifter, so every
       copy keeps at least 6.4 UT. The folds became folded cascodes. The discharge mirrors
       use halo stacks with 130 mV of V_GS at fast_hot.
     - The op rows saturation (33 devices listed), carrier_a, carrier_b and output_dc at
       every corner. Every row at fast_hot.
   * - C2
     - V_X fell to 0.285 V at fast_hot, below the 0.35 V floor.
     - serious
     - M1 has its well at VDD, so its body effect lifts V_X to 0.41 V to 0.64 V over the
       corners and crossings tried.
     - input_level and output_dc at every corner.
   * - C3
     - The start-up deck lost its counters at each reset, so an unjudged case was not
       counted.
     - serious
     - Counters in set variables; any case not judged voids the figure.
     - startup at every corner.
   * - C4
     - After a late bias capacitor A falls from 0.79 V to 0.085 V within 50 us, and a
       10 us step stops ngspice there.
     - moderate
     - 1 us maximum step in the start-up and idd decks; the fall is recorded in the
       failure notes.
     - startup, late-bias case; idd.
   * - C5
     - The start from VDD settled in 18.0 ms at tt and not within 22 ms at slow_cold.
     - serious
     - High clamp with hysteresis: it trips about 2 UT above the operating point and
       releases near it. 3.8 ms at tt and 5.8 ms at slow_cold in single-corner runs.
     - startup at every corner.
   * - C6
     - The test level was the nominal 5.16 nA, not a quarter of the simulated input bias.
     - moderate
     - main, thd and dr read the conveyor's class-A current from their own operating
       point and print it as input_bias_na.
     - thd, dr and main.
   * - C7
     - drift was 4.76 % at tt, mostly the low-V_GS error of C1 at 70 C.
     - serious
     - Fixed with C1; no further drift attempt was needed (0.66 % at tt).
     - drift at every corner.
   * - C8
     - Thin margins on trim_above_mismatch and on the phase margin at slow_cold.
     - moderate
     - Rechecked by the full run after C1.
     - trim_above_mismatch; stability.
   * - C9
     - The dynamic range is under 40 dB.
     - serious
     - No attempt in this cut. The row stays open with its best figure and its noise
       shares at every corner.
     - dr at every corner.
