Wailog channel datasheet
========================

Wailog is one channel of a cochlear filter bank for a hearing-aid SoC front end on IHP
SG13G2. It is a class-A log-domain resonator with a band-pass of Q = 2 at its current
output. A 5-bit production trim sets its centre to 1.000 kHz within 3 % at every corner,
and it draws about 0.33 uA from 1.2 V. Its integrator capacitors return to R0, the
pseudo-ground that every pseudo-voltage follows, so supply ripple reaches the output at
under 13 pA per mV. Channels are meant to be cascaded, each one's IOUT
driving the next one's IIN.

The circuit follows the pseudo-voltage formalism of "Analogue VLSI Emulation of the
Cochlea" (Fragniere, 1998), sections 5.2 to 5.4. Every element is linear in the
pseudo-voltage domain, so the channel stays linear until a carrier runs out. The centre
frequency is w0 = I_G/(k C UT), with I_G a PTAT copy of the trimmed current, k = 8 a
current ratio and C = 12 pF, so it holds over temperature. Q is the count of gyrator units
over damping units.

Block diagram
-------------

::

             IBIAS 20 nA PTAT        TRIM[4:0]
                   |                     |
              +----v----+  PREF   +------v-----+  I_T(code)   +---------------------------+
              |  bias   |-------->|  trim_dac  |------------->| resonator (drawn core)    |
              +---------+         +------------+              |  integrator A + damping   |
                                                              |  integrator B             |
     IIN  +-----------+  i_in/5                               |  gyrator A <-> B          |
    ----->| conveyor  |-------------------------------------->|  start-up clamps          |
          +-----------+                                       +-------------+-------------+
                                                                      OUTA  |  VG, NB, IT
                                                              +-------------v-------------+  IOUT
                                                              | out_mirror: G_o*, carrier |------> next
                                                              | removal                   |        channel
                                                              +---------------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.08 V to 1.32 V
   * - VSS
     - ground
     -
   * - IIN
     - current input
     - Signal current from the microphone preamplifier or from the previous channel's
       IOUT. The conveyor holds the pin at V_X.
   * - IBIAS
     - current input
     - 20 nA PTAT from the chip's bias generator, sunk by two stacked NMOS diodes.
   * - TRIM4 to TRIM0
     - static CMOS inputs
     - Trim code, TRIM4 the most significant bit. The bits are gates only.
   * - IOUT
     - current output
     - Band-pass signal current into the next channel's IIN, with the carrier removed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.08 V to 1.32 V
     -
   * - Temperature
     - 0 C to 70 C
     -
   * - IBIAS
     - 20 nA x T/300.15 K
     - Source compliance VDD - V(IBIAS) at least 0.46 V (slow_cold)
   * - Source at IIN
     - 1 GOhm || 2 pF
     - The preamplifier, returned to 0.5 V
   * - Load at IOUT
     - the next channel's IIN
     - A conveyor held at its own V_X
   * - TRIM drive
     - CMOS levels, static
     - Benches drive them through 10 kOhm with 1 us edges

Electrical characteristics
--------------------------

