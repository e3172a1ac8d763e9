* CML divider, dummy and I/Q buffer testbench
.include corner.spice
.include stdcells.spice
.include ../blocks/cml_div2.sp
.include ../blocks/div_dummy.sp
.include ../blocks/iq_buf.sp

.options method=trap

* Supply each block on its own
Vdiv vdd_div 0 {vdd}
Vdummy vdd_dummy 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vload vdd_load 0 {vdd}
Vbias vdd_bias 0 {vdd}

* Make vbn from the mirror reference
* In the loop the reference is the bias block's unit current (in_ua of bias_dev),
* 13.4 uA at slow_cold and 30.1 uA at fast_hot, so set iunit to that to see the spread.
.param iunit=20u
Ibias vdd_bias vbn {iunit}
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Model the tanks as 1.2 V sines behind 300 ohm, I leading Q by 90 degrees
VIP source_i_p 0 DC 1.2 AC 0.5 SIN(1.2 0.3 3.75e9 0 0 90)
VIN source_i_n 0 DC 1.2 AC 0.5 180 SIN(1.2 0.3 3.75e9 0 0 270)
VQP source_q_p 0 DC 1.2 AC 0.5 SIN(1.2 0.3 3.75e9 0 0 0)
VQN source_q_n 0 DC 1.2 AC 0.5 180 SIN(1.2 0.3 3.75e9 0 0 180)
RIP source_i_p i_p 300
RIN source_i_n i_n 300
RQP source_q_p q_p 300
RQN source_q_n q_n 300

* Sense the current into each block input
Vsense_div_p i_p div_i_p 0
Vsense_div_n i_n div_i_n 0
Vsense_buf_i_p i_p buf_i_p 0
Vsense_buf_i_n i_n buf_i_n 0
Vsense_dummy_p q_p dummy_q_p 0
Vsense_dummy_n q_n dummy_q_n 0
Vsense_buf_q_p q_p buf_q_p 0
Vsense_buf_q_n q_n buf_q_n 0

* Place the blocks under test
Xdiv div_i_p div_i_n div2 vbn vdd_div 0 cml_div2
Xdummy dummy_q_p dummy_q_n vbn vdd_dummy 0 div_dummy
Xbuf buf_i_p buf_i_n buf_q_p buf_q_n ck_i_p ck_i_n ck_q_p ck_q_n vbn vdd_buf 0 iq_buf

* Load div2 with a TSPC input, two kit inverters
XL1 div2 0 0 vdd_load vdd_load load_1 sky130_fd_sc_hd__inv_1
XL2 div2 0 0 vdd_load vdd_load load_2 sky130_fd_sc_hd__inv_1

* Load each clock output with 100 fF
XCL1 ck_i_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCL2 ck_i_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCL3 ck_q_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCL4 ck_q_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Offset both slaves by 20 mV so that every run starts from the same small
* disturbance of the balanced operating point, which the dividers must grow.
.ic v(xdiv.slave_p)=1.59 v(xdiv.slave_n)=1.61 v(xdummy.slave_p)=1.59 v(xdummy.slave_n)=1.61

.control
set noaskquit

* Report the quiescent currents
echo "cml_dev: operating point"
op
let div_idle_ma = -1e3*i(Vdiv)
let dummy_idle_ma = -1e3*i(Vdummy)
let buf_idle_ma = -1e3*i(Vbuf)
let vbn_v = v(vbn)
print div_idle_ma dummy_idle_ma buf_idle_ma vbn_v
destroy all

* Measure the small-signal input admittance at 3.75 GHz
echo "cml_dev: small-signal input admittance at 3.75 GHz"
ac lin 1 3.75e9 3.75e9
let omega = 2*pi*3.75e9
let y_div = i(Vsense_div_p)/v(div_i_p)
let y_dummy = i(Vsense_dummy_p)/v(dummy_q_p)
let y_buf_i = i(Vsense_buf_i_p)/v(buf_i_p)
let y_buf_q = i(Vsense_buf_q_p)/v(buf_q_p)
let div_cin_ac_ff = 1e15*imag(y_div)/omega
let div_gin_ac_us = 1e6*real(y_div)
let dummy_cin_ac_ff = 1e15*imag(y_dummy)/omega
let dummy_gin_ac_us = 1e6*real(y_dummy)
let div_dummy_cin_ac_diff_ff = div_cin_ac_ff - dummy_cin_ac_ff
let div_dummy_gin_ac_diff_us = div_gin_ac_us - dummy_gin_ac_us
let buf_i_cin_ac_ff = 1e15*imag(y_buf_i)/omega
let buf_q_cin_ac_ff = 1e15*imag(y_buf_q)/omega
let buf_gin_ac_us = 1e6*real(y_buf_i)
let tank_i_cin_ac_ff = div_cin_ac_ff + buf_i_cin_ac_ff
print div_cin_ac_ff div_gin_ac_us dummy_cin_ac_ff dummy_gin_ac_us
print div_dummy_cin_ac_diff_ff div_dummy_gin_ac_diff_us
print buf_i_cin_ac_ff buf_q_cin_ac_ff buf_gin_ac_us tank_i_cin_ac_ff
destroy all

