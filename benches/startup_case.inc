* expects the channel, the fixture and .param case (1 to 12)
.param vcap_a=0 vcap_b=0 hold=0 release=2m
.csparam case_number={case}
.csparam release_time={release}

* CAPACITOR HOLD
* Each capacitor is held at its start voltage through 100 Ohm until release, then let go
* over 20 us. A release within 1 us stopped case 4 at tt with "timestep too small". A hold
* by .ic fails where the held operating point does not converge (case 10 at slow_cold,
* case 4 at fast_hot): ngspice falls back to a transient op that ignores .ic, and case 10
* started with A at 0.22 V instead of 1.08 V. The hold elements act through that
* fallback too. The state that the fallback leaves takes about 1.1 ms to settle under the
* hold (case 10 at slow_cold), so the hold lasts 2 ms and its last 0.5 ms is checked. The
* hold also takes in the trim register's 1 us power-up edge, which the op does not see.
Vrelease held 0 pwl(0 1 {release} 1 {release+20u} 0)
Bhold_a xdut.xcore.xa_cap 0 I={hold}*v(held)*(v(xdut.xcore.xa_cap) - {vcap_a})
Bhold_b xdut.xcore.xb_cap 0 I={hold}*v(held)*(v(xdut.xcore.xb_cap) - {vcap_b})

* Backward Euler. The second-order Gear predictor overshoots where a high clamp switches,
* the PSP devices return NaN, and ngspice stops with "timestep too small". At a 1 us step
* it damps the resonator by about 2 % of amplitude a cycle, against 80 % from Q = 2.
.option maxord=1

.control
set num_threads=1

* LIVE OPERATING POINT
op
let ut = 1.380649e-23*(v(tsense)+273.15)/1.602177e-19
let carrier_a = (v(xdut.outa) - v(xdut.xcore.r0))/ut
let carrier_b = (v(xdut.outb) - v(xdut.xcore.r0))/ut
* A failed op leaves these vectors undefined, so live starts at 0.
let live = 0
let live = (abs(carrier_a - ln(2/9)) lt ln(1.2)) and (abs(carrier_b - ln(4/15)) lt ln(1.2))
if live eq 0
  echo "dead operating point, no figure"
  quit 1
end
let cap_a = v(xdut.xcore.xa_cap)
let cap_b = v(xdut.xcore.xb_cap)
let iout = i(vmeas)
let supply_now = v(vdd)
* IOUT's own dc is near zero, so it is held to 2 % of its carrier, 4 units of I_T/8.
let carrier_out = 4*1.76e-9*(v(tsense)+273.15)/300.15
set cap_a_op = $&cap_a
set cap_b_op = $&cap_b
set iout_op = $&iout
set iout_carrier = $&carrier_out
set supply = $&supply_now

* CASE
* Capacitor starts hold for the full 2 ms and count from the release. 1 to 5: supply held,
* both capacitors from VSS to VDD. 8 and 9: A at VSS, B 1.0 and 1.4 UT above its operating
* point, at or under the trip of its high clamp, while A's k pair pulls the shared RK down.
* 10: A at VDD, B at VSS.
* Event starts hold both capacitors at VSS for 1 us, let go by 21 us, and count from
* time 0. 6: unpowered, supply ramp over 1 ms. 7: bias current 1 ms late. 11 and 12: as 7, the bias rising over
* 0.1 ms and 3 ms. An unbiased channel costs several times the simulation time of a biased
* one, so these do not wait out the long hold.
* The maximum step is 1 us, a quarter of the conveyor loop's time constant (crossover
* near 40 kHz with the preamplifier). At 10 us the late-bias case stops with "timestep
* too small" while capacitor A falls 0.7 V within 50 us.
set case = "$&case_number"
let origin = release_time
let start_a = 0
let start_b = 0
alterparam vstart = $supply
alterparam tramp = 10u
alterparam late = 0
alterparam bias_ramp = 0
alterparam hold = 10m
if $case le 5
  let start_a = ($case - 1)/4*$supply
  let start_b = start_a
end
if ($case eq 6) or ($case eq 7) or ($case ge 11)
  let origin = 0
  alterparam release = 1u
end
if $case eq 6
  alterparam vstart = 0
  alterparam tramp = 1m