Every figure in this section comes from ``signoff run signoff/wailog.toml`` in
``.ci/run`` on a clean clone of commit f2ada6a (2026-12-21), except the start-up figure at
slow_cold, which that run left without a value (the README's results) and which comes from
the start-up bench on 394810c. The channel's rows simulate the transistors, with the resonator core
from the C-only extraction of its layout and the other blocks from their schematics with
estimated wire loads. Typical is tt (1.2 V, 27 C), and the least and greatest are over tt,
slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). The mismatch lines are 30
samples at tt with seeds 1 to 30. Model lines come from the Verilog-A model.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 14 14

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Unit
     - Limit
     - Source
   * - Centre frequency, untrimmed (code 16)
     - 945.1
     - 1053.3
     - 1212.5
     - Hz
     - reported
     - transistors
   * - Centre frequency, untrimmed, mismatch
     - 966.7
     -
     - 1133.9
     - Hz
     - reported
     - transistors
   * - Centre frequency error after trim
     - 0.16
     - 0.63
     - 0.86
     - %
     - at most 3
     - transistors
   * - Centre frequency error after trim, mismatch
     - 0.00
     -
     - 1.12
     - %
     - at most 3
     - transistors
   * - Trim range under 1 kHz (code 0)
     - 21.0
     - 32.7
     - 39.7
     - %
     - at least 8
     - transistors
   * - Trim range under 1 kHz, mismatch
     - 27.4
     -
     - 38.2
     - %
     - at least 8
     - transistors
   * - Trim range over 1 kHz (code 31)
     - 26.4
     - 40.8
     - 60.8
     - %
     - at least 8
     - transistors
   * - Trim range over 1 kHz, mismatch
     - 29.3
     -
     - 51.5
     - %
     - at least 8
     - transistors
   * - Q at the trimmed code
     - 1.85
     - 2.14
     - 2.14
     - 
     - 1.7 to 2.3
     - transistors
   * - Selectivity, 1 kHz over 4 kHz (code 16)
     - 13.5
     - 17.4
     - 18.5
     - dB
     - at least 10
     - transistors
   * - THD at f_c, input peak a quarter of the conveyor's bias
     - 0.29
     - 0.33
     - 0.35
     - %
     - at most 1
     - transistors
   * - Dynamic range, 100 Hz to 10 kHz
     - 38.1
     - 38.4
     - 38.6
     - dB
     - at least 40
     - transistors, open
   * - IOUT per mV of supply ripple, 100 Hz to 10 kHz
     - 11.7
     - 12.6
     - 12.6
     - pA/mV
     - at most 30 (own row)
     - transistors
   * - Supply current, bias included
     -
     - 0.328
     -
     - uA
     - at most 0.5
     - transistors
   * - Drift of f_c from 0 C to 70 C after a 27 C trim
     - 0.22
     - 0.22
     - 1.67
     - %
     - at most 5
     - transistors
   * - Least phase margin of the feedback loops
     - 47.6
     - 48.1
     - 48.9
     - deg
     - at least 45
     - transistors
   * - Start-up, worst of twelve cases
     - 5.38
     - 6.81
     - 8.28
     - ms
     - at most 20
     - transistors
   * - V_X, level of IIN
     - 0.452
     - 0.552
     - 0.637
     - V
     - 0.35 to 0.75
     - transistors
   * - IOUT dc at code 16
     - 0.002
     - 0.067
     - 0.389
     - nA
     - at most 2.06
     - transistors
   * - dc through the preamplifier's source
     - 48
     - 52
     - 137
     - pA
     - at most 412
     - transistors
   * - Least V_DS of the saturated devices
     - 5.80
     - 7.13
     - 7.13
     - UT
     - at least 5
     - transistors
   * - Trim DAC span I_T(31)/I_T(0)
     - 2.107
     - 2.108
     - 2.108
     - 
     - 2.065 to 2.149
     - transistors
   * - Model centre frequency against the transistors (code 16)
     - 0.56
     - 0.56
     - 1.33
     - %
     - at most 2
     - model
   * - V(IBIAS) at the bias current
     - 0.403
     - 0.518
     - 0.619
     - V
     -
     - bias block

The stretch goals are printed by the same run: the
drift is within the 2 % stretch at every corner, and the dynamic range misses the 46 dB
stretch. V(IBIAS) is the model bench's reading of the bias block, and it leaves the bias
generator 0.46 V of compliance at slow_cold.

Model
-----

The Verilog-A model (model/wailog_channel.va, compiled by ``make model``) holds the
channel's equations with its two pseudo-transcapacitor states, the trim law
I_T(code) = I_u (n_offset + code), the conveyor with its input pole and class-A limit, the
folds and sinks as currents that cannot go negative, a leak on integrator B, the output
mirror and the supply current. Every carrier has a shot-noise source. The model has no
flicker noise, no noise of the bias reference, and no supply dependence, so it cannot
replace the transistors in start-up or supply-rejection work.

The model bench takes every parameter from block simulations at the run's corner:

