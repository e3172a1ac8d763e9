* scrim-quad top level
.subckt oscillator v_int v_prop i_p i_n q_p q_n div2 ck_i_p ck_i_n ck_q_p ck_q_n
+ vbn vbp band bank2 bank1 bank0 vdd vss

* oscillator and its tank loads
Xqvco i_p i_n q_p q_n v_int v_prop band_k bank_2 bank_1 bank_0 vbp vdd vss qvco
Xdivider i_p i_n div2 vbn vdd vss cml_div2
Xdummy q_p q_n vbn vdd vss div_dummy
Xoutput i_p i_n q_p q_n ck_i_p ck_i_n ck_q_p ck_q_n vbn vdd vss iq_buf

* logic outputs through kit buffers
Xbuffer_band band vss vss vdd vdd band_k sky130_fd_sc_hd__buf_2
Xbuffer_bank2 bank2 vss vss vdd vdd bank_2 sky130_fd_sc_hd__buf_2
Xbuffer_bank1 bank1 vss vss vdd vdd bank_1 sky130_fd_sc_hd__buf_2
Xbuffer_bank0 bank0 vss vss vdd vdd bank_0 sky130_fd_sc_hd__buf_2

* estimated wire loads
Cw_i_p i_p vss 12f
Cw_i_n i_n vss 12f
Cw_q_p q_p vss 12f
Cw_q_n q_n vss 12f
Cw_band band_k vss 30f
.ends oscillator

.subckt oscillator_chain v_int v_prop i_p i_n q_p q_n fb fb_b div2 ck_i_p ck_i_n ck_q_p ck_q_n
+ vbn vbp band mode bank2 bank1 bank0 vdd vss
Xoscillator v_int v_prop i_p i_n q_p q_n div2 ck_i_p ck_i_n ck_q_p ck_q_n
+ vbn vbp band bank2 bank1 bank0 vdd vss oscillator
Xfeedback div2 mode_k fb fb_b vdd vss tspc_div
Xbuffer_mode mode vss vss vdd vdd mode_k sky130_fd_sc_hd__buf_2
Cw_div2 div2 vss 10f
.ends oscillator_chain

.subckt qpll ref_in ck_i_p ck_i_n ck_q_p ck_q_n clk_logic dec_pair1 dec_pair0 fb
+ kick1 kick0 d7 d6 d5 d4 d3 d2 d1 d0 bypass band mode bank2 bank1 bank0 vdd vss

Xloop ref_in fb fb_b v_int v_prop vbn vbp clk_logic dec_pair1 dec_pair0
+ kick1 kick0 d7 d6 d5 d4 d3 d2 d1 d0 bypass vdd vss qpll_loop
Xchain v_int v_prop i_p i_n q_p q_n fb fb_b div2 ck_i_p ck_i_n ck_q_p ck_q_n
+ vbn vbp band mode bank2 bank1 bank0 vdd vss oscillator_chain

* fb into the logic, loaded by a kit flop
Xsample_fb clk_logic fb vss vss vdd vdd sampled_fb sky130_fd_sc_hd__dfxtp_1
.ends qpll
