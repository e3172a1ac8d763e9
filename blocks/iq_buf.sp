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
XM1 i_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=448 l=0.35 nf=224 ad=64.96 as=65.54 pd=512.96 ps=517.54 $ 224 units of 2/0.35, 32 times XM8, stays saturated at ss
XM2 ck_i_n i_gate_p i_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ steers most of the tail at 0.8 of the tank swing
XM3 ck_i_p i_gate_n i_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XM2
XR5 vdd ck_i_p vss sky130_fd_pr__res_high_po_5p73 l=18 $ 1.09k, wide for a small head mismatch
XR6 vdd ck_i_p vss sky130_fd_pr__res_high_po_5p73 l=18 $ with XR5 about 550 ohm, so the swing costs less current
XR7 vdd ck_i_n vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR5
XR8 vdd ck_i_n vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR5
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
XM4 q_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=448 l=0.35 nf=224 ad=64.96 as=65.54 pd=512.96 ps=517.54 $ as XM1
XM5 ck_q_n q_gate_p q_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XM2
XM6 ck_q_p q_gate_n q_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XM2
XR13 vdd ck_q_p vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR5
XR14 vdd ck_q_p vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR5
XR15 vdd ck_q_n vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR5
XR16 vdd ck_q_n vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR5
C11 ck_q_p vss 2f $ wire
C12 ck_q_n vss 2f $ wire

* Set the tail current from a replica of the loads
* The amplifier holds the replica's load node at 9/14 of the supply, which is
* the output common mode, so each tail carries 5/7 of the supply over one load
* at every R corner. XM7 puts XM8's drain at the voltage of the pairs' tails.
XR17 vdd replica_1 vss sky130_fd_pr__res_high_po_5p73 l=18 $ eight load strips in series, 16 times one load
XR18 replica_1 replica_2 vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR17
XR19 replica_2 replica_3 vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR17
XR20 replica_3 replica_4 vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR17
XR21 replica_4 replica_5 vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR17
XR22 replica_5 replica_6 vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR17
XR23 replica_6 replica_7 vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR17
XR24 replica_7 replica_load vss sky130_fd_pr__res_high_po_5p73 l=18 $ as XR17
XM7 replica_load replica_load replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pair's current density, 1.5 rather than 1 um for the narrow-width threshold
XM8 replica_tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 7 tail units, 1/32 of a tail for 1/16 of its load
C13 tail_bias vss 20f $ wire to both tails

* Divide the supply
XR25 vdd divider_1 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10.9k, 14 equal segments for an exact 9/14, 12 uA
XR26 divider_1 divider_2 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR27 divider_2 divider_3 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR28 divider_3 divider_4 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR29 divider_4 set_point vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR30 set_point divider_5 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR31 divider_5 divider_6 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR32 divider_6 divider_7 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR33 divider_7 divider_8 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR34 divider_8 divider_9 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR35 divider_9 divider_10 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR36 divider_10 divider_11 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR37 divider_11 divider_12 vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25
XR38 divider_12 vss vss sky130_fd_pr__res_high_po_0p35 l=10 $ as XR25

* Hold the replica at the set point
* The output stage lets tail_bias sit below the input common mode, and the
* 2 pF of tail gates on tail_bias is the dominant pole of the loop.
XM9 amplifier_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbn unit, 20 uA, also starts the loop with the bias block
XM10 amplifier_set set_point amplifier_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a small offset against the 0.64 V drop
XM11 amplifier_replica replica_load amplifier_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM10
XM12 amplifier_set amplifier_set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode
XM13 amplifier_replica amplifier_replica vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM12
XM14 amplifier_mirror amplifier_set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 1 with XM12
XM15 tail_bias amplifier_replica vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 1 with XM13, raises tail_bias when the replica sits high
XM16 amplifier_mirror amplifier_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode
XM17 tail_bias amplifier_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 to 1 with XM16

.ends iq_buf
