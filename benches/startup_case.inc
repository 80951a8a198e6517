* expects the channel, the fixture and .param case (1 to 7)
.param vcap=0
.csparam case_number={case}
.ic v(xdut.xcore.xa_cap)={vcap} v(xdut.xcore.xb_cap)={vcap}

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
* The transient starts from an operating point with both capacitors held at the start
* voltage. 1 to 5: supply held, capacitors from VSS to VDD. 6: unpowered, supply ramp
* over 1 ms. 7: bias current 1 ms late.
* The maximum step is 1 us, a quarter of the conveyor loop's time constant (crossover
* near 40 kHz with the preamplifier). At 10 us the late-bias case stops with "timestep
* too small" while capacitor A falls 0.7 V within 50 us.
set case = "$&case_number"
alterparam vstart = $supply
alterparam tramp = 10u
alterparam late = 0
alterparam vcap = 0
if $case le 5
  let start = ($case - 1)/4*$supply
  alterparam vcap = $&start
end
if $case eq 6
  alterparam vstart = 0
  alterparam tramp = 1m
end
if $case eq 7
  alterparam late = 1m
end
reset

* A run that makes no plot leaves this empty one current, so it reads as stopped.
setplot new
let stop = 0
save v(xdut.xcore.xa_cap) v(xdut.xcore.xb_cap) i(vmeas)
tran 10u 22m 0 1u
let stop = time[length(time)-1]
if stop lt 21.99e-3
  echo "case $case stops early at $&stop s, not judged"
  quit 1
end

* WINDOW ERROR
let err_a = abs(v(xdut.xcore.xa_cap) - $cap_a_op) - 0.02*abs($cap_a_op)
let err_b = abs(v(xdut.xcore.xb_cap) - $cap_b_op) - 0.02*abs($cap_b_op)
let err_o = abs(i(vmeas) - $iout_op) - 0.02*$iout_carrier
let err = err_a
let err = (err_b gt err)*err_b + (err_b le err)*err
let err = (err_o gt err)*err_o + (err_o le err)*err

* LAST EXIT FROM THE WINDOW
* Found from the samples rather than by meas, which keeps an old value when it fails.
let count = length(err)
let index = vector(count)
let last = vecmax((err gt 0)*index)
if err[count-1] gt 0
  echo "case $case does not settle by the end of the run, not judged"
  quit 1
end
let settle_case = 0
if err[last] gt 0
  let after = last + 1
  let settle_case = 1e3*(time[last] + (time[after] - time[last])*err[last]/(err[last] - err[after]))
end
echo "settle_case_ms = $&settle_case"
.endc
