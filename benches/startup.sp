Wailog start-up bench: settling from parked capacitors, a supply ramp and a late bias
.include $ROOT/ip/resonator.spice
.include $ROOT/ip/wailog_channel.spice
.param code=16 ipk=0 fsig=1k
.include $ROOT/benches/fixture.inc
.param vcap=0
.ic v(xdut.xcore.xa.cap)={vcap} v(xdut.xcore.xb.cap)={vcap}

.control
set num_threads=1

* LIVE OPERATING POINT
op
let ut = 1.380649e-23*(v(tsense)+273.15)/1.602177e-19
let carrier_a = (v(xdut.outa) - v(xdut.xcore.r0))/ut
let carrier_b = (v(xdut.outb) - v(xdut.xcore.r0))/ut
let live = (abs(carrier_a - ln(2/9)) lt ln(1.2)) and (abs(carrier_b - ln(4/15)) lt ln(1.2))
if live eq 0
  echo "dead operating point, no figure"
  quit 1
end
set cap_a_op = "$&v(xdut.xcore.xa.cap)"
set cap_b_op = "$&v(xdut.xcore.xb.cap)"
set iout_op = "$&i(vmeas)"
set supply = "$&v(vdd)"
* IOUT's own dc is near zero, so it is held to 2% of its carrier, 6 units of I_T/8.
let carrier_out = 6*1.72e-9*(v(tsense)+273.15)/300.15
set iout_tol = "$&carrier_out"

let worst = 0
let unsettled = 0

* CASES
* 1 to 5: supply held, both capacitors from VSS to VDD. 6: supply ramp over 1 ms.
* 7: bias current 1 ms late.
foreach case 1 2 3 4 5 6 7
  alterparam vstart = $supply
  alterparam late = 0
  if $case le 5
    let start = ($case - 1)/4*$supply
    alterparam vcap = $&start
  else
    alterparam vcap = 0
  end
  if $case eq 6
    alterparam vstart = 0
    alterparam tramp = 1m
  end
  if $case eq 7
    alterparam late = 1m
  end
  reset
  tran 50u 24m 0 50u uic
  let err_a = abs(v(xdut.xcore.xa.cap) - $cap_a_op) - 0.02*abs($cap_a_op)
  let err_b = abs(v(xdut.xcore.xb.cap) - $cap_b_op) - 0.02*abs($cap_b_op)
  let err_o = abs(i(vmeas) - $iout_op) - 0.02*$iout_tol
  let err = err_a
  let err = (err_b gt err)*err_b + (err_b le err)*err
  let err = (err_o gt err)*err_o + (err_o le err)*err
  meas tran err_end find err at=24m
  let settle = -1
  meas tran settle when err=0 cross=last
  if err_end gt 0
    let unsettled = unsettled + 1
    echo "case $case never settles"
  else
    if settle lt 0
      let settle = 0
    end
    let settle_case = settle*1e3
    echo "settle_case$case\_ms = $&settle_case"
    if settle_case gt worst
      let worst = settle_case
    end
  end
end

if unsettled eq 0
  echo "settle_ms = $&worst"
end
.endc
.end
