* PLL control co-simulation link

.include corner.spice
.include stdcells.spice
.options method=trap klu

* power the cells
Vdd vdd 0 {vsup}
Vss vss 0 0

* bridge an analog input into the logic behind a flip-flop D-pin load
.subckt logic_in a d vdd vss
Xload vss a vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Abridge [a] [d] in_bridge
.ends

* bridge a logic output to the analog side through a kit buffer
.subckt logic_out d a vdd vss
Abridge [d] [dd] out_bridge
Xbuf dd vss vss vdd vdd a sky130_fd_sc_hd__buf_2
.ends

* Load an analog output with the 4.5 fF input of an inv_2. A MIM replica
* stands in because 27 inverter loads took a third of the run time.
.subckt gate_load a vdd vss
Xcap a vss sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
.ends

.model in_bridge adc_bridge in_low={0.5*vsup} in_high={0.5*vsup} rise_delay=10p fall_delay=10p
.model out_bridge dac_bridge out_low=0 out_high={vsup} out_undef={0.5*vsup} t_rise=50p t_fall=50p

* make clk_logic, 78.125 MHz from a 50 ohm source
Vclk clk_src 0 pulse(0 {vsup} 2n 100p 100p 6.3n 12.8n)
Rclk clk_src clk_in 50
Xclk1 clk_in vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_2
Xclk2 clk_b vss vss vdd vdd clk_logic sky130_fd_sc_hd__inv_2

* make fb, 156.25 MHz
Vfb fb_src 0 pulse(0 {vsup} 1n 50p 50p 3.15n 6.4n)
Rfb fb_src fb 50

* release reset at 35 ns, between clock edges
Vrst rst_src 0 pwl(0 0 35n 0 35.1n {vsup})
Rrst rst_src rst_n 50

* Drive decisions on falling clock edges: one of each to 520.5 ns, two
* zeros to 827.7 ns, two ones to 1134.9 ns, then one of each.
Vdec0 dec0_src 0 pwl(0 {vsup} 520.45n {vsup} 520.55n 0 827.65n 0 827.75n {vsup})
Vdec1 dec1_src 0 pwl(0 0 827.65n 0 827.75n {vsup} 1134.85n {vsup} 1134.95n 0)
Rdec0 dec0_src dec0 50
Rdec1 dec1_src dec1 50

* bridge the analog inputs
Xin_clk clk_logic clk_d vdd vss logic_in
Xin_rst rst_n rst_d vdd vss logic_in
Xin_dec1 dec1 dec1_d vdd vss logic_in
Xin_dec0 dec0 dec0_d vdd vss logic_in
Xin_fb fb fb_d vdd vss logic_in

* play the register bus from its vector file
Aregs [we rh a3 a2 a1 a0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] regs
.model regs d_source input_file="cosim_dev.vec"

