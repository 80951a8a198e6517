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
     - thd at code 16. The swing of each carrier at codes 0, 16 and 31 is in Review
       runs: m is 0.62 on node A's units and 0.54 on the B-to-A half at every code.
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
     - q_trimmed at every corner. The poles of the loop nodes are listed in Review
       runs. Their sum of f0/fp is 0.044 at slow_cold against 0.02, so the budget is
       missed.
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
     - IOUT's dc and the peak gain at codes 0, 16 and 31 in Review runs. The dc stays
       under 0.5 % of the input bias.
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

Review runs
-----------

The runs for R2, R4 and R11 were made once on commit c8c79e5, on the schematic with
its estimated wire loads and no extraction. Each deck carries the kit's corner
libraries and the simulator options of the sign-off configuration, instantiates the
channel through the benches' fixture and checks the live operating point before it
measures. Both carriers sat within 0.06 UT of ln(2/9) and ln(4/15) in every run.

Carrier swings and IOUT
~~~~~~~~~~~~~~~~~~~~~~~

These runs are at tt. As in the thd bench, a .ac sweep finds f_c from the
-3 dB edges of IOUT, and the test peak is a quarter of the conveyor's class-A bias
read from the run's own operating point. The transient runs at f_c with 10 settling
and 10 analysed periods and a maximum step of a four-hundredth of a period. Each
swing is half the peak-to-peak drain current of one unit over its mean in the analysed
periods (the modulation m). IOUT's dc is the current in Vmeas at the operating point,
and the peak gain is the largest magnitude of i(Vmeas) in the .ac sweep for a unit
input.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Code 0
     - Code 16
     - Code 31
   * - f_c (Hz)
     - 637.6
     - 998.3
     - 1335.5
   * - Conveyor class-A bias (nA)
     - 13.57
     - 21.17
     - 28.29
   * - Test peak (nA)
     - 3.39
     - 5.29
     - 7.07
   * - Gyrator A to B, XGAB1: m (mean)
     - 0.623 (1.15 nA)
     - 0.624 (1.80 nA)
     - 0.623 (2.42 nA)
   * - Gyrator B to A, XGBA1: m (mean)
     - 0.539 (1.33 nA)
     - 0.538 (2.09 nA)
     - 0.537 (2.79 nA)
   * - Damping, XGQ1: m (mean)
     - 0.623 (1.15 nA)
     - 0.624 (1.80 nA)
     - 0.623 (2.42 nA)
   * - G_o*, XGO1: m (mean)
     - 0.623 (1.15 nA)
     - 0.624 (1.80 nA)
     - 0.623 (2.41 nA)
   * - k-pair diode XA.XT1 (IN): m (mean)
     - 0.248 (5.75 nA)
     - 0.249 (9.00 nA)
     - 0.248 (12.05 nA)
   * - k-pair diode XA.XT3 (INNA): m (mean)
     - 0.004 (5.70 nA)
     - 0.004 (8.94 nA)
     - 0.004 (11.98 nA)
   * - k-pair diode XB.XT1 (INPB): m (mean)
     - 0.007 (2.28 nA)
     - 0.007 (3.58 nA)
     - 0.007 (4.79 nA)
   * - k-pair diode XB.XT3 (INNB): m (mean)
     - 0.610 (2.26 nA)
     - 0.609 (3.55 nA)
     - 0.608 (4.76 nA)
   * - IOUT dc (pA)
     - 55.3
     - 72.6
     - 87.9
   * - IOUT dc over the class-A bias
     - 0.41 %
     - 0.34 %
     - 0.31 %
   * - Peak gain of IOUT over IIN
     - 0.840
     - 0.844
     - 0.845

The modulation does not move with the code by more than 0.002 on any unit, and the
peak gain by less than 1 %, so R2 and R11 are answered. Node A's units run at
m = 0.62 against the 0.6 designed, and the B-to-A half at 0.54 against 0.5. Both
are above the plan's m = 0.5, as designed, and well inside the class-A bound. XA.XT3
and XB.XT1 carry fixed copies of I_T, so they barely swing. IOUT's dc stays far
under its limit of 10 % of I_in at every code.

Poles of the gyrator loop
~~~~~~~~~~~~~~~~~~~~~~~~~

The loop runs from OUTA through the A-to-B gyrator (FAB), the input diodes and the
discharge mirror of integrator B to its capacitor, through B's follower to OUTB, and
back through the B-to-A gyrator (FBA) and integrator A. The plus input of each
integrator charges the capacitor directly, while the minus input passes DM, DL and the
output cascode source DO first. Both diode nodes of an integrator carry OUT's signal,
so all four are listed. The runs are at code 16. Because every node conductance and
f0 follow I_T, f0/fp changes little with the code.

