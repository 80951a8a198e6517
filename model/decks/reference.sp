* expects .param vdd, code, bias_scale and v_it (the core's I_T input level)
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* SUPPLIES
* The bias generator has its own, so Vdd carries the bias block and the DAC alone.
Vdd vdd 0 {vdd}
Vgen vgen 0 {vdd}
Btemp tsense 0 V=temper

* BIAS GENERATOR: 20 nA PTAT through 1 GOhm || 0.2 pF
Bbias vgen ibias I={bias_scale}*20n*(temper+273.15)/300.15
Rbias vgen ibias 1G
Cbias vgen ibias 0.2p

* TRIM REGISTER
Vt4 t4 0 {b4*vdd}
Vt3 t3 0 {b3*vdd}
Vt2 t2 0 {b2*vdd}
Vt1 t1 0 {b1*vdd}
Vt0 t0 0 {b0*vdd}

* I_T INTO THE CORE'S INPUT LEVEL
Vit it 0 {v_it}

Xbias vdd 0 ibias pref bias
Xdac vdd 0 t4 t3 t2 t1 t0 pref it trim_dac

.control
set num_threads=1

* TRIM LAW
let index = 0
while index lt 32
  alterparam code = $&index
  reset
  op
  let i_bias = -i(vgen)
  let i_dd = -i(vdd)
  echo "reference_code_$&index = $&i(vit) $&i_dd $&i_bias $&v(ibias)"
  let index = index + 1
end

* IBIAS PIN AT A LOWER CURRENT
alterparam bias_scale = 0.8
alterparam code = 16
reset
op
let i_bias = -i(vgen)
echo "reference_low_bias = $&i_bias $&v(ibias)"
.endc
