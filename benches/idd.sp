Wailog supply current bench: mean VDD current after power-up
.include $ROOT/ip/wailog_channel.spice
.param code=16 ipk=0 fsig=1k
.include $ROOT/benches/fixture.inc

* Backward Euler, as in the start-up deck. The capacitors return to R0 and rise with the
* supply, so the power-up passes through the high clamps, where the second-order Gear
* predictor stops with "timestep too small".
.option maxord=1

.control
set num_threads=1

* POWER-UP
* vdut ramps from 0 in 10 us and carries the channel and its bias current alone. The
* power-up settles in about 16 ms at tt, so the mean is taken over 22 ms to 24 ms.
alterparam vstart = 0
reset
tran 10u 24m 0 1u

* LIVE AT THE END
* A run that stopped early or settled dead prints no figure.
let stop = time[length(time)-1]
let ut = 1.380649e-23*(v(tsense)[0]+273.15)/1.602177e-19
meas tran outa_end find v(xdut.outa) at=23.99m
meas tran outb_end find v(xdut.outb) at=23.99m
meas tran r0_end find v(xdut.xcore.r0) at=23.99m
let carrier_a = (outa_end - r0_end)/ut
let carrier_b = (outb_end - r0_end)/ut
let live = (abs(carrier_a - ln(2/9)) lt ln(1.2)) and (abs(carrier_b - ln(4/15)) lt ln(1.2)) and (stop gt 23.99e-3)
echo "carrier_a_end_ut = $&carrier_a"
echo "carrier_b_end_ut = $&carrier_b"
if live eq 0
  echo "run incomplete or dead at its end, no figure"
else
  let ichan = -i(vdut)
  meas tran idd_mean avg ichan from=22m to=24m
  let idd_ua = idd_mean*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
