* I/Q output buffer testbench
.include corner.spice
.include ../blocks/bias.sp
.include ../blocks/iq_buf.sp

.param frequency=3.75e9 tank_dc=1.2 tank_amplitude=0.3
.options method=trap

* Supply the buffer on its own
Vbuf vdd_buf 0 {vdd}
Vbias vdd_bias 0 {vdd}
Xbias vbn vbp vmid vdd_bias 0 bias

* Model the tanks as sines behind 300 ohm, I leading Q by 90 degrees
VIP source_i_p 0 DC {tank_dc} AC 0.5 SIN({tank_dc} {tank_amplitude} {frequency} 0 0 90)
VIN source_i_n 0 DC {tank_dc} AC 0.5 180 SIN({tank_dc} {tank_amplitude} {frequency} 0 0 270)
VQP source_q_p 0 DC {tank_dc} AC 0.5 SIN({tank_dc} {tank_amplitude} {frequency} 0 0 0)
VQN source_q_n 0 DC {tank_dc} AC 0.5 180 SIN({tank_dc} {tank_amplitude} {frequency} 0 0 180)
RIP source_i_p i_p 300
RIN source_i_n i_n 300
RQP source_q_p q_p 300
RQN source_q_n q_n 300

* Sense the current into each buffer input
Vsense_i_p i_p buf_i_p 0
Vsense_i_n i_n buf_i_n 0
Vsense_q_p q_p buf_q_p 0
Vsense_q_n q_n buf_q_n 0

Xbuf buf_i_p buf_i_n buf_q_p buf_q_n ck_i_p ck_i_n ck_q_p ck_q_n vbn vdd_buf 0 iq_buf

* Load each clock output with 100 fF
XCL1 ck_i_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCL2 ck_i_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCL3 ck_q_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCL4 ck_q_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.control
set noaskquit
echo "iq_buf_dev: corner $corner"

* Report the quiescent current
op
let idle_ma = -1e3*i(Vbuf)
let vbn_v = v(vbn)
let tail_i_v = v(xbuf.i_tail)
let tail_q_v = v(xbuf.q_tail)
print idle_ma vbn_v tail_i_v tail_q_v
destroy all

* Measure the small-signal input admittance at 3.75 GHz
ac lin 1 3.75e9 3.75e9
let omega = 2*pi*3.75e9
let cin_ac_i_ff = 1e15*imag(i(Vsense_i_p)/v(buf_i_p))/omega
let cin_ac_q_ff = 1e15*imag(i(Vsense_q_p)/v(buf_q_p))/omega
let gin_ac_us = 1e6*real(i(Vsense_i_p)/v(buf_i_p))
print cin_ac_i_ff cin_ac_q_ff gin_ac_us
destroy all

* Run 60 cycles at 200 steps a cycle and judge the last 20
echo "iq_buf_dev: transient at 3.75 GHz"
let period = 1/3.75e9
let step = period/200
let start = 40*period
let stop = 60*period
tran $&step $&stop 0 $&step
let omega = 2*pi/period
let cosine = cos(omega*time)
let sine = sin(omega*time)

* Take the fundamental of the input voltage and current
let v_cos = v(buf_i_p)*cosine
let v_sin = v(buf_i_p)*sine
let i_cos = i(Vsense_i_p)*cosine
let i_sin = i(Vsense_i_p)*sine
let v_cos_sum = 0
let v_sin_sum = 0
let i_cos_sum = 0
let i_sin_sum = 0
meas tran v_cos_sum integ v_cos from=$&start to=$&stop
meas tran v_sin_sum integ v_sin from=$&start to=$&stop
meas tran i_cos_sum integ i_cos from=$&start to=$&stop
meas tran i_sin_sum integ i_sin from=$&start to=$&stop

* Convert to G and C, taking v = a cos + b sin as the phasor a - jb
let v_norm = v_cos_sum^2 + v_sin_sum^2
let cin_ff = 1e15*(i_cos_sum*v_sin_sum - i_sin_sum*v_cos_sum)/v_norm/omega
let gin_us = 1e6*(i_cos_sum*v_cos_sum + i_sin_sum*v_sin_sum)/v_norm
let tank_amplitude_v = 2*sqrt(v_norm)/(stop - start)
print tank_amplitude_v cin_ff gin_us

* Report supply current and power
let supply = 0
meas tran supply avg i(Vbuf) from=$&start to=$&stop
let supply_ma = -1e3*supply
let power_mw = supply_ma*mean(v(vdd_buf))
print supply_ma power_mw

* Report the clock output swing
let out_i = v(ck_i_p) - v(ck_i_n)
let out_q = v(ck_q_p) - v(ck_q_n)
let i_peak = 0
let i_trough = 0
let q_peak = 0
let q_trough = 0
meas tran i_peak max out_i from=$&start to=$&stop
meas tran i_trough min out_i from=$&start to=$&stop
meas tran q_peak max out_q from=$&start to=$&stop
meas tran q_trough min out_q from=$&start to=$&stop
let swing_v = min(vecmin(i_peak), vecmin(q_peak))
let swing_v = min(swing_v, -vecmax(i_trough))
let swing_v = min(swing_v, -vecmax(q_trough))
print i_peak i_trough q_peak q_trough swing_v

* Check the lag of Q behind I on both edges
let i_rise = 0
let i_fall = 0
let q_rise = 0
let q_fall = 0
meas tran i_rise when out_i=0 rise=1 td=$&start
meas tran q_rise when out_q=0 rise=1 td=$&i_rise
meas tran i_fall when out_i=0 fall=1 td=$&start
meas tran q_fall when out_q=0 fall=1 td=$&i_fall
let lag_rise_deg = 360*(q_rise - i_rise)/period
let lag_fall_deg = 360*(q_fall - i_fall)/period
print lag_rise_deg lag_fall_deg

* Judge
if swing_v < 0.5
  echo "iq_buf_dev: FAIL output below 0.5 V differential peak"
end
if power_mw > 9
  echo "iq_buf_dev: FAIL supply above 9 mW"
end
if abs(lag_rise_deg - 90) > 1 or abs(lag_fall_deg - 90) > 1
  echo "iq_buf_dev: FAIL lag more than 1 degree from 90 without mismatch"
end
echo "iq_buf_dev: done"
.endc

.end
