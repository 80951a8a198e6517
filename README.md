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

The integrator capacitors return to R0, the pseudo-ground that VG and RK follow. Supply
ripple and the noise of the R0 reference then move the capacitor voltages with the
pseudo-voltages, and neither reaches a carrier.

Each integrator has two start-up clamps. The high clamp trips about 2 UT above the
operating point and discharges the capacitor with one unit until OUT is back just above
the operating point of A, so no tripped state can hold, and a capacitor parked at VDD
recovers in a few milliseconds at every corner.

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
| channel model | model/wailog_channel.va | VDD VSS IIN IBIAS TRIM4..TRIM0 IOUT |

## Results

Every figure below comes from `signoff run signoff/wailog.toml` in `.ci/run` on a clean
clone of commit f2ada6a (2026-12-21). That run ended SIGNOFF FAIL: dr is open as listed in
`signoff/pending`, and the start-up row gave no value at slow_cold, where case 2 stopped
with "timestep too small", ran again at half the step and settled in 3.21 ms, but the
runner took the first stop's message for the case's failure. With that mended (394810c),
`signoff sim signoff/wailog.toml startup --corner slow_cold` gives the slow_cold figure
below. Both planted circuit faults were caught. The resonator core is simulated from the C-only
extraction of its drawn layout, and the other blocks from their schematics with
estimated wire loads between them. The model rows compare the Verilog-A model with those
transistors. Rows that are missed stand in `signoff/pending` with their reasons.
doc/datasheet.rst gives the same run as a datasheet.

| row | limit | worst | where | least | greatest | status |
|---|---|---|---|---|---|---|
| main_tt, selectivity 1 kHz over 4 kHz | >= 10 dB | 17.38 dB | tt | | | met |
| main | >= 10 dB | 13.51 dB | fast_hot | 13.51 dB | 18.54 dB | met |
| fc_trimmed | <= 3 % | 0.86 % | slow_cold | 0.16 % | 0.86 % | met |
| fc_trimmed_mismatch, 30 samples | <= 3 % | 1.12 % | sample 19 | 0.00 % | 1.12 % | met |
| fc_untrimmed, code 16 | reported | | | 945 Hz | 1213 Hz | reported |
| fc_untrimmed_mismatch | reported | | | 967 Hz | 1134 Hz | reported |
| trim_below | >= 8 % | 21.0 % | fast_hot | 21.0 % | 39.7 % | met |
| trim_below_mismatch | >= 8 % | 27.4 % | sample 7 | 27.4 % | 38.2 % | met |
| trim_above | >= 8 % | 26.4 % | slow_cold | 26.4 % | 60.8 % | met |
| trim_above_mismatch | >= 8 % | 29.3 % | sample 18 | 29.3 % | 51.5 % | met |
| q_trimmed | 1.7 to 2.3 | 1.85 | fast_hot | 1.85 | 2.14 | met |
| thd | <= 1 % | 0.35 % | slow_cold | 0.29 % | 0.35 % | met |
| dr | >= 40 dB | 38.1 dB | slow_cold | 38.1 dB | 38.6 dB | open |
| idd | <= 0.5 uA | 0.328 uA | tt | | | met |
| drift | <= 5 % | 1.67 % | fast_hot | 0.22 % | 1.67 % | met, and the 2 % stretch goal too |
| stability | >= 45 deg | 47.6 deg | fast_hot | 47.6 deg | 48.9 deg | met |
| startup | <= 20 ms | 8.28 ms | slow_cold | 5.38 ms | 8.28 ms | met, all twelve cases at every corner (slow_cold from the start-up bench on 394810c) |
| model_fc | <= 2 % | 1.33 % | fast_hot | 0.56 % | 1.33 % | met |

The integrator capacitors now return to R0. Against the cut with them on VSS (full run on
0c3913c), dr rose 0.6 to 0.7 dB, supply rejection came into its row, and the
least phase margin fell from 58.7 to 47.6 degrees, still above its 45. The `.ci/run` on
f2ada6a took 1769 s on this machine, with twelve start-up cases.

The dynamic range stays open with its best figure and the levers tried (failure notes,
"Dynamic range levers"), and doc/noise_budget.rst gives its noise by device group. The
mismatch samples are drawn at tt with seeds 1 to 30, and the trim bench starts every
deck from the operating point at code 16 of its own sample.

The rows of our own hold the operating point that every figure assumes:

