* Detector decision in the loop blocks with fb a set delay after the reference
.include params.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference from 50 ohm and a pad
Vreference ref_source 0 PULSE(0 {vdd} {ref_first-edge/2} {edge} {edge} {t_ref/2-edge} {t_ref})
Rreference ref_source ref_in 50
Cpad ref_in 0 300f

* loop blocks with the logic outputs held: mid-scale code, 0.2 ps kick
Xloop ref_in fb fb_b v_int v_prop vbn vbp clk_logic dec_pair1 dec_pair0
+ kick1 kick0 d7 d6 d5 d4 d3 d2 d1 d0 bypass vdd vss qpll_loop
Vd7 d7 0 {vdd}
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vbypass bypass 0 0
Vkick1 kick1 0 {vdd}
Vkick0 kick0 0 0
Xload v_int v_prop tank vdd vss control_load
Vtank tank 0 {tank}
.ic v(v_prop)={rest}

* fb pair with edges of about 60 ps through the divider's output resistance
Bfb fb_source 0 V={vdd/2}*(1+tanh(sin(2*pi*(time/t_ref-(ref_first+delay)/t_ref))/0.03))
Bfb_b fb_b_source 0 V={vdd/2}*(1-tanh(sin(2*pi*(time/t_ref-(ref_first+delay)/t_ref))/0.03))
Rfb fb_source fb 400
Rfb_b fb_b_source fb_b 400
Xsample_fb clk_logic fb vss vss vdd vdd sampled_fb sky130_fd_sc_hd__dfxtp_1

.options method=trap klu
.tran 2p {ref_first+3*t_ref} 0 5p
.meas tran decision find v(xloop.dec) at={ref_first+2.5*t_ref}
.meas tran ref_delay trig v(ref_in) val={vdd/2} rise=2 targ v(xloop.ref) val={vdd/2} rise=2
.end
