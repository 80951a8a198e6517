Design failures
===============

Each entry is a failure met while building the first transistor cut, with its cause
and the fix now in the circuit or bench.

Follower at the edge of saturation
----------------------------------
The first integrator had a 10u/1u shunt device in its flipped follower. Node F then sat
only 4.5 UT below OUT, and T7's drain voltage moved with the load current, so its
V_SG and the pseudo-voltage moved with the signal. THD at the test level was 1.26 %,
almost all second harmonic. A weak 1u/8u shunt pulls F about 0.3 V lower, and THD
fell to 0.17 % in the same scratch run with ideal biases.

NMOS mirrors gain with drain voltage
------------------------------------
The lv NMOS in weak inversion gains 27 % from 0.15 V to 0.8 V of drain even at
L = 20 um (51 % at L = 4 um). The first fold mirrors had 1.57 and 1.68 times the
intended gain, and the discharge mirrors 1.6 times, so the dc point was set by the
errors. Every NMOS mirror that carries a signal or a copy of I_T is now a
stacked-diode cascode, which holds the output device at the input's drain voltage.
The lv PMOS stays within 1.5 % over its whole drain range and needs none.

Current density depends on width
--------------------------------
At equal gate voltage a 1 um wide lv NMOS carries 1.15 nA/um and an 8 um one
2.6 nA/um; the lv PMOS shows 3.07 nA/um at 2 um against 1.94 nA/um at 20 um. Copies
scaled by width were off by up to a factor of 2 (an FVF sink gave 0.78 nA for
1.72 nA). Every ratio that matters is now a count of identical units: NMOS 1u/20u
for I_T/8 and PMOS 20u/2u for the pseudo-conductances and the k pairs.

Wide single finger outside the model
------------------------------------
A single 48 um finger of sg13_lv_pmos carried 1 nA where four 12 um fingers carry
69 nA, so the R0 follower lost control and R0 sat at VDD. XR2 is drawn with ng=4.

Cascode gate left floating
--------------------------
The resonator had a port NC for the cascode gates of the I_T copies that nothing
drove, and the copies were dead. The cascode gate is now the I_T diode node itself.

Operating point from a transient op
-----------------------------------
A floating pin in a scratch stand-in made every .op fail and fall back to
ngspice's transient op, which returned a non-equilibrium state with both capacitors
near VSS. Every deck now checks the live operating point (both gyrator carriers
within 20 % of design) before it prints a figure.

Start-up clamps
---------------
The first high-side comparator read OUT through a device 1/1300 of a unit, so it
could trip only with OUT above VDD and never acted. The first clamp switches were
wide open and drove the capacitors at several hundred nA, which kicked the Q = 2
resonator into a relaxation cycle of about 0.45 ms after power-up. The sense device
is now 1/9 of a unit, so it trips about 3 UT above the operating point, and both
clamps switch a current of about 1 nA limited by a bias copy.

Supply-current deck printed a figure after a failed run
-------------------------------------------------------
After a transient stopped with "timestep too small", the first idd deck measured
the average over the part that had run and printed 0 uA, which would have passed.
The deck now checks that the run reached its end and that the channel is live
there before it prints.

Conveyor phase margin with the preamplifier
-------------------------------------------
The 2 pF of the preamplifier puts the pole of node X near 30 kHz, while the first
compensation zero (270 kOhm with 1.35 pF) sat at 436 kHz. The stability bench found
37.9 degrees at rest. The zero is now at 20 kHz (3 MOhm rhigh with 2.7 pF).

ngspice control language
------------------------
In a .control block, "<" and ">" redirect input and output, so a comparison such as
"let ok = x < 1" silently makes no vector; the decks use lt, gt and and. A vector
from an earlier analysis is not visible after the next one, so values that must
survive are kept in variables with set.

Bias step at time zero
----------------------
The testbench's bias source was switched on with u(time - late), and ngspice's step
function is not 1 at exactly zero. Every .op and .ac then ran at about half the bias
current, the centre frequency fell from 1.12 kHz to 590 Hz, and every transient began
with a doubling of the bias that stopped the main bench with "timestep too small".
The carrier checks passed throughout, because the carriers are ratios of the same
current. The source now uses the comparison (time >= late).

References out of saturation when hot
-------------------------------------
The first R0 and RK followers had 2u/2u shunts. At 70 C their V_SG fell, FK rose, and
XK2 had only 2.2 UT of drain voltage, so RK rose, k fell by 11 % and the centre
frequency drifted 13 % from 27 C to 70 C (k_shift 2.09 UT at 27 C, 2.00 UT at 70 C).
Weak 1u/8u shunts keep XK2 and XR2 in saturation, and k_shift is 2.099 UT at both
temperatures.

Tolerances for the PSP devices
------------------------------
With abstol at 1e-15 the operating point at 0 C fell back to a transient op, and the
start-up transients stopped with "timestep too small" at smooth points, always naming
node iin. No circuit change moved these stops. abstol at 1e-12 with reltol 1e-4
converges at 0 C and 70 C and runs the start-up cases; gmin stays at 1e-15.

Copies of I_T at fast_hot
-------------------------
At ff and 70 C the 1u/20u NMOS unit carries its I_T/8 at about 50 mV of V_GS, so the
bottom devices of the cascoded copies sit at 1.7 UT of drain voltage, where the small
V_GS shift of the output cascodes moves their current. Every copy ran 9 % above the
reference, and the fold mirrors of the gyrator 15 % below unity, so the carriers left
their windows at fast_hot. A 0.5u/100u unit put the copies within 1 %, but the folds
were not mended by the same change and the operating point at 0 C stopped converging,
so the change was taken back. The fast_hot rows stay open in signoff/pending.

Dynamic range under 40 dB
-------------------------
The dynamic range is the row that the first cut misses at every corner. Three attempts
are recorded, each from the dr bench at tt, with the noise shares that it prints:

- m = 0.5 with 10 pF and a follower and R0 reference at one unit each gave 33.2 dB.
  The follower (26.5 %), the R0 reference (28.9 %) and the capacitor-side devices
  (21.6 %) carried most of the noise, and every one of them reaches the output in
  proportion to the output carrier.
- m = 0.75, with about six times the follower current and four times the R0 reference
  current, gave 38.7 dB, but THD rose from 0.27 % to 0.87 %.
