* Quadrature CML output buffers
.subckt iq_buf i_p i_n q_p q_n ck_i_p ck_i_n ck_q_p ck_q_n vbn vdd vss

* Buffer the I tank
XM1 i_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38 $ 120 mirror units, 2.2 mA at a 0.31 V tail
XM2 ck_i_n i_p i_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ near full steering at 0.3 V, about 17 fF on the tank
XM3 ck_i_p i_n i_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM2
XR1 vdd ck_i_p vss sky130_fd_pr__res_high_po_2p85 l=1.6 $ about 320 ohm, 0.7 V drop, a 33 ps pole with 100 fF and 0.53 V out with low R
XR2 vdd ck_i_n vss sky130_fd_pr__res_high_po_2p85 l=1.6 $ as XR1
C1 ck_i_p vss 2f $ wire
C2 ck_i_n vss 2f $ wire

* Buffer the Q tank
XM4 q_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38 $ as XM1
XM5 ck_q_n q_p q_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM2
XM6 ck_q_p q_n q_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM2
XR3 vdd ck_q_p vss sky130_fd_pr__res_high_po_2p85 l=1.6 $ as XR1
XR4 vdd ck_q_n vss sky130_fd_pr__res_high_po_2p85 l=1.6 $ as XR1
C3 ck_q_p vss 2f $ wire
C4 ck_q_n vss 2f $ wire

.ends iq_buf