* Run at 3.75 GHz and 0.3 V with 200 steps a cycle
echo "cml_dev: transient at 3.75 GHz, 0.3 V"
let period = 1/3.75e9
let step = period/200
let start = 40*period
let stop = 60*period
tran $&step $&stop $&start $&step
let omega = 2*pi/period
let cosine = cos(omega*time)
let sine = sin(omega*time)

* Take the fundamental of each input voltage and current
let vi_cos = v(div_i_p)*cosine
let vi_sin = v(div_i_p)*sine
let vq_cos = v(dummy_q_p)*cosine
let vq_sin = v(dummy_q_p)*sine
let idiv_cos = i(Vsense_div_p)*cosine
let idiv_sin = i(Vsense_div_p)*sine
let idummy_cos = i(Vsense_dummy_p)*cosine
let idummy_sin = i(Vsense_dummy_p)*sine
let ibuf_i_cos = i(Vsense_buf_i_p)*cosine
let ibuf_i_sin = i(Vsense_buf_i_p)*sine
let ibuf_q_cos = i(Vsense_buf_q_p)*cosine
let ibuf_q_sin = i(Vsense_buf_q_p)*sine
let vi_cos_sum = 0
let vi_sin_sum = 0
let vq_cos_sum = 0
let vq_sin_sum = 0
let idiv_cos_sum = 0
let idiv_sin_sum = 0
let idummy_cos_sum = 0
let idummy_sin_sum = 0
let ibuf_i_cos_sum = 0
let ibuf_i_sin_sum = 0
let ibuf_q_cos_sum = 0
let ibuf_q_sin_sum = 0
meas tran vi_cos_sum integ vi_cos from=$&start to=$&stop
meas tran vi_sin_sum integ vi_sin from=$&start to=$&stop
meas tran vq_cos_sum integ vq_cos from=$&start to=$&stop
meas tran vq_sin_sum integ vq_sin from=$&start to=$&stop
meas tran idiv_cos_sum integ idiv_cos from=$&start to=$&stop
meas tran idiv_sin_sum integ idiv_sin from=$&start to=$&stop
meas tran idummy_cos_sum integ idummy_cos from=$&start to=$&stop
meas tran idummy_sin_sum integ idummy_sin from=$&start to=$&stop
meas tran ibuf_i_cos_sum integ ibuf_i_cos from=$&start to=$&stop
meas tran ibuf_i_sin_sum integ ibuf_i_sin from=$&start to=$&stop
meas tran ibuf_q_cos_sum integ ibuf_q_cos from=$&start to=$&stop
meas tran ibuf_q_sin_sum integ ibuf_q_sin from=$&start to=$&stop

