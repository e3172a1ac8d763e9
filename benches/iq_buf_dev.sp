* I/Q output buffer testbench
.include corner.spice
.include ../blocks/bias.sp
.include ../blocks/iq_buf.sp

.param frequency=3.75e9 tank_dc=1.2 tank_amplitude=0.3 small_amplitude=0.25
.csparam vsup={vdd}
.csparam frequency={frequency}
.csparam tank_dc={tank_dc}
.csparam small_amplitude={small_amplitude}
.options method=trap

* Supply the buffer on its own
* The PWL tables hold the supplies steady until the start-up check ramps them.
Vbuf vdd_buf 0 DC {vdd} PWL(0 {vdd} 1 {vdd})
Vbias vdd_bias 0 DC {vdd} PWL(0 {vdd} 1 {vdd})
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

* Keep the idle tail current for the start-up check
* Only the constants plot outlives an analysis, so the vector is made there.
let tail_idle = 0

* Report the quiescent current
op
let idle_ma = -1e3*i(Vbuf)
let vbn_v = v(vbn)
let tail_i_v = v(xbuf.i_tail)
let tail_q_v = v(xbuf.q_tail)
print idle_ma vbn_v tail_i_v tail_q_v

* Report the reference and the tail currents
let reference_ua = 1e6*@m.xbuf.xm8.msky130_fd_pr__nfet_01v8[id]
let tail_i_ma = 1e3*@m.xbuf.xm1.msky130_fd_pr__nfet_01v8[id]
let tail_q_ma = 1e3*@m.xbuf.xm4.msky130_fd_pr__nfet_01v8[id]
let tail_bias_v = v(xbuf.tail_bias)
let replica_error_mv = 1e3*(v(xbuf.replica_load) - v(xbuf.set_point))
print reference_ua tail_i_ma tail_q_ma tail_bias_v replica_error_mv

* Check that the pair and the tails are saturated
let pair_margin_v = @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_margin_v = @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vdsat_v = @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let output_idle_v = v(ck_i_p)
print pair_margin_v tail_margin_v tail_vdsat_v output_idle_v
let const.tail_idle = 1e-3*tail_i_ma
if pair_margin_v < 0 or tail_margin_v < 0
  echo "iq_buf_dev: FAIL pair or tail out of saturation at the operating point"
end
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

* Report the output levels and the lowest tail node
let out_low = 0
let out_high = 0
let tail_low = 0
meas tran out_low min v(ck_i_p) from=$&start to=$&stop
meas tran out_high max v(ck_i_p) from=$&start to=$&stop
meas tran tail_low min v(xbuf.i_tail) from=$&start to=$&stop
let out_common_v = (out_low + out_high)/2
print out_low out_high out_common_v tail_low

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

* Repeat the transient with a smaller tank swing
echo "iq_buf_dev: transient at 3.75 GHz, $&small_amplitude V a side"
alter @VIP[sin] = [ $&tank_dc $&small_amplitude $&frequency 0 0 90 ]
alter @VIN[sin] = [ $&tank_dc $&small_amplitude $&frequency 0 0 270 ]
alter @VQP[sin] = [ $&tank_dc $&small_amplitude $&frequency 0 0 0 ]
alter @VQN[sin] = [ $&tank_dc $&small_amplitude $&frequency 0 0 180 ]
destroy all
tran $&step $&stop 0 $&step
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
let small_swing_v = min(vecmin(i_peak), vecmin(q_peak))
let small_swing_v = min(small_swing_v, -vecmax(i_trough))
let small_swing_v = min(small_swing_v, -vecmax(q_trough))
print small_swing_v

* Ramp both supplies from zero with the tanks quiet
* The DC values go to zero as well, so that the transient starts from a dead circuit.
echo "iq_buf_dev: start-up from a supply ramp of 100 ns"
alter @VIP[sin] = [ $&tank_dc 0 $&frequency 0 0 90 ]
alter @VIN[sin] = [ $&tank_dc 0 $&frequency 0 0 270 ]
alter @VQP[sin] = [ $&tank_dc 0 $&frequency 0 0 0 ]
alter @VQN[sin] = [ $&tank_dc 0 $&frequency 0 0 180 ]
alter vbuf dc = 0
alter vbias dc = 0
alter @vbuf[pwl] = [ 0 0 10n 0 110n $&vsup ]
alter @vbias[pwl] = [ 0 0 10n 0 110n $&vsup ]
destroy all
save v(vdd_buf) v(xbuf.tail_bias) @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 1.5u 0 0.5n
let tail_current = @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[id]
let settled = 0
let tail_top = 0
let tail_bottom = 0
let start_level = 0.99*tail_idle
meas tran settled when tail_current=$&start_level cross=last
meas tran tail_top max tail_current from=1.2u to=1.5u
meas tran tail_bottom min tail_current from=1.2u to=1.5u
let start_ns = 1e9*(settled - 10n)
let start_error_pct = 100*(tail_top/tail_idle - 1)
let start_ripple_pct = 100*(tail_top - tail_bottom)/tail_top
print start_ns start_error_pct start_ripple_pct
if start_ns < 0 or start_ns > 1000 or abs(start_error_pct) > 1 or start_ripple_pct > 0.1
  echo "iq_buf_dev: FAIL reference did not start and settle from the supply ramp"
end
echo "iq_buf_dev: done"
.endc

.end