- m = 0.6 on node A (0.5 on the B-to-A half), 12 pF, twice that follower current: 37.1 dB
  at tt and 37.8 dB at slow_cold, THD 0.52 %. The capacitor-side devices now carry
  32 % of the noise, the references 15 %, the compressors 10 % and the bias and DAC
  10 %.

The capacitor side alone, at this m and C, allows about 42 dB. Reaching 40 dB needs the
other sources cut to about a quarter of their present noise power, or more capacitance
than the plan's 12 pF, or a larger m at a THD near the limit. The row stays open with
its best figure.

Start-up deck lost its counters
-------------------------------
The start-up deck counted unsettled cases in a vector made before the loop. Every
reset deletes it, so the first case that stopped early gave "vector unsettled is not
available" and "RHS invalid", the count stayed empty, and a case that could not be
judged was never counted. The worst time was lost the same way. Both are now kept with
set. A case counts as not judged when its run stops before 22 ms or it is outside the
window at the end, and any such case voids the figure. The settling time is taken from
the samples (the last one outside the 2 % window, interpolated) instead of a meas
statement, because a failed meas keeps its old value. Each case starts from an empty
plot, so a transient that makes no data reads as stopped instead of reusing the previous
case's vectors.

Late bias drives capacitor A to the floor
-----------------------------------------
With the bias 1 ms late, capacitor A rises to about 0.82 V, then falls from 0.75 V to
under 0.1 V within 60 us at tt (0.085 V at its lowest) once B swings above its operating
point. The gyrator current from B then exceeds A's input, and A's k pair is driven into
strong inversion on both halves (about 0.8 uA each), so the capacitor sits at the floor
of its discharge mirror. That current comes out of RK, which falls from 1.047 V to
between 0.85 V and 0.92 V. B's own discharge through its k pair then drops to a few pA,
and B creeps down at the 70 pA floor of its discharge mirror. A stays low until B is
within about 0.35 UT of its operating point, where A's input again exceeds the B-to-A
current.

The fall is fast enough that ngspice stopped in it with "timestep too small" at a
10 us maximum step. The deck now runs every case with a 1 us maximum step, a quarter
of the conveyor loop's time constant (crossover near 40 kHz with the preamplifier).
2 us ran this case through but stopped the slow_cold start from VDD where the high clamp
lets go.

The clamps do little in this case. B peaks about 1.3 UT above its operating point,
below the high clamp's trip level, and the low clamp's few hundred pA cannot lift A
against its k pair. The case settles in 8.3 ms at tt, 7.3 ms after the bias arrives.
The collapse of RK under a parked integrator is a property of the core, not of the
clamps, and is left open. With the release-sink high clamp (below) the case settles in
4.49 ms at tt, 4.81 ms at slow_cold and 4.07 ms at fast_hot. At fast_hot it used to stop
at 1.3 ms with "timestep too small".

Slow recovery from VDD
----------------------
With both capacitors started at VDD, the start settled in 18.0 ms at tt and not within
22 ms at slow_cold. The high clamp's sense device was 1/9 of a unit against a full copy
of I_T, so it let go about 3.8 UT above the operating point of A (3.6 UT for B). A falls
quickly through its damping and is then held at the floor by B, as in the late-bias
case, and RK collapses. B, released well above its operating point, cannot discharge
through its k pair and creeps down over 10 to 20 ms.

A full G* unit as sense device brought the trip level to about 1.7 UT and the start
from VDD to 9.7 ms at tt, but B still let go 1.6 UT high and slow_cold took 20.3 ms.
The clamp now has hysteresis. When it trips, HL pulls the trip reference (XH4, a copy of
I_T) off HD through XH9 and XH8, and only the long XH7 is left, so the clamp holds until
OUT is back near its operating point. A first version fed XH8 from a gate at VSS, which
conducts backwards once HR is pulled low, and the clamp latched on with B held 0.5 UT
below its operating point. With XH8's gate on HL the start from VDD settles in 3.8 ms
at tt and 5.8 ms at slow_cold, with no relaxation cycle.

The release level must sit between two limits. Above about +0.35 UT on B, A stays at the
floor and the slow creep returns. Well below the operating point, the clamp balances
the resonator's own restoring current and holds B there. XH7 (2u/8u) puts the release
near the operating point at tt and slow_cold. At the operating point the clamp adds
nothing to the capacitor node (XH5 is off by 0.4 V) and draws about 4.4 nA from VDD per
integrator, most of it through XH1 and XH3.

Start at 3VDD/4 stops at tt
---------------------------
With the hysteresis clamp and a 1 us maximum step, the start from 3VDD/4 at tt stops at
0.51 ms with "timestep too small" at node iin, so the deck prints no figure there. The
other six cases settle in 3.8 to 7.4 ms at tt, and all seven settle within 5.8 ms at
slow_cold. The bench takes 11 to 13 CPU minutes a corner at this step, well above the
few minutes we aim for. Both stay open.

Test level from the nominal bias
--------------------------------
The main, thd and dr benches set the input peak to 5.16 nA x T/300.15 K, a quarter of
the design I_in, while the simulated class-A bias of the conveyor is 21.5 nA at tt
(1.5 I_T = 20.6 nA by hand) and 19.1 nA at slow_cold (18.8 nA by hand). The benches now
read the five XM2 drain currents from their own operating point, print the sum as
input_bias_na, and use a quarter of it. A read that fails or lands outside half to twice
the design value prints no figure. At tt the THD is 0.63 % and the dynamic range
38.3 dB at this level.

NMOS mirrors at ff and 70 C
---------------------------
At ff and 70 C an lv NMOS carries its unit current at 25 to 45 mV of V_GS, about 1.5 UT.
Every stacked-diode mirror then had its input cascode, a diode, at 1.5 UT of drain
voltage, so its V_GS was 10 to 18 mV above that of the saturated output cascode. The
output bottom device sat that much higher, and at 1.5 UT that is a large current error.
In the operating point of the first cut the copies of I_T ran 9 % high, the gyrator
folds 4 to 5 % high and the discharge mirrors 19 % high at fast_hot, so the carriers
left their windows. We fixed each kind differently:

- The I_T reference now lifts its bottom units by the V_SG of a PMOS level shifter
  (XPS), so every copy has at least 6.4 UT on its bottom device. A copy then matches a
  reference unit within 0.7 % at fast_hot and 0.4 % at tt. The diode XNS that takes the
  shifter's current is itself unsaturated at fast_hot and carries about 0.7 of a unit
  there, so against I_T/8 the copies run about 3.5 % high at ff and 70 C and about 1 % at
  ff and 27 C. That error reaches the drift at ff.