Each conductance is the small-signal conductance of the device that loads the node,
from the operating point (gm, gmb, gds):

* FAB, FBA and DO: gm + gmb + gds of the cascodes whose sources sit on the node.
* IN, INNA, INPB and INNB: gm + gds of the diode-connected k-pair device, its source
  at OUT.
* DL: the four series XT5 units solved as one diode from their own gm, gmb and gds.
* DM: XT5C as a diode in series with that stack.
* F and OUT: the follower loop gives a characteristic polynomial whose sum of
  reciprocal poles splits into one term per node. F sees gm7 gm9 / G_OUT, where G_OUT
  is the source conductance of every unit with its gate at VG on OUT plus T7, and OUT
  sees gm7 gm9 / g_F, where g_F is what is left at F (gds of T7 and the output of the
  sink cascode).

Each capacitance is the self-capacitance of the node with every other node held:
the PSP intrinsic charge derivatives (cgg, cdd, css, cbb and their cross terms, summed
over the terminals that sit on the node), the gate overlaps (cgsol, cgdol) and the
junctions (cjs, cjd) of every device on it, plus the wire loads of the top level. The
model has no well capacitance, so that of T7, whose well is tied to OUT, is missing. Then fp = g/(2 pi C). The capacitor nodes
are the integrators themselves (12 pF of MIM) and are not counted.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 12 12 12 12

   * - Node
     - g at slow_cold
     - C at slow_cold
     - fp at slow_cold
     - f0/fp at slow_cold
     - fp at tt
     - f0/fp at tt
   * - OUTA
     - 778 uS
     - 234 fF
     - 528 MHz
     - < 0.0001
     - 462 MHz
     - < 0.0001
   * - FAB
     - 127 nS
     - 50.3 fF
     - 401 kHz
     - 0.0022
     - 428 kHz
     - 0.0023
   * - INNB
     - 115 nS
     - 194.5 fF
     - 94.2 kHz
     - 0.0096
     - 91.1 kHz
     - 0.0110
   * - INPB
     - 115 nS
     - 194.6 fF
     - 94.3 kHz
     - 0.0096
     - 91.7 kHz
     - 0.0109
   * - DM of B
     - 25.4 nS
     - 28.5 fF
     - 142 kHz
     - 0.0063
     - 140 kHz
     - 0.0071
   * - DL of B
     - 51.4 nS
     - 11.4 fF
     - 718 kHz
     - 0.0013
     - 658 kHz
     - 0.0015
   * - DO of B
     - 63.4 nS
     - 2.2 fF
     - 4.53 MHz
     - 0.0002
     - 4.69 MHz
     - 0.0002
   * - F of B
     - 694 nS
     - 59.6 fF
     - 1.85 MHz
     - 0.0005
     - 1.60 MHz
     - 0.0006
   * - OUTB
     - 627 uS
     - 119 fF
     - 838 MHz
     - < 0.0001
     - 679 MHz
     - < 0.0001
   * - FBA
     - 169 nS
     - 73.7 fF
     - 365 kHz
     - 0.0025
     - 395 kHz
     - 0.0025
   * - IN
     - 288 nS
     - 216.8 fF
     - 211 kHz
     - 0.0043
     - 208 kHz
     - 0.0048
   * - INNA
     - 288 nS
     - 197.8 fF
     - 232 kHz
     - 0.0039
     - 227 kHz
     - 0.0044
   * - DM of A
     - 74.2 nS
     - 29.5 fF
     - 400 kHz
     - 0.0023
     - 391 kHz
     - 0.0026
   * - DL of A
     - 151 nS
     - 11.9 fF
     - 2.02 MHz
     - 0.0004
     - 1.82 MHz
     - 0.0005
   * - DO of A
     - 183 nS
     - 2.7 fF
     - 10.7 MHz
     - 0.0001
     - 11.2 MHz
     - 0.0001
   * - F of A
     - 684 nS
     - 62.8 fF
     - 1.73 MHz
     - 0.0005
     - 1.47 MHz
     - 0.0007
   * - Sum (f0)
     -
     -
     -
     - 0.0436 (900.8 Hz)
     -
     - 0.0493 (998.3 Hz)

