* expects .param code ipk fsig, and vdd from the corner
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}
.param vstart={vdd} tramp=10u late=0 bias_ramp=0 acin=1 acsupply=0

* SUPPLIES
* vdut feeds the channel and its bias current. A power-up bench sets vstart=0, so the
* operating point is the unpowered one and the transient ramps the supply.
Vdd vdd 0 {vdd}
Vdut vdut 0 dc {vstart} ac {acsupply} pwl(0 {vstart} {tramp} {vdd})

* TEMPERATURE PROBE: v(tsense) is the run temperature in C
Btemp tsense 0 V=temper

* PREAMPLIFIER: signal current, 1 GOhm || 2 pF returned to 0.5 V
Vpre vpre 0 0.5
Rpre iin vpre 1G
Cpre iin vpre 2p
Iin vpre iin dc 0 ac {acin} sin(0 {ipk} {fsig})

* BIAS GENERATOR: 20 nA PTAT through 1 GOhm || 0.2 pF, from time late on, rising over bias_ramp
* At bias_ramp=0 the ternary keeps the step and never evaluates the division.
Bbias vdut ibias I=20n*(temper+273.15)/300.15*(time >= {late})*({bias_ramp} > 0 ? min(1, (time - {late})/{bias_ramp}) : 1)
Rbias vdut ibias 1G
Cbias vdut ibias 0.2p

* Its shot noise, 2qI of the 20 nA: Rshot's thermal noise 4kT/R, copied into IBIAS. As
* the current is PTAT, the one value holds at every temperature.
Rshot nshot 0 2.5866meg
Vshot nshot 0 0
Fshot vdut ibias Vshot 1

* TRIM REGISTER: 10 kOhm drivers, 1 us edges after power-up
Vt4 t4s 0 dc {b4*vdd} pwl(0 0 1u {b4*vdd})
Vt3 t3s 0 dc {b3*vdd} pwl(0 0 1u {b3*vdd})
Vt2 t2s 0 dc {b2*vdd} pwl(0 0 1u {b2*vdd})
Vt1 t1s 0 dc {b1*vdd} pwl(0 0 1u {b1*vdd})
Vt0 t0s 0 dc {b0*vdd} pwl(0 0 1u {b0*vdd})
Rt4 t4s trim4 10k
Rt3 t3s trim3 10k
Rt2 t2s trim2 10k
Rt1 t1s trim1 10k
Rt0 t0s trim0 10k

* CHANNEL
Xdut vdut 0 iin ibias trim4 trim3 trim2 trim1 trim0 iout wailog_channel

* NEXT CHANNEL'S INPUT: a conveyor biased like this one at code 16
Vmeas iout xload 0
Ibload ibload 0 5.16n
Xload vdd 0 xload vdd ibload conveyor
