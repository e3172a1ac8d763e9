* Quadrature CML output buffers
.subckt iq_buf i_p i_n q_p q_n ck_i_p ck_i_n ck_q_p ck_q_n vbn vdd vss

* Couple the I tank
XC1 i_gate_p i_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, 0.8 of the tank swing reaches the gate
XC2 i_gate_n i_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as XC1
C1 i_p vss 2f $ wire
C2 i_n vss 2f $ wire
C3 i_gate_p vss 6f $ wire
C4 i_gate_n vss 6f $ wire

* Bias each gate from its own drain
* Each gate takes its DC level from the averaged drain that it drives, which
* cancels most of the pair and load offsets that would pull the two edges of
* a clock apart. The loop settles within a few nanoseconds of start-up.
XR1 i_servo_p ck_i_n vss sky130_fd_pr__res_high_po_0p35 l=8 $ 8.9k, with XR3 and XC3 keeps the clock off the gate
XR2 i_servo_n ck_i_p vss sky130_fd_pr__res_high_po_0p35 l=8 $ as XR1
XR3 i_gate_p i_servo_p vss sky130_fd_pr__res_high_po_0p35 l=8 $ as XR1
XR4 i_gate_n i_servo_n vss sky130_fd_pr__res_high_po_0p35 l=8 $ as XR1
XC3 i_servo_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF
XC4 i_servo_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as XC3

* Buffer the I tank
XM1 i_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=232 l=0.5 nf=116 ad=33.64 as=34.22 pd=265.64 ps=270.22 $ 116 mirror units, 2.3 mA and 8.4 mW at tt
XM2 ck_i_n i_gate_p i_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ steers most of the tail at 0.8 of the tank swing
XM3 ck_i_p i_gate_n i_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XM2
XR5 vdd ck_i_p vss sky130_fd_pr__res_high_po_5p73 l=10.2 $ 650 ohm, wide for a small head mismatch
XR6 vdd ck_i_p vss sky130_fd_pr__res_high_po_5p73 l=10.2 $ with XR5 about 320 ohm
XR7 vdd ck_i_n vss sky130_fd_pr__res_high_po_5p73 l=10.2 $ as XR5
XR8 vdd ck_i_n vss sky130_fd_pr__res_high_po_5p73 l=10.2 $ as XR5
C5 ck_i_p vss 2f $ wire
C6 ck_i_n vss 2f $ wire

* Couple the Q tank
XC5 q_gate_p q_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as XC1
XC6 q_gate_n q_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as XC1
C7 q_p vss 2f $ wire
C8 q_n vss 2f $ wire
C9 q_gate_p vss 6f $ wire
C10 q_gate_n vss 6f $ wire

* Bias each Q gate from its own drain
XR9 q_servo_p ck_q_n vss sky130_fd_pr__res_high_po_0p35 l=8 $ as XR1
XR10 q_servo_n ck_q_p vss sky130_fd_pr__res_high_po_0p35 l=8 $ as XR1
XR11 q_gate_p q_servo_p vss sky130_fd_pr__res_high_po_0p35 l=8 $ as XR1
XR12 q_gate_n q_servo_n vss sky130_fd_pr__res_high_po_0p35 l=8 $ as XR1
XC7 q_servo_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as XC3
XC8 q_servo_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as XC3

* Buffer the Q tank
XM4 q_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=232 l=0.5 nf=116 ad=33.64 as=34.22 pd=265.64 ps=270.22 $ as XM1
XM5 ck_q_n q_gate_p q_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XM2
XM6 ck_q_p q_gate_n q_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XM2
XR13 vdd ck_q_p vss sky130_fd_pr__res_high_po_5p73 l=10.2 $ as XR5
XR14 vdd ck_q_p vss sky130_fd_pr__res_high_po_5p73 l=10.2 $ as XR5
XR15 vdd ck_q_n vss sky130_fd_pr__res_high_po_5p73 l=10.2 $ as XR5
XR16 vdd ck_q_n vss sky130_fd_pr__res_high_po_5p73 l=10.2 $ as XR5
C11 ck_q_p vss 2f $ wire
C12 ck_q_n vss 2f $ wire

.ends iq_buf