The budget of 0.02 at slow_cold is missed by a factor of 2.2, and tt misses it by
2.5. The four k-pair diode nodes give 0.027 of the 0.044 at slow_cold, because each
carries two 20 um x 2 um gates (about 195 fF) at a diode gm of 115 nS in B and 288 nS
in A. B's discharge mirror node DM adds 0.006. The same .ac sweeps give Q = 2.09 at
slow_cold and 2.10 at tt at code 16.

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
       hang their stacked bottoms under a source follower. The followers' cascodes use
       short narrow fingers, whose threshold rises at ss and 0 C, and the k sinks and the
       R0 shunt were resized for the ends of the trim range.
     - The op rows saturation (36 margins), carrier_a, carrier_b and output_dc at every
       corner. Every row at fast_hot. The crossing op runs at ff, 1.08 V and 70 C on codes
       0 and 31 (least margin 5.04 UT).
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
       point and print it as input_bias_na. The stability bench still sets its trough
       from the nominal 5.16 nA x T/300.15 K.
     - thd, dr and main.
   * - C7
     - drift was 4.76 % at tt, mostly the low-V_GS error of C1 at 70 C.
     - serious
     - Fixed with C1 at tt. At fast_hot the level shifter's diode XNS and an XK2 short of
       saturation then moved f0 by 5.9 % from 27 C to 70 C on the extracted core. XNS is
       now a quarter unit. XK3 takes its gate from FK through the follower XKF, and the
       k sinks take their cascode gate from FK, so XK2 keeps 6.6 UT at fast_hot.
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

Review of the changed plan
--------------------------

The changes of this cut (the PMOS-shifted I_T reference, the folded-cascode gyrator
folds, the halo-stack discharge mirrors, the conveyor's new level and the clamp with
hysteresis) alter the architecture. A reviewer who had only the specification and a
short description of the changed plan tried to break it, working by hand, from
single-device operating points of the kit's models and from a 40-seed mismatch check of
two devices. Note that this review ran after the changes were built, not before.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - XNS, the diode that takes the level shifter's current, is unsaturated at ff and
       70 C and carries about 0.75 of a unit, so every copy of I_T runs about 3.5 % high
       against I_T/8 there and about 1 % at ff and 27 C. The centre frequency then moves
       2.5 to 3.4 % from 27 C to 70 C at ff.
     - moderate
     - XNS is now four units in series, a quarter unit, with a longer XPS, which cuts the
       move of the copies from 27 C to 70 C at ff to 0.8 %. The copies now run about 11 %
       above I_T/8 at every corner, which the trim absorbs.
     - drift at fast_hot.
   * - V2
     - The high clamp compares one G* unit against a release reference of about one or
       two units once tripped, so a tripped clamp could hold OUT near the operating point,
       most likely at 0 C. A second dc solution would also explain the fragile operating
       point.
     - serious
     - The clamp now sinks one G* unit against copies of I_T/8, trips at 5 to 9 units and
       lets go at 4/3 of a unit, above the operating point of A, so no tripped dc state
       exists there. Every start settles, in 4.49 ms at tt, 5.87 ms at slow_cold and
       4.07 ms at fast_hot (startup bench on the extracted core). On the core alone the
       latch defeats ngspice's source stepping at tt and slow_cold, so the core bench
       takes its operating point from a 30 ms power-up transient (failure notes). The
       channel's benches converge by the usual methods, and every operating point is
       checked against the live carrier windows.
     - startup at every corner; core_q at every corner; the live checks of every deck.
   * - V3
     - The halo stacks of the discharge mirrors are small devices. In a six-seed mismatch
       run at tt the mirror ratio spread from 0.84 to 1.18, and the B-to-A carrier left
       its window in five of the six seeds, because node A's dc balance multiplies that
       error by about 1.5. The systematic error of 2 % hides a random one of about 20 %.
     - serious
     - The bottoms are now series stacks of four 1u/10u units, interleaved with end
       dummies, and the follower XT5F holds their drains at 5 UT or more at every corner.
       Over seeds 1 to 30 at tt the ratio spreads 1.7 % (A) and 2.0 % (B) at one sigma,
       against 22 % and 23 % before. carrier_b still falls up to 0.03 UT under its window
       in 3 of the 30 samples, so the item stays in signoff/pending.
     - The mismatch rows of the trim bench. The carriers over the seeds come from the op
       runs at tt on commit 30d7b51 listed in the failure notes (op bench deck, kit
       mismatch libraries, .option seed=1 to 30), where 27 of the 30 samples have both
       carriers inside their windows and all 30 do with the mirrors' mismatch switched off.
   * - V4
     - At ff and 70 C the NMOS devices of the clamp that are meant to be off sit at a few
       millivolts of V_GS and conduct about half a unit, which moves the trip point.
     - moderate
     - Not fixed in this cut. The leakage into the capacitor nodes stays a few pA, under
       the 1 % budget, because the switch XH5 is a PMOS held off by 0.4 V.
     - startup at fast_hot.
   * - V5
     - The operating point converges only for some device choices, so a mismatch sample
       or a crossing may not converge, and a check that cannot run fails.
     - minor
     - The device choices that broke it were removed, and the set converges at ten
       corners and crossings on codes 0, 16 and 31. The full run on af45372 still lost
       mismatch sample 15 at code 0. The trim bench now starts every deck from nodesets
       of the op at code 16, and all 30 samples give their figures. The other decks start
       from ngspice's own guess, and each checks the live operating point.
     - Every row; the crossing runs.