end
if $case eq 7
  alterparam late = 1m
end
if $case eq 8
  let start_b = cap_b + 1.0*ut
end
if $case eq 9
  let start_b = cap_b + 1.4*ut
end
if $case eq 10
  let start_a = $supply
end
if $case eq 11
  alterparam late = 1m
  alterparam bias_ramp = 0.1m
end
if $case eq 12
  alterparam late = 1m
  alterparam bias_ramp = 3m
end
alterparam vcap_a = $&start_a
alterparam vcap_b = $&start_b
* Each case runs 14 ms past its origin, well past the slowest settling time (8.3 ms, case
* 12 at slow_cold), so the twelve cases of the three corners, which the sign-off runs at
* once, end within its 30 minutes.
* A case still outside its window at the end is not judged, so none can pass between
* 14 ms and the row's 20 ms.
let end_time = origin + 14m
set cap_a_start = $&start_a
set cap_b_start = $&start_b
set origin = $&origin
set end_time = $&end_time
reset

* A run that makes no plot leaves this empty one current, so it reads as stopped.
setplot new
let stop = 0
save v(xdut.xcore.xa_cap) v(xdut.xcore.xb_cap) i(vmeas)
tran 10u $end_time 0 1u
let stop = time[length(time)-1]
let stop_needed = $end_time - 10u

* RETRY
* Near a clamp or the hold's release the PSP devices can return NaN at IIN, and ngspice
* stops with "timestep too small" (case 4 at tt, case 2 at slow_cold, each in one run).
* Such a case runs once more at half the maximum step, which takes another path through
* the same circuit. A second stop is not judged.
if stop lt stop_needed
  echo "case $case stops early at $&stop s at a 1 us step, run again at 0.5 us"
  tran 10u $end_time 0 0.5u
  let stop = time[length(time)-1]
  let stop_needed = $end_time - 10u
end
write startup_case{$case}.raw
if stop lt stop_needed
  echo "case $case stops early at $&stop s, not judged"
  quit 1
end

* START
* The capacitors must sit at their start voltages when they are let go, and IOUT must
* have held still within its window's tolerance over the last 0.5 ms of the hold.
let count = length(time)
let index = vector(count)
let first = vecmin(index + count*(time lt $origin))
let steady_from = $origin - 0.5m
let steady = vecmin(index + count*(time lt steady_from))
let drift = abs(i(vmeas)[first] - i(vmeas)[steady])
let let_go = time[first]
let cap_a_go = v(xdut.xcore.xa_cap)[first]
let cap_b_go = v(xdut.xcore.xb_cap)[first]
echo "case $case lets go at $&let_go s with A at $&cap_a_go V and B at $&cap_b_go V"
if (abs(cap_a_go - $cap_a_start) gt 1m) or (abs(cap_b_go - $cap_b_start) gt 1m)
  echo "case $case starts away from A at $cap_a_start V and B at $cap_b_start V, not judged"
  quit 1
end
if drift gt 0.02*$iout_carrier
  echo "case $case moves IOUT by $&drift A in the last 0.5 ms of its hold, not judged"
  quit 1
end

* WINDOW ERROR
let err_a = abs(v(xdut.xcore.xa_cap) - $cap_a_op) - 0.02*abs($cap_a_op)
let err_b = abs(v(xdut.xcore.xb_cap) - $cap_b_op) - 0.02*abs($cap_b_op)
let err_o = abs(i(vmeas) - $iout_op) - 0.02*$iout_carrier
let err = err_a
let err = (err_b gt err)*err_b + (err_b le err)*err
let err = (err_o gt err)*err_o + (err_o le err)*err
let err = (time ge $origin)*err - (time lt $origin)

* LAST EXIT FROM THE WINDOW
* Found from the samples rather than by meas, which keeps an old value when it fails.
let last = vecmax((err gt 0)*index)
if err[count-1] gt 0
  echo "case $case does not settle by the end of the run, not judged"
  quit 1
end
let settle_case = 0
if err[last] gt 0
  let after = last + 1
  let settle_case = 1e3*(time[last] + (time[after] - time[last])*err[last]/(err[last] - err[after]) - $origin)
end
echo "settle_case_ms = $&settle_case"
.endc