* Convert to G and C, taking v = a cos + b sin as the phasor a - jb
let vi_norm = vi_cos_sum^2 + vi_sin_sum^2
let vq_norm = vq_cos_sum^2 + vq_sin_sum^2
let g_div = (idiv_cos_sum*vi_cos_sum + idiv_sin_sum*vi_sin_sum)/vi_norm
let c_div = (idiv_cos_sum*vi_sin_sum - idiv_sin_sum*vi_cos_sum)/vi_norm/omega
let g_buf_i = (ibuf_i_cos_sum*vi_cos_sum + ibuf_i_sin_sum*vi_sin_sum)/vi_norm
let c_buf_i = (ibuf_i_cos_sum*vi_sin_sum - ibuf_i_sin_sum*vi_cos_sum)/vi_norm/omega
let g_dummy = (idummy_cos_sum*vq_cos_sum + idummy_sin_sum*vq_sin_sum)/vq_norm
let c_dummy = (idummy_cos_sum*vq_sin_sum - idummy_sin_sum*vq_cos_sum)/vq_norm/omega
let g_buf_q = (ibuf_q_cos_sum*vq_cos_sum + ibuf_q_sin_sum*vq_sin_sum)/vq_norm
let c_buf_q = (ibuf_q_cos_sum*vq_sin_sum - ibuf_q_sin_sum*vq_cos_sum)/vq_norm/omega
let g_tank_i = g_div + g_buf_i
let g_tank_q = g_dummy + g_buf_q
let c_tank_i = c_div + c_buf_i
let c_tank_q = c_dummy + c_buf_q
let tank_amplitude_i_v = 2*sqrt(vi_norm)/(stop - start)
let tank_amplitude_q_v = 2*sqrt(vq_norm)/(stop - start)
let div_cin_ff = 1e15*c_div
let div_gin_us = 1e6*g_div
let dummy_cin_ff = 1e15*c_dummy
let dummy_gin_us = 1e6*g_dummy
let div_dummy_cin_diff_ff = div_cin_ff - dummy_cin_ff
let div_dummy_gin_diff_us = div_gin_us - dummy_gin_us
let buf_i_cin_ff = 1e15*c_buf_i
let buf_i_gin_us = 1e6*g_buf_i
let buf_q_cin_ff = 1e15*c_buf_q
let buf_q_gin_us = 1e6*g_buf_q
let tank_i_cin_ff = 1e15*c_tank_i
let tank_q_cin_ff = 1e15*c_tank_q
let tank_i_gin_us = 1e6*g_tank_i
let tank_q_gin_us = 1e6*g_tank_q
let tank_load_mismatch_pct = 100*sqrt((g_tank_i - g_tank_q)^2 + (omega*(c_tank_i - c_tank_q))^2)/sqrt(g_tank_i^2 + (omega*c_tank_i)^2)
print tank_amplitude_i_v tank_amplitude_q_v
print div_cin_ff div_gin_us dummy_cin_ff dummy_gin_us
print div_dummy_cin_diff_ff div_dummy_gin_diff_us
print buf_i_cin_ff buf_i_gin_us buf_q_cin_ff buf_q_gin_us
print tank_i_cin_ff tank_i_gin_us tank_q_cin_ff tank_q_gin_us
print tank_load_mismatch_pct

* Report supply currents and power
let div_supply = 0
let dummy_supply = 0
let buf_supply = 0
meas tran div_supply avg i(Vdiv) from=$&start to=$&stop
meas tran dummy_supply avg i(Vdummy) from=$&start to=$&stop
meas tran buf_supply avg i(Vbuf) from=$&start to=$&stop
let div_supply_ma = -1e3*div_supply
let dummy_supply_ma = -1e3*dummy_supply
let buf_supply_ma = -1e3*buf_supply
let div_power_mw = div_supply_ma*mean(v(vdd_div))
let dummy_power_mw = dummy_supply_ma*mean(v(vdd_dummy))
let buf_power_mw = buf_supply_ma*mean(v(vdd_buf))
print div_supply_ma dummy_supply_ma buf_supply_ma
print div_power_mw dummy_power_mw buf_power_mw

* Report the clock output swing
let out_i = v(ck_i_p) - v(ck_i_n)
let out_q = v(ck_q_p) - v(ck_q_n)
let buf_i_peak_v = 0
let buf_i_trough_v = 0
let buf_q_peak_v = 0
let buf_q_trough_v = 0
let buf_high_v = 0
let buf_low_v = 0
meas tran buf_i_peak_v max out_i from=$&start to=$&stop
meas tran buf_i_trough_v min out_i from=$&start to=$&stop
meas tran buf_q_peak_v max out_q from=$&start to=$&stop
meas tran buf_q_trough_v min out_q from=$&start to=$&stop
meas tran buf_high_v max v(ck_i_p) from=$&start to=$&stop
meas tran buf_low_v min v(ck_i_p) from=$&start to=$&stop
print buf_i_peak_v buf_i_trough_v buf_q_peak_v buf_q_trough_v buf_high_v buf_low_v

* Check div2 levels, edges and duty cycle
let mid = 0.5*mean(v(vdd_div))
let low_level = 0.2*mid
let high_level = 1.8*mid
let div2_high_v = 0
let div2_low_v = 0
let rise = 0
let fall = 0
let first_rise = 0
let first_fall = 0
meas tran div2_high_v max v(div2) from=$&start to=$&stop
meas tran div2_low_v min v(div2) from=$&start to=$&stop
meas tran first_rise when v(div2)=$&mid rise=1 td=$&start
meas tran first_fall when v(div2)=$&mid fall=1 td=$&first_rise
meas tran rise trig v(div2) val=$&low_level td=$&first_fall rise=1 targ v(div2) val=$&high_level td=$&first_fall rise=1
meas tran fall trig v(div2) val=$&high_level td=$&first_rise fall=1 targ v(div2) val=$&low_level td=$&first_rise fall=1
let div2_rise_ps = 1e12*rise
let div2_fall_ps = 1e12*fall
let div2_duty_pct = 50*(first_fall - first_rise)/period
print div2_high_v div2_low_v div2_rise_ps div2_fall_ps div2_duty_pct

