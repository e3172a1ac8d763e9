* Injector rest with the decisions alternating, kick setting 2
.include params.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference from 50 ohm and a pad
Vreference ref_source 0 PULSE(0 {vdd} {ref_first-edge/2} {edge} {edge} {t_ref/2-edge} {t_ref})
Rreference ref_source ref_in 50
Cpad ref_in 0 300f

* The blocks and wire loads of qpll_loop around the detector, without the DAC,
* so that ref, fb and dec carry the loads they have in the loop.
Xbias vbn vbp vmid vdd vss bias
Xref_buf ref_in ref ref_b vdd vss ref_buf
Xlogic_clock ref clk_logic vdd vss tspc_div2
Xdetector ref fb fb_b dec dec_b vdd vss bbpd
Xretime dec ref clk_logic dec_pair1 dec_pair0 vdd vss retime
Xinjector dec dec_b ref ref_b kick1 kick0 vmid v_prop vdd vss prop_inj
Xsample_pair1 clk_logic dec_pair1 vss vss vdd vdd sampled_pair1 sky130_fd_sc_hd__dfxtp_1
Xsample_pair0 clk_logic dec_pair0 vss vss vdd vdd sampled_pair0 sky130_fd_sc_hd__dfxtp_1
Xsample_fb clk_logic fb vss vss vdd vdd sampled_fb sky130_fd_sc_hd__dfxtp_1
Cw_ref ref vss 25f
Cw_ref_b ref_b vss 10f
Cw_fb fb vss 15f
Cw_fb_b fb_b vss 15f
Cw_dec dec vss 10f
Cw_dec_b dec_b vss 8f
Cw_clk clk_logic vss 30f
Cw_v_prop v_prop vss 20f
Cw_vmid vmid vss 15f
Cw_vbn vbn vss 40f
Cw_vbp vbp vss 40f

* 0.2 ps kick, and the varactors on the control nodes
Vkick1 kick1 0 {vdd}
Vkick0 kick0 0 0
Vint v_int 0 {v_int}
Xload v_int v_prop tank vdd vss control_load
Vtank tank 0 {tank}
.ic v(v_prop)={rest}

* fb pair with edges of about 60 ps through the divider's output resistance
* fb alternately early and late of the lock point, the swap falling mid-cycle
Vswap swap 0 PULSE(-1 1 {ref_first+lock+t_ref/2} 100p 100p {t_ref-100p} {2*t_ref})
Bfb fb_source 0 V={vdd/2}*(1+tanh(sin(2*pi*(time/t_ref-(ref_first+lock+swing*v(swap))/t_ref))/0.03))
Bfb_b fb_b_source 0 V={vdd/2}*(1-tanh(sin(2*pi*(time/t_ref-(ref_first+lock+swing*v(swap))/t_ref))/0.03))
Rfb fb_source fb 400
Rfb_b fb_b_source fb_b 400

.options method=trap klu
.tran {first_step} {stop} 0 20p
.control
run
wrdata prop_rest.txt v(v_prop) v(dec) v(ref)
.endc
.end