- The gyrator folds became folded cascodes. Their bottom units are copies of I_T and
  their cascodes pass the gyrator current exactly, so no mirror ratio is involved.
- The discharge mirrors must stay fast, so no level shifter can sit in their loop. A
  third stacked diode brought them from 42 % to 19 % high on B, not enough. Their
  bottom devices are now series stacks of 1u/0.13u units, whose halo implants give
  about 130 mV of V_GS at fast_hot, and the mirrors are within 2 % at every corner.

Operating point that depends on device choice
---------------------------------------------
With the new references the ngspice operating point failed at some corners and codes:
gmin and source stepping failed, and the transient op stopped with "timestep too small"
at node iin or returned a state with both capacitors near VSS. No option (gminfactor,
vntol, reltol, rshunt, gshunt, srcsteps) fixed it for every corner. We bisected the
changes against the first cut, which converged at all ten corners and crossings that we
tried, on codes 0, 16 and 31. Two device choices broke it: a long 1u/40u M1 in the
conveyor with its well at X, and eight-unit halo stacks in the discharge mirrors. M1 is
now 2u/4u with its well at VDD, which lifts V_X by its body effect instead of by its
length, and the stacks have four units. This set converges at tt, slow_cold, fast_hot,
ss at 70 C, ss at 27 C, ff at 0 C, ff at 27 C, ff at 1.08 V and 70 C, and tt at 0 C and
70 C, on codes 0, 16 and 31. The margin is not understood, so every deck still checks
the live operating point before it prints.

Supply-current deck stopped at tt
---------------------------------
With the new circuit the idd deck stopped at 0.40 ms with "timestep too small" at node
iin, with a 10 us maximum step. The power-up transient now runs with a 1 us maximum
step, as the start-up deck does.

Resonator layout
================

These failures were met while drawing the resonator core and signing it off on its
own.

Kit LVS read an empty schematic
-------------------------------
The kit's KLayout LVS, given ip/resonator.spice and ip/integrator.spice as they are,
reported a mismatch against a schematic with no circuit at all. Its netlist reader
takes MOS devices as M elements and MIM capacitors as C elements, while our netlists
call the kit's models as subcircuits. A short conversion (layout/cdl.py) writes the
same circuit in that form, keeping only w and l, and the kit's LVS then matches.
The kit's run_lvs.py also exits 0 when the netlists differ, so the make target reads
the verdict from its log.

Core bench did not find its operating point
-------------------------------------------
The first core bench drew the conveyor's dc from IN with a behavioural current
source. Gmin stepping, source stepping and the transient op all failed, with every
node voltage NaN. An ideal sink can pull IN far below VSS during the iterations, which
the conveyor's NMOS output cannot, so the bench sinks the dc through a copy of that
output instead.

With the conveyor's cascoded output the copy is a 1u/20u cascode gated by X over one
0.3u/100u device gated by F, as in the conveyor. X is rebuilt as V_BP plus the V_SG of
M1 at I_b, with M1's well at VDD, and F as a diode-connected 0.3u/100u device at the unit
current (0.3 I_T). The first copy, over a stack of six 1u/0.13u devices, found no
operating point at slow_cold and fast_hot. With the long units and four-unit discharge
stacks the operating point converges at all three corners. At tt and slow_cold the
carriers are -1.52 and -1.41 UT. At fast_hot B's carrier is -1.56 UT on the schematic and
-1.53 UT extracted, just below the live window's -1.50 UT, so the deck prints no figure
there. This is the corner where the channel's own carrier_b row is open, and it stays
open here too.

Short gates leave no room for contacts
--------------------------------------
The discharge stacks (1u/0.13u) and XH8 (0.5u/0.5u) put the stubs of one device
0.44 um to 0.51 um apart, too close for 0.3 um pads and Metal2. Such stubs narrow to
0.21 um, the least that encloses a via, and their Metal1 pads grow to 0.5 um in height
to keep the 0.09 um2 minimum area. The gates of a stack share one poly bar, contacted
over the middle gate of the run. A bar contacted at its centre once landed on a
contact column of XR2, which shorted VB to R0, so only gates shorter than 0.5 um are
joined and the contact always sits on a gate.

Each stack is drawn as kit PCells in a row sharing contact columns, so every device
keeps its own source and drain. Magic with netgen and the kit's LVS both extract the
eight stack devices of each integrator one by one, and the match is device by device.

Extracted Q above its bound at tt
---------------------------------
The first cut of the new core gave Q = 2.33 extracted at tt against 2.25 on the
schematic. Without the wiring capacitance the extraction gives 2.23, so the wiring
raises Q. The most sensitive net is B's mirror node DM (its 42 fF of wiring alone gave
+0.046), then the k-pair inputs and A's DM. We moved B's k pairs to the front of the
matched row and the discharge strips to the front of the integrator rows, placed the
matched row directly above the integrators, and put bias nets between the input and
mirror tracks and trunks. Q was then 2.29 at tt, within the 2.3 bound by only 0.01.
With four-unit discharge stacks and the new conveyor copy it is 2.28 at tt and 2.24 at
slow_cold.

Discharge mirrors spread under mismatch
---------------------------------------
The four-unit halo stacks of the discharge mirrors have about 0.5 um2 of gate each, and
their mismatch is far larger than that of the 1u/4u units they replaced. In a six-seed
mismatch run of the operating point at tt (seeds 1 to 6, kit mismatch libraries) the
ratio of mirror A ran 0.84 to 1.18 and that of B 1.00 to 1.39, and the B-to-A carrier
left its window in five of the six seeds. A triple-stacked 1u/4u mirror spread 0.91 to
1.17 on the same seeds, with one seed out of the window, but ran 11 % high on B at
fast_hot and put that carrier 0.02 UT outside its window. We kept the halo stacks in
this cut, so every corner has a live operating point, and the random error stays open.