- I_u, the offset and the span from the bias block and the trim DAC over all 32 codes.
- k, the carriers, the unit ratio, I_G, I_Q and B's leak from the drawn core driven by
  an I_T of code 16 and its own conveyor. I_G and the leak come from the complex transfer
  of a test current at node A's input well under f0, I_Q from node A's peak.
- C from the extracted capacitor nets (MIM units and wiring) at the corner's capacitor
  models.
- N, V_X, the input resistance and the input pole from the conveyor alone.
- I_o and the carrier removal from the output mirror alone at the core's levels.

The parameters of the full run, from the model bench's folders of ``signoff run`` on
f2ada6a:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - I_u, one trim unit (nA)
     - 0.3201
     - 0.2896
     - 0.3712
   * - Offset units n_offset
     - 28.00
     - 28.01
     - 28.01
   * - I_T at code 16 (nA)
     - 14.09
     - 12.74
     - 16.34
   * - k
     - 8.234
     - 8.283
     - 8.222
   * - C of integrators A and B (pF)
     - 12.22
     - 13.42
     - 11.02
   * - I_G / I_T
     - 1.229
     - 1.228
     - 1.256
   * - I_Q / I_T
     - 0.576
     - 0.580
     - 0.615
   * - Leak of B / I_T
     - 0.0035
     - 0.0019
     - 0.0433
   * - Carriers of A and B (UT)
     - -1.518, -1.370
     - -1.517, -1.360
     - -1.528, -1.400
   * - Conveyor N
     - 5.086
     - 5.076
     - 5.121
   * - Conveyor input pole (kHz)
     - 21.9
     - 28.0
     - 22.2
   * - Conveyor input resistance (kOhm)
     - 41.8
     - 37.0
     - 51.5
   * - I_o / I_T and carrier removal / I_T
     - 2.522, 0.548
     - 2.508, 0.550
     - 2.597, 0.540
   * - Core tau over k C UT
     - 1.011
     - 1.010
     - 1.018
   * - Model f_c at code 16 (Hz)
     - 1059.3
     - 952.3
     - 1228.6
   * - Transistor f_c at code 16 (Hz)
     - 1053.3
     - 945.1
     - 1212.5
   * - Model Q and transistor Q at code 16
     - 2.124, 2.145
     - 2.110, 2.126
     - 1.925, 1.927
   * - Model dynamic range, shot noise only (dB)
     - 41.6
     - 41.4
     - 41.8

The model's dynamic range is about 3 dB above the transistors' 38.1 to 38.6 dB, because the
model holds no flicker noise and no noise of RK, VG and the bias. The long records
that run on the model (THD against level, every code, drift and 200 trimmed parts) are in
the model records note, made by ``make records``. The model's THD under the class-A limit
is integration error and falls with the time step (0.26 %, 0.052 % and 0.013 % at the
test level with 400, 2000 and 8000 points a period, in scratch runs of the records' THD
transient on 77ea76a with the parameters of the run on f2ada6a). Near 0.4 of the
conveyor's bias the THD rises steeply: at that level B's gyrator current swings by its
whole carrier.

The model leaves out the device capacitance on the capacitor nets, which the least-squares
tau of the core shows as 1 % to 1.7 % more than k C UT. That is most of the model's
positive error in centre frequency.

Trim procedure
--------------

The tester's procedure is the Python package trim/. It reads swept responses of IOUT over
IIN and needs no knowledge of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Call
     - Function
   * - ``read_sweep(path)``
     - Reads a two-column file of frequency and magnitude and refuses a line that is not
       two numbers, or an empty file.
   * - ``measure_resonance(frequency, magnitude)``
     - Returns a Resonance: the centre from a parabola through the three points at the
       peak in log frequency, the peak, and the -3 dB edges, with ``q`` and
       ``bandwidth_hz``.
   * - ``search_code(measure, target_hz=1000.0)``
     - Binary search over codes 0 to 31 with ``measure(code)`` returning a Resonance,
       then the neighbours of the last code are measured too, because the DAC may step
       backwards at a carry. Returns a TrimResult with the code, every resonance measured
       and ``error_pct``, the residual error of the chosen code.

