* DAC transfer and inner nodes over a range of codes
.include params.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* code to bits
Vcode code 0 0
Bb7 b7 0 V={vdd}*(floor(v(code)/128+1e-6)-2*floor(v(code)/256+1e-6))
Bb6 b6 0 V={vdd}*(floor(v(code)/64+1e-6)-2*floor(v(code)/128+1e-6))
Bb5 b5 0 V={vdd}*(floor(v(code)/32+1e-6)-2*floor(v(code)/64+1e-6))
Bb4 b4 0 V={vdd}*(floor(v(code)/16+1e-6)-2*floor(v(code)/32+1e-6))
Bb3 b3 0 V={vdd}*(floor(v(code)/8+1e-6)-2*floor(v(code)/16+1e-6))
Bb2 b2 0 V={vdd}*(floor(v(code)/4+1e-6)-2*floor(v(code)/8+1e-6))
Bb1 b1 0 V={vdd}*(floor(v(code)/2+1e-6)-2*floor(v(code)/4+1e-6))
Bb0 b0 0 V={vdd}*(floor(v(code)+1e-6)-2*floor(v(code)/2+1e-6))

* DAC with its filter bypass open
Xdac b7 b6 b5 b4 b3 b2 b1 b0 bypass_in v_int vdd vss dac
Vbypass bypass_in 0 0

.dc Vcode {code_from} {code_to} {code_step}
.control
run
set filetype=binary
write dac.raw
.endc
.end