Mismatch samples with B at the floor
------------------------------------
In the 30-sample trim run at tt on db8505d, samples 2 and 5 gave no figure. Integrator B
sat at the floor there (carrier_b -11.0 and -11.5 UT) and its k pair pulled RK down
(k_shift 5.4 and 5.7 UT). Node A's dc balance is I(IN side) = m_A x 5 units, where
I(IN side) is the conveyor's dc plus 6 units less the B-to-A gyrator and the damping, so
the B-to-A gyrator carries about 2.4 units - 5 units x (m_A - 1). That current vanishes
near m_A = 1.48, and above it no operating point keeps B in its range. Op runs of the same
extraction with the samples' own headers put m_A at 1.63 in sample 2 and 1.52 in sample 5.
Over seeds 1 to 30 the halo-stack ratios spread by 22 % (A) and 23 % (B) at one sigma, and
26 of the 30 samples had a carrier outside its window. Sample 27 (m_A = 0.90, carrier_b
-1.12 UT) was live, but the op of its search deck failed at one code, as in review case V5.

The bottoms of each mirror are now series stacks of four 1u/10u units, 40 um2 a side,
placed unit by unit in A B B A B A A B order between end dummies. A long NMOS carries the
mirror current at 1 to 2 UT of V_GS at ff and 70 C, so no stacked diode can give it 5 UT
of drain. The follower XT5F hangs the common gate DG below the input node DM instead, and
the input cascode XT5C, a diode, sets DL. DL and DO then sit above DG by the follower's
V_GS less the cascode's. XT5N loads the follower with about six times the mirror current,
so both terms follow that current, and the bottoms keep 5.15 to 15.9 UT at every corner and
at codes 0, 16 and 31. This adds a loop (DM, XT5F, DG, the input stack, DL, XT5C) with
the channel delay of the stack inside it. With 1u/20u units the loop had 20 degrees of
phase margin on the schematic at tt, so the units are 1u/10u.

The runs below are on commit 30d7b51 with the extracted core. Our own op runs use the op
bench's deck with the kit's mismatch libraries and ``.option seed=N``, as the trim bench's
sample headers do, so sample N there is seed N here.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``signoff sim signoff/wailog.toml op``, three corners
     - carrier_a -1.533 to -1.517 UT, carrier_b -1.404 to -1.360 UT. The least mirror
       margins are 6.2 UT (DL of B, fast_hot) and 10.0 UT (output cascode of A, slow_cold).
   * - Own op runs, codes 0, 16 and 31, three corners
     - All converge. Least margins 5.15 UT (DL of B, fast_hot, code 0) and 9.0 UT (output
       cascode of A, slow_cold, code 31).
   * - Own op runs at tt, seeds 1 to 30
     - Ratio spread 1.7 % (A) and 2.0 % (B) at one sigma. carrier_b falls 0.02 to 0.03 UT
       under its window in samples 7, 11 and 16, and in none with the mirrors' own mismatch
       switched off (mm_ok=0).
   * - ``signoff sim signoff/wailog.toml trim --corner tt --samples 30 -j 2 --out build/sim_trim_mm``
     - Nominal: 1.01 % error, Q 2.14. Samples: 29 give at most 1.16 % error, trim_below at
       least 27.7 % and trim_above at least 33.6 %. Sample 6 gives no figure, because the op
       of its search deck fails at code 31.
   * - trim at slow_cold and fast_hot
     - 0.41 % and 1.17 % error, Q 2.13 and 1.86.
   * - stability at the three corners
     - Mirror loops at least 70.8 degrees (A) and 74.1 degrees (B). The least of all loops
       is 59.6, 59.4 and 60.8 degrees at tt, slow_cold and fast_hot.
   * - thd at fast_hot, codes 0, 16 and 31
     - 0.98 %, 0.77 % and 0.79 %, against 1.02 %, 0.68 % and 0.66 % with the halo stacks.
   * - thd at slow_cold, codes 0, 16 and 31
     - 0.28 % and 0.42 % at codes 0 and 16. At code 31 the transient stops at 0.46 us with
       "timestep too small" at node iin. The same deck runs on the schematic (0.24 %).
   * - idd and startup at tt
     - 0.331 uA (0.288 uA before, the followers draw the rest). Start-up 4.1 ms, all seven
       cases judged.
   * - ``signoff run signoff/resonator.toml``
     - SIGNOFF PASS, core_q 1.93 to 2.14. ``make lvs-kit`` matches.

The op failure of sample 6 is the fragility of review case V5. Any of four small size
changes of the mirror (XT5N at 1u/3u or 1u/10u, the cascodes at 1u/1u, XT5F at 0.3u/5u)
makes that point converge, and a grid of 210 op points at tt (seeds 1 to 30, seven codes)
has it as its only failure. At slow_cold two of 300 op points (seeds 1 to 30, ten codes)
fail, and the trim bench's slow_cold samples 19 and 29 give no figure for that reason. The fast_hot THD
rises because Q there rises from 1.82 to 1.85 on the schematic. At ff and 70 C the halo
stacks had an incremental gain 0.4 % (A) and 1.3 % (B) under their ratio, which damped the
resonator a little, and the new mirror is closer to linear. The mirror's own phase lag at 1 kHz is
0.0025 rad (A) and 0.0048 rad (B) on the schematic at tt, against 0.0015 and 0.0042 for
the halo stacks.

Drift at ff from the level shifter's diode
------------------------------------------
The first full run on the extracted core gave a drift of 5.9 % at fast_hot. Three terms
added up from 27 C to 70 C at ff: the unsaturated XNS took a smaller share of I_T, so
every copy rose 2.6 % against I_T/8; XK2 in the k reference had only 3.6 UT of drain
voltage at 70 C, so k fell 1.1 %; and I_T itself rose 0.9 % against the bias current.
XNS is now four units in series (a quarter unit) with a longer XPS, which cuts the first
term to 0.8 %. A weaker XK3 gave XK2 more margin but cost THD, as the next note says.

A long shunt slowed the k reference
-----------------------------------
The first attempt at XK3 was 1u/24u. It gave XK2 the same margin, but its 24 um2 gate on
FK slowed the flipped follower that holds RK, which carries the signal currents of both
capacitor-side k pairs. THD at tt rose from 0.11 % to 0.79 % on the schematic and to
1.15 % extracted, over the 1 % limit. A 0.5u/12u shunt with the same current density and a
quarter of the gate area brought THD at tt back to 0.11 %, but it could not carry the
capacitor-side currents at code 31, where the crossing run gave 82 % THD. XK3 is now
1u/10u: THD at code 31 is 0.16 % on the schematic, and XK2 keeps 4.0 UT at fast_hot, short
of the 5 UT of the saturation row. That miss stays open.

