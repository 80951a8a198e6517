# Wailog

Wailog is one channel of a cochlear filter bank for a hearing-aid SoC front end on
IHP SG13G2. It is a class-A log-domain resonator: a current conveyor takes the
microphone preamplifier's signal current, two pseudo-transcapacitor integrators of
12 pF joined by a pseudo-conductance gyrator make a band-pass of Q = 2, and an output
mirror passes the band-pass state to the next channel's input. A 5-bit trim DAC scales
every bias of the signal path together, so a production trim tunes the centre to
1.000 kHz. The channel draws under 0.5 uA from 1.2 V.

The technique follows the pseudo-voltage formalism of "Analogue VLSI Emulation of the
Cochlea" (Fragniere, 1998), sections 5.2 to 5.4. A weak-inversion PMOS with its bulk
at VDD and its source on a node carries I exp((V - V(R0))/UT), a pseudo-conductance.
Each integrator charges its capacitor through a compressing PMOS pair whose gain is
exp((V(RK) - V(OUT))/UT), so the pseudo-voltage of OUT integrates the difference of
its input currents with C* = k C UT/V0. The centre frequency is
w0 = I_G/(k C UT) and the quality factor is I_G/I_Q, a count of identical units.

At ff and 70 C an lv NMOS carries a nanoampere unit at about 1.5 UT of V_GS, so no NMOS
diode alone can hold a cascoded device in saturation there. The copies of I_T take the
drain voltage of their bottom units from the V_SG of a PMOS level shifter in the I_T
reference, the gyrator's folds are folded cascodes whose bottom units are such copies,
and the integrators' discharge mirrors use series stacks of minimum-length devices,
whose halo implants give them about 130 mV of V_GS there.

## Block diagram

```
          IBIAS 20 nA PTAT        TRIM[4:0]
                |                     |
           +----v----+  PREF   +------v-----+  I_T(code)   +-----------------------------+
           |  bias   |-------->|  trim_dac  |------------->| resonator                   |
           +---------+         +------------+              |  I_T/8 units: I_G, I_B0,    |
                                                           |  folds, conveyor bias       |
  IIN  +-----------+  i_in/5                               |  R0 = VDD - UT ln 48        |
 ----->| conveyor  |-------------------------------------->|  RK = R0 - UT ln 8 (k = 8)  |
       +-----------+                                       |  integrator A, damping      |
                                                           |  integrator B, gyrator     |
                                                           +--------------+--------------+
                                                                   OUTA   |  VG, NB, IT
                                                           +--------------v--------------+  IOUT
                                                           | out_mirror: G_o*, carrier   |------> next
                                                           | removal                     |        channel
                                                           +-----------------------------+
```

| block | file | ports |
|---|---|---|
| wailog_channel | ip/wailog_channel.spice | VDD VSS IIN IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT |
| bias | ip/bias.spice | VDD VSS IBIAS PREF |
| trim_dac | ip/trim_dac.spice | VDD VSS TRIM4..TRIM0 PREF IT |
| conveyor | ip/conveyor.spice | VDD VSS X OUT IB |
| integrator | ip/integrator.spice | VDD VSS INP INN OUT R0 RK VG VB NB NC |
| resonator (drawn) | ip/resonator.spice, layout/resonator.py | VDD VSS IN OUTA OUTB IT ICONV VG NB |
| out_mirror | ip/out_mirror.spice | VDD VSS VA IOUT VG NB IT |

## Results

Every figure below comes from `signoff run signoff/wailog.toml` on commit d70d248
(2026-12-20), on the schematic with estimated wire loads. Nothing is extracted yet, and
the model does not exist yet. Rows that are missed stand in `signoff/pending` with
their reasons.

| row | limit | worst | where | least | greatest | status |
|---|---|---|---|---|---|---|
| main_tt, selectivity 1 kHz over 4 kHz | >= 10 dB | 17.26 dB | tt | | | met |
| main | >= 10 dB | | | | | open: no figure at fast_hot |
| fc_trimmed | <= 3 % | 0.358 % | slow_cold | 0.081 % | 0.358 % | met |
| fc_trimmed_mismatch, 30 samples | <= 3 % | 1.161 % | tt sample 29 | 0.162 % | 1.161 % | met |
| fc_untrimmed, code 16 | reported | | | 914 Hz | 1411 Hz | reported |
| fc_untrimmed_mismatch | reported | | | 820 Hz | 1144 Hz | reported |
| trim_below | >= 8 % | -0.08 % | fast_hot | -0.08 % | 41.6 % | open |
| trim_below_mismatch | >= 8 % | 26.7 % | tt sample 14 | 26.7 % | 47.5 % | met |
| trim_above | >= 8 % | 22.3 % | slow_cold | 22.3 % | 78.3 % | met |
| trim_above_mismatch | >= 8 % | 9.67 % | tt sample 23 | 9.67 % | 53.0 % | met |
| q_trimmed | 1.7 to 2.3 | 0.70 | fast_hot | 0.70 | 2.17 | open |
| thd | <= 1 % | | | | | open: no figure at fast_hot |
| dr | >= 40 dB | | | | | open: no figure at fast_hot, 37.1 dB at tt in a single-corner run |
| idd | <= 0.5 uA | 0.252 uA | tt | | | met |
| drift | <= 5 % | 21.6 % | fast_hot | 0.64 % | 21.6 % | open |
| stability | >= 45 deg | | | | | open: no figure at fast_hot |
| startup | <= 20 ms | | | | | open: two of the seven cases stop numerically |
| model_fc | <= 2 % | | | | | not built |

At tt alone, single-bench runs on the same netlists (`signoff sim signoff/wailog.toml
BENCH --corner tt`) give THD 0.52 %, a least phase margin of 49.4 degrees and a dynamic
range of 37.1 dB.

The rows of our own hold the operating point that every figure assumes: both gyrator
carriers within 20 % of design, V_X between 0.35 V and 0.75 V, the preamplifier's dc
under 2 % of I_in, IOUT's dc under 10 % of I_in, every saturated device at 5 UT or more,
and the trim DAC monotonic with a span of 59/28. All of them hold at tt and slow_cold.
At fast_hot the B-to-A carrier, V_X, IOUT's dc and the least V_DS miss, and the benches
that check the live operating point print no figure there.

## Commands

```
make main    # installs the Python packages, draws the core and runs the main bench at tt
make test    # installs the Python packages and runs the tests
```

`make bench BENCH=thd CORNER=slow_cold` runs one bench at one corner while designing.
`make layout` draws build/layout/resonator.gds, `make lvs-kit` runs the kit's own KLayout
LVS on it, `make layout-png` renews doc/resonator_layout.png from it, and `make crossings`
runs each block's shortest bench at the crossings of the corners, outside CI.

## Sign-off

The project needs `signoff`, the sign-off tool of the machine image, together with
ngspice 45 and the ihp-sg13g2 kit under `$PDK_ROOT`. `signoff run signoff/wailog.toml`
runs every bench at tt, slow_cold and fast_hot and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
`signoff run signoff/resonator.toml` signs off the drawn core alone: the kit's KLayout
DRC, LVS, a C-only extraction and the row core_q. `.ci/run` runs the tests, draws the
core and runs the kit's own LVS on it, runs `signoff run` on each configuration, then
prints `signoff/pending`, which lists every row not met yet and every part not built yet.

## Documents

- doc/design_review.rst: the failing cases of the plan's review and what covers them.
- doc/failures.rst: the design failures met, with cause and fix.
- doc/crossings.rst: the op, trim DAC and THD benches at the crossings of the corners.
- doc/resonator_layout.png: the drawn core, generated by `make layout-png`.
