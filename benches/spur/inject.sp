* Detector and proportional path with the reference buffer

* The spur bench writes params.sp beside the deck: the corner, the cells and
* the value of every parameter below.
.include params.sp

* supplies
Vdd vdd 0 {vsup}
Vss vss 0 0

* reference from 50 ohm and a pad
Vreference ref_source 0 PULSE(0 {vsup} {first_ref-edge/2} {edge} {edge} {period/2-edge} {period})
Rreference ref_source ref_in 50
Cpad ref_in 0 300f
Xbuffer ref_in ref ref_b vdd vss ref_buf

* divided clock from the TSPC output resistance, fb_delay after the reference source
Vfb fb_source 0 PULSE(0 {vsup} {first_ref+fb_delay-fb_edge/2} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
Vfb_b fb_b_source 0 PULSE({vsup} 0 {first_ref+fb_delay-fb_edge/2} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
Rfb fb_source fb 400
Rfb_b fb_b_source fb_b 400

* blocks under test
Xdetector ref fb fb_b dec dec_b vdd vss bbpd
Xinjector dec dec_b ref ref_b kick_1 kick_0 vmid v_prop vdd vss prop_inj
Xbias vbn vbp vmid vdd vss bias

* their other loads in the loop
Xretime dec ref clk_logic dec_pair1 dec_pair0 vdd vss retime
Xlogic_clock ref clk_logic vdd vss tspc_div2
Xbuffer_kick1 kick1 vss vss vdd vdd kick_1 sky130_fd_sc_hd__buf_2
Xbuffer_kick0 kick0 vss vss vdd vdd kick_0 sky130_fd_sc_hd__buf_2
Vkick1 kick1 0 {kick1_level}
Vkick0 kick0 0 {kick0_level}
Xload v_int v_prop tank vdd vss control_load
Vint v_int 0 {v_int}
Vtank tank 0 {tank}
Xsample_pair1 clk_logic dec_pair1 vss vss vdd vdd sampled_pair1 sky130_fd_sc_hd__dfxtp_1
Xsample_pair0 clk_logic dec_pair0 vss vss vdd vdd sampled_pair0 sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
Cw_ref ref 0 25f
Cw_ref_b ref_b 0 10f
Cw_fb fb 0 15f
Cw_fb_b fb_b 0 15f
Cw_dec dec 0 10f
Cw_dec_b dec_b 0 8f
Cw_clk clk_logic 0 30f
Cw_v_prop v_prop 0 20f
Cw_vmid vmid 0 15f

* v_prop has no DC path of its own, since the leak is switched
.ic v(v_prop)={vsup/2}
.nodeset v(vmid)={vsup/2}
.options method=trap klu
.csparam stop={stop}
.tran {first_step} {stop} 0 {max_step}

.control
run
meas tran decision find v(dec) at=$&stop
wrdata inject.txt v(v_prop) v(vmid) v(dec) v(xload.vp_i)
.endc
.end