k reference at fast_hot, further attempts
-----------------------------------------
XK2 needs FK at least 5 UT under RK, which puts the V_SG of the shunt XK3 at 11 UT or more
(0.32 V at 70 C) with RK's whole load. With cascoded sinks, FK must also stay 5 UT above
the sinks' cascodes, near NRL, which leaves no room at slow_cold. An lv shunt sized for one
end misses the other, as the two notes above show. Three more attempts were run this cut,
each on the extracted core with the op, thd and resonator sign-off benches:

- A thick-oxide XK3 (sg13_hv_pmos 1u/4u) with uncascoded sinks, seven at VK and one at FK,
  so that their drain-voltage effect still gives UT ln 8. XK2 kept 12 UT or more at every
  one of ten corners and crossings on codes 0, 16 and 31, and the op converged at all 30.
  At code 31 and tt, though, the THD transient drove integrator A to the floor within
  0.3 ms. FK reached VSS, the shunt could not carry A's k-pair currents and RK fell from
  1.05 V to 0.89 V, which stopped the gyrator. Wider shunts (2u/1u, 4u/1u) lost the op at
  code 0 at tt and at ff 0 C.
- R0 moved up by UT ln 4 (XR2 12u at 1/12 of XR1's density). XK2 kept 5.33 UT at
  fast_hot, but the follower shunts XT9 were left 4 UT under VDD. THD at code 31 and tt
  rose from 0.43 % to 7.2 %, and the slow_cold transient at code 31 stopped.
- A PMOS follower XKF between FK and the gate of an unchanged XK3, biased by one unit from
  VB, which puts FK one more V_SG down. The sinks took their cascode gate from FK, with a
  diode-connected cascode on the XK2 side, so that both bottom units sat at the same drain
  voltage. On the schematic XK2 kept 6.8 UT or more and k moved by less than 2 % over all
  30 corners, crossings and codes. With the halo-stack discharge mirrors, the extracted core
  bench at slow_cold then found no operating point, or one with both capacitors at the
  floor and RK pulled down to 0.47 V, for each of three follower and shunt sizes, and a
  nodeset or a transient op started from the live capacitor voltages did not help.

The thick-oxide shunt and the higher R0 were taken back. The follower stays: with the
new discharge mirrors of review case V3 the extracted core bench converges at all three
corners (core_q 1.93 to 2.15), the channel's op converges at all 30 corners, crossings and
codes on the schematic, and XK2 keeps 6.6 UT at fast_hot on the extracted core. Which device choices let the operating point converge is still not
understood (review case V5).

High clamp latches at fast_hot
------------------------------
At ff and 70 C the starts from 3VDD/4 and from VDD do not settle. A transient from VDD
shows why: integrator B falls to the floor (0.06 V) while the high clamp of A stays half
on, with HD at 0.71 V, HL at 0.48 V and OUTA about 1 UT below its operating point. With HL
at mid-rail and HR pulled low by XH9, XH8 conducts backwards from HD into HR and holds the
comparator tripped. Removing XH9 let XH8 restore the pull-up, but then A parked at the
floor at tt. The clamp stays as it is in this cut, the start-up row stays open at
fast_hot, and review case V2 describes the fix that is still to be built.

Mismatch sample 15 lost at code 0
---------------------------------
In the full run on af45372 the trim bench gave no figure for mismatch sample 15 at tt. Its
op at code 0 failed through Newton, gmin and source stepping, and ngspice's 10 us
transient op stopped with "timestep too small" at node iin with every node NaN. The point
exists: a dc sweep of the TRIM4 driver from code 16 to code 0 reaches it, and the op
from scratch converges with TRIM4 at 0.3 V instead of 0 V, which leaves the DAC's
currents unchanged. A 30 ms transient op with backward Euler stopped in the same way.
The trim bench therefore runs one op at code 16 first and starts every deck of the
session from its node voltages as nodesets. All codes then converge, and the same start
for every code keeps the sweep of a code the same in any session. With it, sample 15
gives 0.98 % after trim, 33.7 % below and 38.3 % above, and the 30 samples at tt give
at most 1.28 %, at least 27.0 % and at least 29.8 % (``signoff sim signoff/wailog.toml
trim --corner tt --samples 30`` on the extracted core of 944f70a).

Saturation margins at codes 0 and 31
------------------------------------
The op bench checks the saturation margins at code 16 only. Our op runs at codes 0 and 31
on the extracted core (op deck with ``print margins``, at tt, slow_cold, fast_hot and at ff,
1.08 V and 70 C) found devices short of 5 UT at the ends of the trim range:

- XNK1C, the cascode of the k sinks at VK, had 4.3 UT at ff, 1.08 V, 70 C and code 0. It
  carried eight units at eight times the unit width, so its source sat close to FK. At
  3u/2u, with XNK2C at 0.375u/2u for the same density, it keeps 5.9 UT there on the
  schematic, and the bottoms keep 6.8 UT or more at slow_cold code 31.
- XNR2C, the cascode of the R0 reference copy, had 4.6 UT at slow_cold code 31. Its drain
  FR hangs one V_SG of the shunt XR3 under VDD, and the 1u/8u shunt ran near strong
  inversion at ss and 0 C. At 2u/8u it keeps 6.0 UT there on the schematic, and XR2
  keeps 5.6 UT at ff and code 0. The least loop phase margin is then 59.7 degrees at slow_cold and 58.4 degrees
  at fast_hot (``signoff sim signoff/wailog.toml stability`` on 8c46018).
- The flipped followers of the integrators miss at both ends: XT8 (FL) has 4.0 UT and XT7
  of B 5.0 UT at ff, 1.08 V, 70 C and code 0, and XT8C has 4.8 UT at slow_cold code 31.
  The note on the follower margins below gives the fix.

``make crossings`` now also runs the op at ff, 1.08 V, 70 C at codes 0 and 31.

Operating point with the release-sink clamp
-------------------------------------------
The high clamp with a release sink (trip at 5 to 9 units, release at 4/3 of a unit)
settles every start-up case at fast_hot (4.18 ms, startup bench at fast_hot on the
extracted core of 9563eab), but the core bench finds no operating point at tt and
slow_cold there (signoff/resonator.toml on 9563eab). Newton, both gmin steppings and source stepping fail,
and the transient op that follows leaves both carriers 7 to 12 UT low. The channel op
bench still converges by gmin stepping at every corner and code.

We looked for the cause on the schematic core bench (the core deck of a signoff run
folder with ip/resonator.spice and a changed integrator, run by hand with ngspice 45)
and on a bench of the clamp alone with ideal biases, which sweeps OUT up and down. Both
are scratch decks outside the project. The results at code 16:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - High clamp
     - tt
     - slow_cold
     - fast_hot
   * - none
     - converges
     - converges
     - converges
   * - as on 9563eab
     - fails
     - fails
     - converges
   * - G* unit into a one-unit sink only (HS swings from VSS to OUT)
     - not run
     - fails
     - not run
   * - the same with a 1u/20u NMOS diode on HS
     - converges
     - converges
     - converges
   * - 9563eab with HS held under 0.5 V by a PMOS to VSS, XH7P removed
     - fails
     - converges
     - fails
   * - the same with the discharge switch XH5 also removed
     - fails
     - not run
     - fails
   * - 9563eab with a 1u/20u NMOS diode on HS, XH7P removed, a half-unit release sink
       and a 1u/20u HD input
     - converges
     - converges
     - converges
   * - the same with a weaker diode (two 1u/20u in series)
     - fails
     - fails
     - converges

Two causes stand out:

- HS must not be a bare current-comparator node that swings from VSS to OUT. Even with
  no latch and no discharge, a G* unit into one sink loses slow_cold, and a diode on HS
  brings it back. We think the Newton steps on that node are what fail, because the
  path itself is smooth.
- The latch must not flip on the way. A dc sweep of VDD with I_T held, which is what
  source stepping does in the core bench, shows clamp B of the PMOS-held variant
  tripping at 0.36 V of supply and letting go only at 0.66 V, because B sits about
  2 UT above its operating point there. The sweep crosses both folds in 5 mV steps,
  falling back on gmin stepping for one point, while source stepping stops at them.
  Removing the discharge switch does not help, so the latch alone is enough.

A strong diode on HS fixes both on the schematic, but it takes the excess current at the
levels that the HD stage needs, and the release moves to 1.6 units at slow_cold, 1.8 at
tt and 2.4 at fast_hot, above the +0.45 UT that B allows. A weaker diode restores the
release (1.05 to 1.77 units) and loses tt and slow_cold again. The floor of that trade is
set by the NMOS devices near zero gate voltage at ff and 70 C: the 1u/20u input of the
HD stage conducts 0.6 of a unit at the operating point there, so the HD pull-up cannot be
made smaller, and a 0.15u/20u switch on HD draws 0.7 nA through its gate at 0.64 V.

The clamp stays as on 9563eab. The channel's op converges with it at every corner and at
codes 0, 16 and 31, also at ff, 1.08 V and 70 C (op bench deck on the extracted core of
06d74ab, run by hand at codes 0 and 31), so only the core bench needed
another way to its operating point. It now takes the state that the core settles to from
power-up: ngspice's transient op, run for 30 ms from zero in backward Euler with the
homotopies skipped. That deck runs no transient of its own, so backward Euler costs it no
accuracy. The core bench then gives core_q of 2.14, 2.12 and 1.93 at tt, slow_cold and
fast_hot with the carriers inside their windows (``signoff run signoff/resonator.toml`` on
ef0c9b2).

Start-up cases that begin from the transient op
-----------------------------------------------
Each start-up case begins with an op that holds both capacitors at their start voltage,
or that has no bias current yet. In the full run on daa1161 Newton failed there for the
start from 3VDD/4 at fast_hot and for the late-bias case at tt and slow_cold, and
ngspice took its 10 us transient op, so those transients begin from a state that is
not a dc solution. We accept that for this bench, because a start from power-up begins
from such a state anyway, and every case is judged by its settling to the live operating
point found by the bench's first op. All seven cases settle at every corner.

Follower margins at codes 0 and 31
----------------------------------
Op runs of the extracted core (main aa4b4b7) at codes 0 and 31 found the flipped follower
short of 5 UT in three places. At ff, 1.08 V and 70 C on code 0, T7 of B had 4.98 UT
(OUT - F) and the sink XT8 of A had 3.97 UT (FL). At slow_cold on code 31, the cascode
XT8C of A had 4.76 UT (F - FL).

F sits one V_SG of XT9 under VDD, and XT9 carries the integrator's whole output current,
from 29 nA (B, ff and 70 C, code 0) to 96 nA (A, ss and 0 C, code 31). Over those two points
its V_SG runs from 10 UT to 22 UT. FL sits one cascode V_GS under IT and so follows NRL,
which runs from 5 UT to 21 UT. At ss and 0 C both levels close in on the gap between them.

A weak-inversion XT9 does not help. In single-device runs at those two currents, the ratio
of V_SG/UT between ss 0 C and ff 70 C is 2.13 for 1u/16u and 2.16 for 1u/8u, and it grows
as the device gets wider (2.56 for 4u/2u, 3.05 for 20u/2u), because the threshold carries
most of the spread. With FL at NRL the window needs a ratio under about 1.9, so no lv PMOS
shunt can close it alone. On the schematic a cascode at the unit density (8u/20u, as XT8)
put FL within 0.5 UT of NRL and left F - FL at 2.7 UT at slow_cold on code 31.

The cascode now uses the narrow-width behaviour of the lv NMOS. A 0.15 um finger has a
threshold that rises more at ss and cold than that of a wide unit, so four 0.15u/1u fingers
put FL 0.65 UT above NRL at ff, 1.08 V and 70 C and 4.2 UT below it at ss and 0 C. The old
3u/20u cascode gave -1.1 UT and -2.1 UT. XT9 went from 1u/8u to 1u/8.5u, which lifts T7 by
0.15 UT at ff. We rely on the kit's corner models for the narrow-width spread and have
nothing else to check it against.

Two side issues came up:

- XT9 sizes close to 1u/8.5u decide whether ngspice finds the operating point (review case
  V5). On the extraction 1u/9u lost it at ff and 27 C on code 16, 1.1u/10u and 2u/18u at
  ff and 0 C on code 31, and 0.9u/8u landed at slow_cold on code 31 on a state with both
  carriers near -9.5 UT. In the one case we tried (1u/10u at ff and 0 C on code 31, on the
  schematic) a nodeset from the 1u/9u solution converges, so the point exists. 1u/8.5u and
  0.8u/7u converge at all 30 points listed below.
- A single 4-finger cascode failed LVS. The row drawing routes an inner contact column only
  when its net has more than two device terminals, and FL has two, so the middle source
  column was left open. The cascode is therefore two 2-finger devices, XT8C_0 and XT8C_1.

The own op runs below use the op bench's deck with ``print margins``, on the extracted core
of branch follower, at tt, slow_cold, fast_hot, ff 1.08 V 70 C, ss 70 C, ss 27 C, ff 0 C,
ff 27 C, tt 0 C and tt 70 C, each at codes 0, 16 and 31. The least margin is over those 30
points unless a point is named.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Margin
     - aa4b4b7
     - follower
   * - 6, follower A (OUT - F)
     - 5.72 (ff 1.08 V, code 0)
     - 5.88 (ff 1.08 V, code 0)
   * - 7, follower B (OUT - F)
     - 4.98 (ff 1.08 V, code 0)
     - 5.14 (ff 1.08 V, code 0)
   * - 8, follower sink A, cascode (F - FL)
     - 4.76 (slow_cold, code 31)
     - 6.77 (slow_cold, code 31)
   * - 9, follower sink A (FL)
     - 3.97 (ff 1.08 V, code 0)
     - 5.71 (ff 1.08 V, code 0)
   * - B's sink, F - FL and FL (not in the op bench)
     - 5.64 and 3.98
     - 7.69 and 5.72

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run on the extracted core
     - aa4b4b7
     - follower
   * - ``signoff sim signoff/wailog.toml thd``, tt and fast_hot
     - 0.314 % and 0.276 %
     - 0.319 % and 0.273 %
   * - ``make crossings``, thd at tt, codes 0 and 31
     - 0.192 % and 0.429 %
     - 0.194 % and 0.427 %
   * - ``signoff sim signoff/wailog.toml stability``, least phase margin at tt, slow_cold
       and fast_hot
     - 59.87, 59.66 and 58.44 degrees
     - 59.66, 59.09 and 58.44 degrees
   * - ``signoff sim signoff/wailog.toml idd --corner tt``
     -
     - 0.334 uA
   * - ``signoff run signoff/resonator.toml``
     -
     - SIGNOFF PASS, core_q 1.93 to 2.14. ``make lvs-kit`` matches.

The least phase margin at tt and slow_cold is that of B's follower loop at the trough, which
lost 0.2 and 0.6 degrees to the longer XT9. At fast_hot it is the RK loop, which did not
move. The R0 reference copy's cascode (FR - NRL, op bench margin 18) had 4.58 UT at
slow_cold on code 31 in these runs, and the wider XR3 of the note above brings it to 6.0 UT.

Model parameters read against the wrong I_T
-------------------------------------------
The model bench's first core deck drove IT with the bias generator's PTAT source and its
1 GOhm, as the core bench does, and referred every unit ratio to the source's current
alone. The 1 GOhm adds 0.67 nA at tt, so the ratios came out 4.7 % high and the model's
centre frequency 5.6 % above the channel's (1112 Hz against 1053 Hz at tt, from
``signoff sim signoff/wailog.toml model --corner tt`` on the working tree of 2026-12-21).
A core deck driven by the trim DAC resonated at 1052.5 Hz and one driven by the ideal
source at 1103.4 Hz for the same ammeter reading, which showed the cause. The deck now
counts the resistor's current in I_T, and model_fc fell to 0.64 % at tt and 0.74 % at
slow_cold.