* Compare the divider and the dummy over the cycle on an identical drive
echo "cml_dev: cml_div2 against div_dummy, same drive on both tanks"
alter @VQP[sin] = [ 1.2 0.3 3.75e9 0 0 90 ]
alter @VQN[sin] = [ 1.2 0.3 3.75e9 0 0 270 ]
destroy all
tran $&step $&stop $&start $&step
let current_difference = abs(i(Vsense_div_p) - i(Vsense_dummy_p))
let current_div = abs(i(Vsense_div_p))
let worst_difference = 0
let peak_current = 0
meas tran worst_difference max current_difference from=$&start to=$&stop
meas tran peak_current max current_div from=$&start to=$&stop
let div_input_peak_ua = 1e6*peak_current
let div_dummy_cycle_mismatch_pct = 100*worst_difference/peak_current
print div_input_peak_ua div_dummy_cycle_mismatch_pct
destroy all

* Check division over the tuning range, 50 steps a cycle, timing edges from 6 ns
foreach amplitude_mv 300 600
  foreach input_frequency 2.85e9 3.125e9 3.4e9 3.75e9 4.1e9
    let amplitude = $amplitude_mv/1000
    alter @VIP[sin] = [ 1.2 $&amplitude $input_frequency 0 0 90 ]
    alter @VIN[sin] = [ 1.2 $&amplitude $input_frequency 0 0 270 ]
    alter @VQP[sin] = [ 1.2 $&amplitude $input_frequency 0 0 0 ]
    alter @VQN[sin] = [ 1.2 $&amplitude $input_frequency 0 0 180 ]
    let step = 1/(50*$input_frequency)
    let start = 6e-9 + 4/$input_frequency
    let stop = start + 24/$input_frequency
    echo "cml_dev: division at $amplitude_mv mV, $input_frequency Hz"
    tran $&step $&stop 0 $&step
    let mid = 0.5*mean(v(vdd_div))
    let edge_1 = 0
    let edge_11 = 0
    let div_high = 0
    let div_low = 0
    meas tran edge_1 when v(div2)=$&mid rise=1 td=$&start
    meas tran edge_11 when v(div2)=$&mid rise=11 td=$&start
    meas tran div_high max v(div2) from=$&start
    meas tran div_low min v(div2) from=$&start
    let ratio = (edge_11 - edge_1)*$input_frequency/10
    let divides = (abs(ratio - 2) lt 0.02) and (div_high gt 1.8*mid) and (div_low lt 0.2*mid)
    echo "div2_cycle_ratio = $&ratio"
    echo "divides = $&divides"
    destroy all
  end
end

* Step outward from the tuning range until division fails, then bisect. The
* low edge is not monotonic at every corner, so this finds the failure nearest
* the range. The start and the ratio switch to the low edge after the first pass.
foreach amplitude_mv 300 600
  set range_edge = 4.1e9
  set step_ratio = 1.15
  foreach direction fmax fmin
    set good = $range_edge
    set bad = 0
    repeat 12
      if $bad eq 0
        let trial = $good*$step_ratio
      else
        let trial = sqrt($good*$bad)
      end
      let amplitude = $amplitude_mv/1000
      alter @VIP[sin] = [ 1.2 $&amplitude $&trial 0 0 90 ]
      alter @VIN[sin] = [ 1.2 $&amplitude $&trial 0 0 270 ]
      alter @VQP[sin] = [ 1.2 $&amplitude $&trial 0 0 0 ]
      alter @VQN[sin] = [ 1.2 $&amplitude $&trial 0 0 180 ]
      let step = 1/(50*trial)
      let start = 6e-9 + 4/trial
      let stop = start + 24/trial
      echo "cml_dev: $direction search at $amplitude_mv mV, $&trial Hz"
      tran $&step $&stop 0 $&step
      let mid = 0.5*mean(v(vdd_div))
      let edge_1 = 0
      let edge_11 = 0
      let div_high = 0
      let div_low = 0
      meas tran edge_1 when v(div2)=$&mid rise=1 td=$&start
      meas tran edge_11 when v(div2)=$&mid rise=11 td=$&start
      meas tran div_high max v(div2) from=$&start
      meas tran div_low min v(div2) from=$&start
      let ratio = (edge_11 - edge_1)*trial/10
      let divides = (abs(ratio - 2) lt 0.02) and (div_high gt 1.8*mid) and (div_low lt 0.2*mid)
      if divides
        set good = "$&trial"
      else
        set bad = "$&trial"
      end
      destroy all
    end
    let found_ghz = $good/1e9
    let failed_ghz = $bad/1e9
    echo "div2_{$direction}_{$amplitude_mv}mv_ghz = $&found_ghz"
    echo "div2_{$direction}_{$amplitude_mv}mv_fails_ghz = $&failed_ghz"
    set range_edge = 2.85e9
    set step_ratio = 0.8
  end
end
.endc
.end
