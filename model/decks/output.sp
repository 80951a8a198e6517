* expects .param vdd, v_va, v_vg, v_nb, v_it and v_load

Vdd vdd 0 {vdd}
Btemp tsense 0 V=temper

* CORE LEVELS
* Node A, the G* bias and the copies' gates held at the core's operating point.
Vva va 0 {v_va}
Vvg vg 0 {v_vg}
Vnb nb 0 {v_nb}
Vit it 0 {v_it}

* NEXT CHANNEL'S INPUT at its V_X
Vload iout 0 {v_load}

Xout vdd 0 va iout vg nb it out_mirror

.control
set num_threads=1
op
echo "output_i_out = $&i(vload)"
.endc