Leak of integrator B at fast_hot
--------------------------------
At fast_hot the model missed model_fc with 2.18 % (1238.8 Hz against 1212.4 Hz). The
bench read I_G from node B's transfer at 20 Hz, where vB* should follow i/I_G. Node A's
transfer there did not fall with frequency but stayed at 3.6 % of node B's, which is a
leak on B's capacitor: leakage into a capacitor node acts as a pseudo-conductance of k
times the leakage current. That leak makes the 20 Hz reading 1.8 % high and is absent from
the first model. The bench now takes I_G and the leak from the complex transfer of a band
under f0, and I_Q by least squares from the octaves around it, and the model has the leak
on node B as the parameter r_lb.

Start-up bench at the sign-off's time-out
-----------------------------------------
The start-up deck ran its seven cases one after the other, 22 ms each at a 1 us step.
It took about 1000 s a corner at the last stop, 1275 to 1361 s in the full run on
0c3913c, and 1766 s at tt and 1780 s at fast_hot in .ci/run on 9ff913c, where slow_cold
passed the sign-off's 30 minutes a run and gave no figure. A save list of the three
judged signals cut a 2 ms trial of one case by 5 % only. The cases now run side by side
as seven ngspice runs of one thread each from the command bench analysis/startup.py,
each printing its own settling time, and the bench prints the worst. At slow_cold it gives
the same 5.80 ms as the single deck, in 6 min 46 s (``signoff sim signoff/wailog.toml
startup --corner slow_cold`` on the working tree of 9ff913c).

