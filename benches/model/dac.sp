* model bench: DAC transfer, filter pole and output noise with the oscillator's varactors as load
* dac.inc holds the code of the lock point (lock), the step of the pole run (code_step), tank, rest
* and .temp; control_load.inc holds the varactor network of qvco_core

.include corner.inc
.include control_load.inc
.include dac.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtank tank 0 {tank}
Vrest v_prop 0 {rest}

* bits from one code voltage; the code steps from lock to lock + code_step at 100 ns
Vcode code 0 DC {lock} AC 1 PWL(0 {lock} 100n {lock} 100.1n {lock+code_step})
.func bit(c,k) = {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
Bb7 b7 0 V={vdd*bit(floor(v(code)+0.5),7)}
Bb6 b6 0 V={vdd*bit(floor(v(code)+0.5),6)}
Bb5 b5 0 V={vdd*bit(floor(v(code)+0.5),5)}
Bb4 b4 0 V={vdd*bit(floor(v(code)+0.5),4)}
Bb3 b3 0 V={vdd*bit(floor(v(code)+0.5),3)}
Bb2 b2 0 V={vdd*bit(floor(v(code)+0.5),2)}
Bb1 b1 0 V={vdd*bit(floor(v(code)+0.5),1)}
Bb0 b0 0 V={vdd*bit(floor(v(code)+0.5),0)}
Xdac b7 b6 b5 b4 b3 b2 b1 b0 vss v_int vdd vss dac
Xload v_int v_prop tank vdd vss control_load
Cw_v_int v_int 0 30f

.options sparse

.control
* transfer at every fourth code up to the top
dc Vcode 3 255 4
wrdata dac_table.txt v(v_int)

* output noise and filter step at the lock code
noise v(v_int) Vcode dec 5 1k 1g
setplot previous
wrdata dac_noise.txt onoise_spectrum
setplot const
tran 2n 2.1u 0 10n
wrdata dac_step.txt v(v_int)
.endc
.end