| row | limit | least | greatest | status |
|---|---|---|---|---|
| carrier_a | -1.686 to -1.322 UT | -1.533 UT | -1.517 UT | met |
| carrier_b | -1.504 to -1.140 UT | -1.405 UT | -1.360 UT | met |
| input_level (V_X) | 0.35 to 0.75 V | 0.452 V | 0.637 V | met |
| preamp_dc | <= 412 pA | 48 pA | 137 pA | met |
| output_dc | <= 2.06 nA | 0.002 nA | 0.389 nA | met |
| saturation | >= 5 UT | 5.80 UT | 7.13 UT | met |
| dac_monotonic | 1 | 1 | 1 | met |
| dac_span | 2.065 to 2.149 | 2.107 | 2.108 | met |
| psr, IOUT per mV of supply ripple | <= 30 pA/mV | 11.7 pA/mV | 12.6 pA/mV | met |
| model_k | 7.6 to 8.8 | 8.222 | 8.283 | met |

The model bench takes the model's parameters from block simulations at each corner: the
bias block and the trim DAC over 32 codes, the drawn core with its own conveyor, the
conveyor and the output mirror alone, and the extracted capacitor nets. It then sweeps
the model and the transistor channel at code 16. The model's centre frequency lies 0.56 %,
0.76 % and 1.33 % above the transistors' at tt, slow_cold and fast_hot, mostly because it
leaves out the device capacitance on the capacitor nets. The planted fault
k_reference_unit leaves one of the k reference's eight sink units out, so k falls to 7.20
at tt and model_k catches it. The other circuit fault, second_damping_unit, is caught by
carrier_b.

The saturation row runs at code 16. `make crossings` on daa1161 also runs the op at ff,
1.08 V and 70 C on codes 0 and 31, where the least margin was 5.04 UT (doc/crossings.rst);
it has not been rerun since the capacitors moved to R0.

`signoff run signoff/resonator.toml` in the same `.ci/run` signs off the drawn core: zero
DRC errors in the kit's KLayout deck, an LVS match, a C-only extraction, core_q of
2.14, 2.12 and 1.93 at tt, slow_cold and fast_hot, 3.25 pF of wiring, and the planted layout fault caught. The core bench takes its operating point
from a 30 ms power-up transient, because ngspice's homotopies fail on the core alone with
the high clamps' latches. The core measures 310 um x 393 um and the layout script reads
every device from the netlists. The kit's own KLayout LVS (`make lvs-kit`) matches too.

## Commands

```
make main    # installs the Python packages, draws the core and runs the main bench at tt
make test    # installs the Python packages and runs the tests
```

`make bench BENCH=thd CORNER=slow_cold` runs one bench at one corner while designing.
`make model` compiles the Verilog-A model with OpenVAF into build/model. `make signoff`
runs the full sign-off and keeps the commit it started on in build/signoff/wailog.
After it, `make records` runs the long records on the model with that run's parameters
and writes doc/records.rst, and `make plots` renews the datasheet's figures in doc/plots.
`make layout` draws build/layout/resonator.gds, `make lvs-kit` runs the kit's own KLayout
LVS on it, `make layout-png` renews doc/resonator_layout.png from it, and `make crossings`
runs each block's shortest bench at the crossings of the corners, outside CI. `make
noise-budget` runs dr on the schematic and the drawn core at the three corners and writes
every device group's share of the output noise to doc/noise_budget.rst.

## Sign-off

The project needs `signoff`, the sign-off tool of the machine image, together with
ngspice 45, OpenVAF and the ihp-sg13g2 kit under `$PDK_ROOT`. `signoff run signoff/wailog.toml`
runs every bench at tt, slow_cold and fast_hot and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
`signoff run signoff/resonator.toml` signs off the drawn core alone: the kit's KLayout
DRC, LVS, a C-only extraction and the row core_q. `.ci/run` runs the tests, draws the
core and runs the kit's own LVS on it, compiles the model, runs `signoff run` on each configuration, then
prints `signoff/pending`, which lists every row not met yet and every part not built yet.

## Documents

- doc/datasheet.rst: the channel's datasheet, from the full run.
- doc/records.rst: the long records on the model, generated by `make records`.
- doc/plots/: the datasheet's figures, generated by `make plots`.
- doc/design_review.rst: the failing cases of the plan's review and what covers them.
- doc/failures.rst: the design failures met, with cause and fix.
- doc/crossings.rst: the op, trim DAC and THD benches at the crossings of the corners.
- doc/noise_budget.rst: the output noise by device group, generated by `make noise-budget`.
- doc/resonator_layout.png: the drawn core, generated by `make layout-png`.
