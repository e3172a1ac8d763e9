* DAC under the modulator into the varactor load
.include params.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* logic clock and held decisions; at gain 0 the integral stays on the preset
Vclock clk_logic 0 PULSE(0 {vdd} 5n 50p 50p {t_ref-50p} {2*t_ref})
Vpair1 dec_pair1 0 {vdd}
Vpair0 dec_pair0 0 0
Vfb fb 0 0

* DAC through the loop's kit buffers
Xbuffer_d7 d7 vss vss vdd vdd dac_7 sky130_fd_sc_hd__buf_2
Xbuffer_d6 d6 vss vss vdd vdd dac_6 sky130_fd_sc_hd__buf_2
Xbuffer_d5 d5 vss vss vdd vdd dac_5 sky130_fd_sc_hd__buf_2
Xbuffer_d4 d4 vss vss vdd vdd dac_4 sky130_fd_sc_hd__buf_2
Xbuffer_d3 d3 vss vss vdd vdd dac_3 sky130_fd_sc_hd__buf_2
Xbuffer_d2 d2 vss vss vdd vdd dac_2 sky130_fd_sc_hd__buf_2
Xbuffer_d1 d1 vss vss vdd vdd dac_1 sky130_fd_sc_hd__buf_2
Xbuffer_d0 d0 vss vss vdd vdd dac_0 sky130_fd_sc_hd__buf_2
Xbuffer_bypass bypass vss vss vdd vdd dac_bypass sky130_fd_sc_hd__buf_2
Xdac dac_7 dac_6 dac_5 dac_4 dac_3 dac_2 dac_1 dac_0 dac_bypass v_int vdd vss dac
Cw_v_int v_int 0 30f

* varactors that v_int drives in the core
Xload v_int v_prop_rest tank vdd vss control_load
Vtank tank 0 {tank}
Vprop v_prop_rest 0 {rest}

* logic through d_cosim
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model pll_logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p
.model host_source d_source(input_file="host.txt")
Ahost [s_rst_n s_we s_read_high s_addr3 s_addr2 s_addr1 s_addr0 s_wdata15 s_wdata14 s_wdata13 s_wdata12
+ s_wdata11 s_wdata10 s_wdata9 s_wdata8 s_wdata7 s_wdata6 s_wdata5 s_wdata4 s_wdata3 s_wdata2 s_wdata1
+ s_wdata0] host_source
Ain_clk_logic [clk_logic] [s_clk_logic] bridge_in
Ain_dec_pair1 [dec_pair1] [s_dec_pair1] bridge_in
Ain_dec_pair0 [dec_pair0] [s_dec_pair0] bridge_in
Ain_fb [fb] [s_fb] bridge_in
Alogic [s_clk_logic s_rst_n s_dec_pair1 s_dec_pair0 s_fb s_we s_read_high s_addr3 s_addr2 s_addr1 s_addr0
+ s_wdata15 s_wdata14 s_wdata13 s_wdata12 s_wdata11 s_wdata10 s_wdata9 s_wdata8 s_wdata7 s_wdata6
+ s_wdata5 s_wdata4 s_wdata3 s_wdata2 s_wdata1 s_wdata0]
+ [o_band o_bank2 o_bank1 o_bank0 o_mode o_d7 o_d6 o_d5 o_d4 o_d3 o_d2 o_d1 o_d0 o_bypass o_kick1
+ o_kick0 o_lock o_lol o_cal_fail o_rdata7 o_rdata6 o_rdata5 o_rdata4 o_rdata3 o_rdata2 o_rdata1
+ o_rdata0] pll_logic
Aout_band [o_band] [band] bridge_out
Aout_bank2 [o_bank2] [bank2] bridge_out
Aout_bank1 [o_bank1] [bank1] bridge_out
Aout_bank0 [o_bank0] [bank0] bridge_out
Aout_mode [o_mode] [mode] bridge_out
Aout_d7 [o_d7] [d7] bridge_out
Aout_d6 [o_d6] [d6] bridge_out
Aout_d5 [o_d5] [d5] bridge_out
Aout_d4 [o_d4] [d4] bridge_out
Aout_d3 [o_d3] [d3] bridge_out
Aout_d2 [o_d2] [d2] bridge_out
Aout_d1 [o_d1] [d1] bridge_out
Aout_d0 [o_d0] [d0] bridge_out
Aout_bypass [o_bypass] [bypass] bridge_out
Aout_kick1 [o_kick1] [kick1] bridge_out
Aout_kick0 [o_kick0] [kick0] bridge_out
Aout_lock [o_lock] [lock] bridge_out
Aout_lol [o_lol] [lol] bridge_out
Aout_cal_fail [o_cal_fail] [cal_fail] bridge_out
Aout_rdata7 [o_rdata7] [rdata7] bridge_out
Aout_rdata6 [o_rdata6] [rdata6] bridge_out
Aout_rdata5 [o_rdata5] [rdata5] bridge_out
Aout_rdata4 [o_rdata4] [rdata4] bridge_out
Aout_rdata3 [o_rdata3] [rdata3] bridge_out
Aout_rdata2 [o_rdata2] [rdata2] bridge_out
Aout_rdata1 [o_rdata1] [rdata1] bridge_out
Aout_rdata0 [o_rdata0] [rdata0] bridge_out

.options method=trap klu
.tran {first_step} {stop} 0 200p
.control
run
wrdata dac_mean.txt v(v_int) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