A sweep is refused with a SweepError when it has fewer than 16 points, a NaN or infinite
value, a frequency that is not strictly rising, a magnitude at or below zero, its peak at
either end, no curvature at the peak, or no -3 dB point on either side. The procedure is
tested on noiseless sweeps only. Under tester noise the three-point parabola is not good
enough: case D6 of the review of the corners and the drawn core (design review of the
plan) found 4.8 % of centre error at 0.1 dB rms of noise on 41-point sweeps, so a
production tester needs a fitted centre, which the procedure does not have yet.

Start-up
--------

Each integrator has a low clamp, which charges its capacitor from R0 once OUT falls about
a threshold below it, and a high clamp, which trips about 2 UT above the operating point
and discharges the capacitor with one unit until OUT is back just above the operating
point of A. The start-up bench runs twelve cases at every corner:

- both capacitors at VSS, VDD/4, VDD/2, 3VDD/4 and VDD with the supply held
- a 1 ms supply ramp, and the bias 1 ms late
- A at VSS with B 1.0 UT and 1.4 UT above its operating point, and A at VDD with B at VSS
- the bias ramped from zero over 0.1 ms and over 3 ms

A capacitor start is held through 100 Ohm for 2 ms and counted from its release, because
ngspice's transient operating point ignores initial conditions. Every case settles within
2 % of the live operating point, at worst in 6.81 ms at tt, 8.28 ms at slow_cold and
5.38 ms at fast_hot (the run on f2ada6a; slow_cold from the start-up bench on 394810c). The slowest is the
3 ms bias ramp. The start-up deck runs in backward Euler with a 1 us maximum step, 14 ms
past each case's origin.

Layout
------

The resonator core is drawn by layout/resonator.py with the kit's PCells and built by
``make layout``, which reads every device from the netlists. It measures 310.0 um x
393.4 um with 204 devices. The two 12 pF
capacitors are four units each, interleaved ABBA over BAAB with dummies, and the matched
PMOS groups are interdigitated in rows with end dummies. The capacitors'
bottom plates join R0. ``signoff run signoff/resonator.toml`` in the same ``.ci/run`` on
f2ada6a ends SIGNOFF PASS: no error in the kit's KLayout DRC, an LVS match, a C-only
extraction with 3.25 pF of wiring capacitance, core_q of 2.14, 2.12 and 1.93 at tt,
slow_cold and fast_hot, and the planted layout fault caught. Every row of the channel simulates that extraction. The other blocks
are simulated from their schematics with estimated wire loads.

.. figure:: resonator_layout.png

   The drawn resonator core, from ``make layout-png``.

Figures
-------

.. figure:: plots/response.png

   |IOUT/IIN| at codes 0, 16 and 31 at tt, transistors with the extracted core, from the
   trim bench of the run on f2ada6a.

.. figure:: plots/fc_code.png

   Centre frequency against code: the model at tt from ``make records``, and the codes
   that the trim search measured on the transistors at each corner in the run on f2ada6a.

.. figure:: plots/thd_level.png

   THD against input peak at code 16: the model from ``make records``, and the
   transistors' THD at the test level at each corner in the run on f2ada6a.

.. figure:: plots/noise.png

   Output noise density at tt beside the output signal at the test level, transistors with
   the extracted core, from the dr bench of the run on f2ada6a.

Open items
----------

The run on f2ada6a met 24 of 26 rows. The start-up row had no value at slow_cold there,
which 394810c mends. What is open stands in signoff/pending:

- dr: 38.1 dB at slow_cold, 38.4 dB at tt and 38.6 dB at fast_hot against at least
  40 dB. The levers tried are in the failure notes, and the noise by device group is in
  the noise budget (doc/noise_budget.rst).
- mirror_mismatch, a row of our own: carrier_b falls up to 0.03 UT under its window in 3
  of 30 mismatch samples at tt.

The drawn core is signed off on its own by ``signoff run signoff/resonator.toml``.

The channel has no logic. The trim bits are static pins held by the SoC's trim register,
so there is no RTL, no OpenROAD flow and no logic fault.