The reviewer found sound: the NRL level (5.8 UT at ff and 70 C, 20 to 22 UT at ss and
0 C), the reference's headroom under the trim DAC, the I_T reference loop (dc loop gain
6.8, phase margin 61 to 105 degrees), the folded cascodes (no loop, fold pole near
200 kHz, headroom to the class-A limit, consistent signs at every input), the systematic
side of the halo stack and Q as a unit ratio.

Review of the corners and the drawn core
----------------------------------------

The channel after the corners were closed and the core drawn was read as netlists and
waveforms, with a full sign-off run, a supply-rejection run at every corner, a Fourier
analysis of the THD waveform, a second mismatch draw and seeded noisy trim sweeps. The
cases it found, and what covers each now:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Supply ripple reached IOUT, 0.64 to 0.95 nA per mV near f0, because R0, RK and
       VG follow VDD while the integrator capacitors returned to VSS.
     - serious
     - The capacitors return to R0, the pseudo-ground that VG and RK follow. The greatest
       IOUT per mV from 100 Hz to 10 kHz is now 11.7 to 12.6 pA per mV on the
       extraction (run on f2ada6a), against 0.64 to 0.95 nA per mV before.
     - The psr bench and its row, at most 30 pA per mV at every corner; startup with the
       new return.
   * - D2
     - The noise groups missed the stacked discharge units and several followers, and the
       extraction shows the core as one group. The bias generator was noiseless.
     - moderate
     - Every device of the schematic core falls in a named group ("other" is 0.0 %), plain
       and kit resistors are counted, and the fixture gives the bias generator the shot
       noise of its 20 nA.
     - make noise-budget (doc/noise_budget.rst), which runs dr on the schematic and the
       drawn core at the three corners.
   * - D3
     - Node A carries dc that carries no signal, and reference, DAC and bias noise reach
       every pseudo-voltage.
     - serious
     - Each lever was measured and kept or taken back (failure notes, "Dynamic range
       levers"). Kept: the capacitors on R0, which removes the R0 reference's noise.
       Taken back: the conveyor on INNA (THD 0.73 %), the gyrator drains on IN (G* out
       of saturation at fast_hot), the conveyor ratio 4 (no operating point at tt and
       slow_cold) and a larger copy in the bias block (operating points lost at
       slow_cold). dr is 38.1 to 38.6 dB (run on f2ada6a), so the row stays open.
     - dr at every corner on the extraction; make noise-budget.
   * - D4
     - No start-up case was asymmetric and no bias ramp was run.
     - moderate
     - Five cases added: A at VSS with B 1.0 and 1.4 UT above its operating point, A at
       VDD with B at VSS, and the bias ramped over 0.1 ms and 3 ms. None hangs, so no RK
       follower was needed. The starts are now held by sources that let go after 2 ms,
       because ngspice's transient op ignores .ic and several cases had started
       elsewhere than they claimed.
     - startup at every corner, twelve cases: worst 6.81 ms at tt, 8.28 ms at slow_cold
       and 5.38 ms at fast_hot, each the 3 ms bias ramp.
   * - D5
     - The next channel's input is biased by a fixed 5.16 nA.
     - moderate
     - Not built in this cut.
     - Open.
   * - D6
     - The trim places the centre by a three-point parabola, which errs by up to 4.8 % at
       0.1 dB rms of tester noise.
     - serious
     - Not built in this cut.
     - Open.
   * - D7
     - IBIAS leaves the chip's bias generator about 0.38 V at slow_cold.
     - moderate
     - Not built in this cut.
     - Open.
   * - D8
     - THD's second harmonic is about 15 times abstol.
     - minor
     - The thd deck of the run on b5e7dc8 was run once more at tt with abstol 1e-13,
       in a copy of the bench's folder: 0.3195 % against the bench's 0.3270 % at 1e-12,
       so the figure moves by 2 % of itself. The run did not stop (8 min against about
       2 min, on a loaded machine).
     - Recorded here; abstol stays at 1e-12 for the transients of the start-up bench.