Supply ripple through the capacitors' return
--------------------------------------------
With the integrator capacitors on VSS, R0, RK and VG follow VDD and the capacitor
voltages do not, so a supply step moves every pseudo-voltage by v/UT. The psr bench
measured 959 pA per mV at tt (schematic, on 4ddfce7 with the bench added), 30 times the
row. With the capacitors returned to VDD it fell to 6.9, 6.7 and 7.4 pA per mV at tt,
slow_cold and fast_hot (schematic, on 27320d6), and the dr and thd benches did not move.
The capacitors now return to R0, the pseudo-ground that VG and RK follow, which also takes
the noise of the R0 reference out of every carrier (below). On the extraction the psr
bench gives 12.6, 11.8 and 11.7 pA per mV at tt, slow_cold and fast_hot (the run on
f2ada6a).

Dynamic range levers
--------------------
Each lever was measured with the dr bench at one corner and make noise-budget, on the
schematic core at tt unless named. The starting point, with the noise groups matched to
every device and the bias generator's shot noise in the fixture (4ddfce7 with those
changes), was 37.49 / 37.23 / 37.64 dB on the schematic and 37.69 / 37.41 / 37.94 dB on
the extraction at tt / slow_cold / fast_hot. The capacitor side held 33 %, the k pairs'
diodes 13 %, the R0 and k references 13 %, the bias block and DAC 11 %.

