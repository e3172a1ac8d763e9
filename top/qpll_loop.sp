* Loop blocks around the oscillator
.subckt qpll_loop ref_in fb fb_b v_int v_prop vbn vbp clk_logic dec_pair1 dec_pair0
+ kick1 kick0 d7 d6 d5 d4 d3 d2 d1 d0 bypass vdd vss

* bias and reference
Xbias vbn vbp vmid vdd vss bias
Xref_buf ref_in ref ref_b vdd vss ref_buf
Xlogic_clock ref clk_logic vdd vss tspc_div2

* detector and proportional path
Xdetector ref fb fb_b dec dec_b vdd vss bbpd
Xretime dec ref clk_logic dec_pair1 dec_pair0 vdd vss retime
Xinjector dec dec_b ref ref_b kick_1 kick_0 vmid v_prop vdd vss prop_inj

* integral path
Xdac dac_7 dac_6 dac_5 dac_4 dac_3 dac_2 dac_1 dac_0 dac_bypass v_int vdd vss dac

* logic outputs through kit buffers
Xbuffer_kick1 kick1 vss vss vdd vdd kick_1 sky130_fd_sc_hd__buf_2
Xbuffer_kick0 kick0 vss vss vdd vdd kick_0 sky130_fd_sc_hd__buf_2
Xbuffer_d7 d7 vss vss vdd vdd dac_7 sky130_fd_sc_hd__buf_2
Xbuffer_d6 d6 vss vss vdd vdd dac_6 sky130_fd_sc_hd__buf_2
Xbuffer_d5 d5 vss vss vdd vdd dac_5 sky130_fd_sc_hd__buf_2
Xbuffer_d4 d4 vss vss vdd vdd dac_4 sky130_fd_sc_hd__buf_2
Xbuffer_d3 d3 vss vss vdd vdd dac_3 sky130_fd_sc_hd__buf_2
Xbuffer_d2 d2 vss vss vdd vdd dac_2 sky130_fd_sc_hd__buf_2
Xbuffer_d1 d1 vss vss vdd vdd dac_1 sky130_fd_sc_hd__buf_2
Xbuffer_d0 d0 vss vss vdd vdd dac_0 sky130_fd_sc_hd__buf_2
Xbuffer_bypass bypass vss vss vdd vdd dac_bypass sky130_fd_sc_hd__buf_2

* logic inputs loaded by kit flops
Xsample_pair1 clk_logic dec_pair1 vss vss vdd vdd sampled_pair1 sky130_fd_sc_hd__dfxtp_1
Xsample_pair0 clk_logic dec_pair0 vss vss vdd vdd sampled_pair0 sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
Cw_ref ref vss 25f
Cw_ref_b ref_b vss 10f
Cw_fb fb vss 15f
Cw_fb_b fb_b vss 15f
Cw_dec dec vss 10f
Cw_dec_b dec_b vss 8f
Cw_clk clk_logic vss 30f
Cw_v_int v_int vss 30f
Cw_v_prop v_prop vss 20f
Cw_vmid vmid vss 15f
Cw_vbn vbn vss 40f
Cw_vbp vbp vss 40f
.ends qpll_loop
