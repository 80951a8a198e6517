* expects .param vdd, bias_sink (the core's three units) and v_out (node A's level)

Vdd vdd 0 {vdd}
Btemp tsense 0 V=temper

* PREAMPLIFIER: signal current, 1 GOhm || 2 pF returned to 0.5 V
Vpre vpre 0 0.5
Rpre x vpre 1G
Cpre x vpre 2p
Isig vpre x dc 0 ac 1

* BIAS AND LOAD
* Node A's input diode is held at its level by Vout, which reads the output current.
Ibias ib 0 {bias_sink}
Vout out 0 {v_out}

Xconv vdd 0 x out ib conveyor

.control
set num_threads=1
op
let i_out = -i(vout)
let i_dd = -i(vdd)
echo "conveyor_v_x = $&v(x)"
echo "conveyor_i_out = $&i_out"
echo "conveyor_i_dd = $&i_dd"

ac dec 50 10 10meg
let gain = mag(i(vout))
let zin = mag(v(x))
wrdata conveyor_ac.txt gain zin
.endc