- Conveyor onto INNA without the five balancing copies: 37.49 to 38.11 dB, but THD rose
  from 0.14 % to 0.73 % (schematic, tt) and to 0.66 % on the extraction. The signal then
  passes A's discharge mirror on 2.4 units instead of 5, at twice the modulation.
  Taken back.
- The bias block's copy of IBIAS at full current with the PREF diode as sixty-four DAC
  units: +0.29 dB in that configuration. PREF units 4u wide instead gave I_T 20 % high
  (the width effect in the failure note above). With node A as drawn the full copy lost
  the operating point at slow_cold, and a copy at half of IBIAS with thirty-two units,
  +0.2 dB, passed the dr bench at every corner but failed in the full run on 24e58d4:
  the operating point of the trim bench at slow_cold and in 10 of its 30 mismatch
  samples, and the transients of main and thd at slow_cold ("timestep too small" at
  IIN). With the original bias block and the same core, main, thd and trim pass at
  slow_cold for the capacitors on R0, VDD or VSS alike. Taken back.
- B-to-A gyrator and damping drains straight onto IN, no fold, with four (three) sink
  units on IN and three (two) on INNA: 38.30 (38.74) dB and THD 0.24 (0.44) % at tt, but
  at fast_hot the G* drains sit only 3.97 UT under their sources, because the V_SG of
  XA.XT1 is about 0.11 V there, and THD reached 1.61 %. Taken back.
- Capacitors on R0 rather than VDD: the references' share fell from 17.6 % to 0.1 %, and
  dr rose 0.9 dB (38.74 to 39.66 dB in the variant above, 38.39 to 39.26 dB with the
  conveyor on INNA, 37.49 to 38.15 dB with node A as drawn). psr stays at 5.6 pA per mV.
  Kept.
- A larger m, the conveyor's ratio 5 to 4 (a quarter unit beside M3, or one M2 unit
  less) with 5.5 balancing units: 40.20 dB at fast_hot on the extraction, but at tt and
  slow_cold neither the operating point nor the 24 ms power-up of the idd bench
  completes (timestep too small at IIN after 1.7 ms). Taken back.
- VG filtered, XT8 on a filtered gate line, and no discharge mirror were not tried. A
  filter with its corner at 100 Hz slews at UT over its time constant, so a 0.5 V
  start takes about 31 ms against the 20 ms start-up row, and XPG with its I_G copies now
  holds about 4 % of the noise.

With the kept change dr is 38.36 / 38.13 / 38.56 dB on the extraction (make
noise-budget on b5e7dc8), 0.72 dB up at the worst corner and 1.87 dB short of the row.
The core's own devices (capacitor side and k-pair diodes) now carry 54 % of the noise.
The row stays open with its best figure.

What 46 dB would need
---------------------
From that budget the core's own shot noise alone allows about 41 dB at this m and 12 pF.
At fixed f0 the capacitance and every current scale together, and dr grows with the
square root of the scale, so 46 dB needs the other 46 % removed and the scale raised
about 3.3 times: 40 pF a capacitor (about 26,000 um2 of MIM each, against 8,000 now) and
roughly 1.1 uA of supply current, twice the specification's 0.5 uA. A larger m is the
other way, about 0.8 dB for each 10 %, bounded by THD and by the class-A limit of the
k pairs.

Carrier B under mismatch
------------------------
carrier_b leaves its window in some mismatch samples at tt, because node A's dc balance
multiplies the discharge mirrors' error into B's gyrator carrier. Three attempts:

- The halo stacks became series stacks of four 1u/10u units (review case V3). The mirror
  ratio spreads 1.7 % and 2.0 %, and 3 of 30 samples still fall up to 0.03 UT under the
  window.
- The conveyor onto INNA without the balancing copies halves that sensitivity, but THD
  rose to 0.73 % at tt (dynamic range levers above), so it was taken back.
- A quarter unit more on the fold's bottoms moved the nominal carrier from -1.372 to
  -1.279 UT at tt (schematic). Of the first eight samples of ``signoff sim
  signoff/wailog.toml dr --schematic --corner tt --samples 30 --seed 1`` on that netlist,
  one sat at -1.088 UT, over the window's top, so the spread of about 0.2 UT each side
  exceeds the window and centring cannot close it. Taken back. The run was stopped after
  eight samples to free the machine for the full run.

The item stays open until the mirrors' error reaches B's carrier with less gain.

Start-up cases that did not start where they said
-------------------------------------------------
With five more cases, the start-up deck's .ic proved unreliable. Where the held operating
point does not converge, ngspice falls back to a transient operating point that ignores
.ic: case 10 at slow_cold started with A at 0.22 V instead of 1.08 V, and cases 7, 11 and
12 began with the capacitors at a few millivolts at every corner, yet every case printed
a settling time. Two current sources now hold the capacitor nodes through 100 Ohm and let
go at the case's origin, and a case whose capacitor is more than 1 mV from its start at
release, or whose IOUT still moves over the last 0.5 ms of the hold, is not judged. In
the first CI run on b5e7dc8 the release took 1 us, and case 4 at tt stopped at the
release with "timestep too small" at IIN. With a 20 us release, the CI run on 9aefb4c
passed that case and stopped case 2 at slow_cold in the same way, which then settled in
3.29 ms with a 100 us release, run alone. Which case stops moves with any change to the
run, so a case that stops now runs once more at half the maximum step, and a second stop
is not judged.

Power-up through the high clamps
--------------------------------
With the capacitors on R0 they rise with the supply, so the idd bench's power-up starts
with both integrators near VDD and passes through the high clamps. With second-order Gear
it stopped at 1.93 ms with "timestep too small" in the full run on 24e58d4, as the
start-up deck did before it took backward Euler. The idd deck now integrates by backward
Euler too, and gives 0.334 uA on that netlist.

Planted faults drawn side by side
---------------------------------
In the first CI run on b5e7dc8 the fault k_reference_unit was not judged: its layout
build stopped in the kit's PCell library with "No such file or directory:
/tmp/bondpad_code_pre.py". The library writes each preprocessed module to the temporary
folder under a fixed name and deletes it after loading, and the sign-off builds the two
circuit faults at once, so one build deleted the other's file. Every KLayout run of the
Makefile now has a temporary folder inside its own checkout.
