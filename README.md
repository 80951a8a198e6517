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
reference, and the gyrator's folds are folded cascodes whose bottom units are such
copies. The integrators' discharge mirrors use long stacked bottoms whose common gate a
source follower hangs below the input node, and the k reference drives its shunt through
a PMOS follower, so that XK2 keeps its drain voltage at fast_hot.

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

Every figure below comes from `signoff run signoff/wailog.toml` on commit af45372
(2026-12-21). The resonator core is simulated from the C-only extraction of its drawn
layout, and the other blocks from their schematics with estimated wire loads between
them. The model does not exist yet. Rows that are missed stand in `signoff/pending` with
their reasons.

| row | limit | worst | where | least | greatest | status |
|---|---|---|---|---|---|---|
| main_tt, selectivity 1 kHz over 4 kHz | >= 10 dB | 17.37 dB | tt | | | met |
| main | >= 10 dB | 13.69 dB | fast_hot | 13.69 dB | 18.55 dB | met |
| fc_trimmed | <= 3 % | 0.58 % | fast_hot | 0.13 % | 0.58 % | met |
| fc_trimmed_mismatch, 30 samples | <= 3 % | 1.28 % | 29 samples | | | open: sample 15 gives no figure |
| fc_untrimmed, code 16 | reported | | | 940 Hz | 1203 Hz | reported |
| trim_below | >= 8 % | 21.7 % | fast_hot | 21.7 % | 40.0 % | met |
| trim_below_mismatch | >= 8 % | 27.0 % | 29 samples | | | open: sample 15 gives no figure |
| trim_above | >= 8 % | 25.6 % | slow_cold | 25.6 % | 59.4 % | met |
| trim_above_mismatch | >= 8 % | 29.8 % | 29 samples | | | open: sample 15 gives no figure |
| q_trimmed | 1.7 to 2.3 | 1.85 | fast_hot | 1.85 | 2.14 | met |
| thd | <= 1 % | 0.37 % | slow_cold | 0.33 % | 0.37 % | met |
| dr | >= 40 dB | 37.5 dB | slow_cold | 37.5 dB | 38.0 dB | open |
| idd | <= 0.5 uA | 0.334 uA | tt | | | met |
| drift | <= 5 % | 1.86 % | fast_hot | 0.16 % | 1.86 % | met, and the 2 % stretch goal too |
| stability | >= 45 deg | 59.7 deg | slow_cold | 59.7 deg | 60.1 deg | met |
| startup | <= 20 ms | | | 3.97 ms | 5.80 ms | open: fast_hot gives no figure |
| model_fc | <= 2 % | | | | | not built |

At fast_hot the starts from 3VDD/4 and VDD do not settle, because the high clamp
latches half on (review case V2), and the late-bias case stops early with "timestep too
small". Mismatch sample 15 gives no figure because the operating point of its search deck
at code 0 does not converge (review case V5). The other 29 samples meet all three
mismatch rows with wide margins.

The rows of our own hold the operating point that every figure assumes:

| row | limit | least | greatest | status |
|---|---|---|---|---|
| carrier_a | -1.686 to -1.322 UT | -1.532 UT | -1.517 UT | met |
| carrier_b | -1.504 to -1.140 UT | -1.405 UT | -1.360 UT | met |
| input_level (V_X) | 0.35 to 0.75 V | 0.452 V | 0.637 V | met |
| preamp_dc | <= 412 pA | 48 pA | 137 pA | met |
| output_dc | <= 2.06 nA | 0.002 nA | 0.393 nA | met |
| saturation | >= 5 UT | 5.35 UT | 7.14 UT | met |
| dac_monotonic | 1 | 1 | 1 | met |
| dac_span | 2.065 to 2.149 | 2.107 | 2.108 | met |

`signoff run signoff/resonator.toml` on commit c9e201f, whose circuit and layout are
those of af45372, signs off the drawn core: zero DRC errors in the kit's KLayout deck, an
LVS match, a C-only extraction, core_q of 2.15 at tt, 2.12 at slow_cold and 1.93 at
fast_hot, and the planted layout fault caught. The
core measures 295 um x 394 um. The kit's own KLayout LVS (`make lvs-kit`) matches too.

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
