* DAC filter step between two codes into the varactor load
.include params.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* bits step from code to upper at 100 ns
Vb7 b7 0 PWL(0 {vdd*bit(code,7)} 100n {vdd*bit(code,7)} 100.1n {vdd*bit(upper,7)})
Vb6 b6 0 PWL(0 {vdd*bit(code,6)} 100n {vdd*bit(code,6)} 100.1n {vdd*bit(upper,6)})
Vb5 b5 0 PWL(0 {vdd*bit(code,5)} 100n {vdd*bit(code,5)} 100.1n {vdd*bit(upper,5)})
Vb4 b4 0 PWL(0 {vdd*bit(code,4)} 100n {vdd*bit(code,4)} 100.1n {vdd*bit(upper,4)})
Vb3 b3 0 PWL(0 {vdd*bit(code,3)} 100n {vdd*bit(code,3)} 100.1n {vdd*bit(upper,3)})
Vb2 b2 0 PWL(0 {vdd*bit(code,2)} 100n {vdd*bit(code,2)} 100.1n {vdd*bit(upper,2)})
Vb1 b1 0 PWL(0 {vdd*bit(code,1)} 100n {vdd*bit(code,1)} 100.1n {vdd*bit(upper,1)})
Vb0 b0 0 PWL(0 {vdd*bit(code,0)} 100n {vdd*bit(code,0)} 100.1n {vdd*bit(upper,0)})
Xdac b7 b6 b5 b4 b3 b2 b1 b0 bypass_in v_int vdd vss dac
Vbypass bypass_in 0 0

* varactors that v_int drives in the core
Xload v_int v_prop_rest tank vdd vss control_load
Vtank tank 0 {tank}
Vprop v_prop_rest 0 {rest}
.ic v(v_int)={v_start}

.tran 1n 4u 0 5n
.meas tran tau when v(v_int)={target} rise=1
.end
