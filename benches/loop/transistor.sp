* Whole loop on transistors
.include params.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference from 50 ohm and a pad
Vreference ref_source 0 PULSE(0 {vdd} {ref_first-edge/2} {edge} {edge} {t_ref/2-edge} {t_ref})
Rreference ref_source ref_in 50
Cpad ref_in 0 300f

* loop and oscillator, outputs loaded by the next stage
Xpll ref_in ck_i_p ck_i_n ck_q_p ck_q_n clk_logic dec_pair1 dec_pair0 fb
+ kick1 kick0 d7 d6 d5 d4 d3 d2 d1 d0 bypass band mode bank2 bank1 bank0 vdd vss qpll
Cload_i_p ck_i_p 0 100f
Cload_i_n ck_i_n 0 100f
Cload_q_p ck_q_p 0 100f
Cload_q_n ck_q_n 0 100f

* v_int and v_prop held through 100 ohm while the tanks settle from their start, let go over 1 ns
Vclamp clamp 0 PWL(0 1 {release} 1 {release+1n} 0)
Bhold_int xpll.v_int 0 I={v(clamp)*(v(xpll.v_int)-v_int_hold)/100}
Bhold_prop xpll.v_prop 0 I={v(clamp)*(v(xpll.v_prop)-v(xpll.xloop.vmid))/100}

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
.tran {first_step} {stop} 0 {max_step}
.control
run
wrdata transistor.txt v(xpll.xloop.ref) v(fb) v(xpll.fb_b) v(xpll.i_p) v(xpll.i_n) i(vdd)
+ v(xpll.v_prop) v(xpll.xloop.vmid) v(xpll.xloop.dec) v(xpll.v_int)
.endc
.end
