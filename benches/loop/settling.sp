* Settling run with a behavioural oscillator and dividers
.include params.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference from 50 ohm and a pad
Vreference ref_source 0 PULSE(0 {vdd} {ref_first-edge/2} {edge} {edge} {t_ref/2-edge} {t_ref})
Rreference ref_source ref_in 50
Cpad ref_in 0 300f

* loop blocks on transistors
Xloop ref_in fb fb_b v_int v_prop vbn vbp clk_logic dec_pair1 dec_pair0
+ kick1 kick0 d7 d6 d5 d4 d3 d2 d1 d0 bypass vdd vss qpll_loop

* oscillator phase in excess cycles, from the tuning fitted at this corner about v_lock
Cphase phase 0 1
Rphase phase 0 1e12
Bphase 0 phase I=u(time)*(((a3*(v(v_int)-v_lock)+a2)*(v(v_int)-v_lock)+a1)*(v(v_int)-v_lock)+a0
+ +k_prop*(v(v_prop)-rest))

* phase that the proportional path alone adds
Cprop prop_phase 0 1
Rprop prop_phase 0 1e12
Bprop 0 prop_phase I=u(time)*k_prop*(v(v_prop)-rest)

* divided clock pair after the divider delay, through the divider's output resistance
Bfb fb_source 0 V={vdd/2}*(1+tanh(sin(2*pi*(f_ref*(time-divider_delay)+v(phase)/divide-phase_offset))/0.03))
Bfb_b fb_b_source 0 V={vdd/2}*(1-tanh(sin(2*pi*(f_ref*(time-divider_delay)+v(phase)/divide-phase_offset))/0.03))
Rfb fb_source fb 400
Rfb_b fb_b_source fb_b 400
Xsample_fb clk_logic fb vss vss vdd vdd sampled_fb sky130_fd_sc_hd__dfxtp_1

* varactors that the control nodes drive in the core
Xload v_int v_prop tank vdd vss control_load
Vtank tank 0 {tank}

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

* With 100 ps steps the detector's decision near lock turned on where the time points fell.
* The corners of this unconnected source, 150 to 330 ps after each reference edge, shorten the
* steps around the decision.
Vgrid grid 0 PULSE(0 1 {ref_first+150p} 20p 20p 140p {t_ref})
Rgrid grid 0 1k

.options method=trap klu
* A largest step of 400 ps slowed the kick's slew by a third at ff.
.tran {first_step} {stop} 0 100p
.control
run
wrdata settling.txt v(phase) v(prop_phase) v(v_int) v(v_prop) v(xloop.dec) v(kick1) v(kick0)
+ v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