* run the logic
Alogic [clk_d rst_d dec1_d dec0_d fb_d we rh a3 a2 a1 a0
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+ [band_d bank2_d bank1_d bank0_d mode_d
+ dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ bypass_d kick1_d kick0_d lock_d lol_d cal_fail_d
+ r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d] pll_logic
.model pll_logic d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p

* bridge the outputs
Xo_band band_d band vdd vss logic_out
Xo_bank2 bank2_d bank2 vdd vss logic_out
Xo_bank1 bank1_d bank1 vdd vss logic_out
Xo_bank0 bank0_d bank0 vdd vss logic_out
Xo_mode mode_d mode vdd vss logic_out
Xo_dac7 dac7_d dac7 vdd vss logic_out
Xo_dac6 dac6_d dac6 vdd vss logic_out
Xo_dac5 dac5_d dac5 vdd vss logic_out
Xo_dac4 dac4_d dac4 vdd vss logic_out
Xo_dac3 dac3_d dac3 vdd vss logic_out
Xo_dac2 dac2_d dac2 vdd vss logic_out
Xo_dac1 dac1_d dac1 vdd vss logic_out
Xo_dac0 dac0_d dac0 vdd vss logic_out
Xo_bypass bypass_d bypass vdd vss logic_out
Xo_kick1 kick1_d kick1 vdd vss logic_out
Xo_kick0 kick0_d kick0 vdd vss logic_out
Xo_lock lock_d lock vdd vss logic_out
Xo_lol lol_d lol vdd vss logic_out
Xo_cal_fail cal_fail_d cal_fail vdd vss logic_out
Xo_r7 r7_d r7 vdd vss logic_out
Xo_r6 r6_d r6 vdd vss logic_out
Xo_r5 r5_d r5 vdd vss logic_out
Xo_r4 r4_d r4 vdd vss logic_out
Xo_r3 r3_d r3 vdd vss logic_out
Xo_r2 r2_d r2 vdd vss logic_out
Xo_r1 r1_d r1 vdd vss logic_out
Xo_r0 r0_d r0 vdd vss logic_out

* load the outputs
Xl_band band vdd vss gate_load
Xl_bank2 bank2 vdd vss gate_load
Xl_bank1 bank1 vdd vss gate_load
Xl_bank0 bank0 vdd vss gate_load
Xl_mode mode vdd vss gate_load
Xl_dac7 dac7 vdd vss gate_load
Xl_dac6 dac6 vdd vss gate_load
Xl_dac5 dac5 vdd vss gate_load
Xl_dac4 dac4 vdd vss gate_load
Xl_dac3 dac3 vdd vss gate_load
Xl_dac2 dac2 vdd vss gate_load
Xl_dac1 dac1 vdd vss gate_load
Xl_dac0 dac0 vdd vss gate_load
Xl_bypass bypass vdd vss gate_load
Xl_kick1 kick1 vdd vss gate_load
Xl_kick0 kick0 vdd vss gate_load
Xl_lock lock vdd vss gate_load
Xl_lol lol vdd vss gate_load
Xl_cal_fail cal_fail vdd vss gate_load
Xl_r7 r7 vdd vss gate_load
Xl_r6 r6 vdd vss gate_load
Xl_r5 r5 vdd vss gate_load
Xl_r4 r4 vdd vss gate_load
Xl_r3 r3 vdd vss gate_load
Xl_r2 r2 vdd vss gate_load
Xl_r1 r1 vdd vss gate_load
Xl_r0 r0 vdd vss gate_load

.control
set num_threads=1
tran 10p 1175n 0 125p

* rebuild the codes from the buffered outputs
let vth = vdd[0] / 2
let dac_code = (dac7 gt vth) * 128 + (dac6 gt vth) * 64 + (dac5 gt vth) * 32 + (dac4 gt vth) * 16
+ + (dac3 gt vth) * 8 + (dac2 gt vth) * 4 + (dac1 gt vth) * 2 + (dac0 gt vth)
let read_byte = (r7 gt vth) * 128 + (r6 gt vth) * 64 + (r5 gt vth) * 32 + (r4 gt vth) * 16
+ + (r3 gt vth) * 8 + (r2 gt vth) * 4 + (r1 gt vth) * 2 + (r0 gt vth)
let static_word = (band gt vth) * 128 + (bank2 gt vth) * 64 + (bank1 gt vth) * 32 + (bank0 gt vth) * 16
+ + (mode gt vth) * 8 + (kick1 gt vth) * 4 + (kick0 gt vth) * 2 + (bypass gt vth)
let flag_word = (lock gt vth) + (lol gt vth) + (cal_fail gt vth)
let supply_current = -i(vdd)

* Preset the results, because a failed meas keeps the old value.
let hold_mean = -999
let hold_min = -999
let hold_max = -999
let ramp_up_a = -999
let ramp_up_b = -999
let ramp_down_c = -999
let ramp_down_d = -999
let read_dac_high = -999
let read_status_low = -999
let read_status_high = -999
let statics = -999
let flags = -999
let idd = -999

* average over whole cycles between falling edges
meas tran hold_mean avg dac_code from=264.5n to=469.3n
meas tran hold_min min dac_code from=264.5n to=469.3n
meas tran hold_max max dac_code from=264.5n to=469.3n
meas tran ramp_up_a avg dac_code from=546.1n to=648.5n
meas tran ramp_up_b avg dac_code from=725.3n to=827.7n
meas tran ramp_down_c avg dac_code from=853.3n to=955.7n
meas tran ramp_down_d avg dac_code from=1032.5n to=1134.9n
meas tran read_dac_high find read_byte at=1147.2n
meas tran read_status_low find read_byte at=1160n
meas tran read_status_high find read_byte at=1172.8n
meas tran statics find static_word at=1100n
meas tran flags max flag_word from=200n to=1170n
meas tran idd avg supply_current from=264.5n to=1134.9n

* compare with the register settings
let ramp_up = ramp_up_b - ramp_up_a
let ramp_down = ramp_down_d - ramp_down_c
let expected_ramp = 2 * 2048 / 16384 * 14
let failures = 0
if abs(hold_mean - 128.5) gt 0.05
  let failures = failures + 1
  echo "FAIL hold mean"
end
if abs(hold_min - 128) gt 0.01 or abs(hold_max - 129) gt 0.01
  let failures = failures + 1
  echo "FAIL hold range"
end
if abs(ramp_up - expected_ramp) gt 0.3
  let failures = failures + 1
  echo "FAIL ramp up"
end
if abs(ramp_down + expected_ramp) gt 0.3
  let failures = failures + 1
  echo "FAIL ramp down"
end
if abs(read_dac_high - 128) gt 0.01 or abs(read_status_low - 176) gt 0.01 or abs(read_status_high - 1) gt 0.01
  let failures = failures + 1
  echo "FAIL register read"
end
if abs(statics - 220) gt 0.01
  let failures = failures + 1
  echo "FAIL static outputs"
end
if abs(flags) gt 0.01
  let failures = failures + 1
  echo "FAIL lock flags"
end

echo "cosim_dev: hold at 128.5, mean $&hold_mean, range $&hold_min to $&hold_max"
echo "cosim_dev: two zeros over 14 cycles moved the mean by $&ramp_up (expected $&expected_ramp)"
echo "cosim_dev: two ones over 14 cycles moved the mean by $&ramp_down"
echo "cosim_dev: reads DAC high $&read_dac_high, STATUS low $&read_status_low, STATUS high $&read_status_high"
echo "cosim_dev: band bank mode kick bypass word $&statics (expected 220), lock flags $&flags"
echo "cosim_dev: supply current $&idd A"
echo "cosim_dev: failures $&failures"
if failures ne 0
  quit 1
end
quit 0
.endc

.end
