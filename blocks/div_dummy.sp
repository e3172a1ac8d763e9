* Divider load replica for the Q tank
.subckt div_dummy q_p q_n vbn vdd vss

* Copy both latches of cml_div2 and let the copy divide, its output unused.
* The clock pair drains swing with the latch state. With the upper pairs held
* static, the input current missed that of cml_div2 by 8% of its peak.

* Bias the master copy
XM1 master_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ same tail as cml_div2, 0.4 mA

* Track while q_p is high
XM2 master_track q_p master_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock pair of cml_div2
XM3 master_n slave_n master_track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ data pair of cml_div2
XM4 master_p slave_p master_track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM3

* Hold while q_n is high
XM5 master_hold q_n master_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM2
XM6 master_n master_p master_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ latch pair of cml_div2
XM7 master_p master_n master_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM6

* Load the master copy
XR1 vdd master_p vss sky130_fd_pr__res_high_po_1p41 l=3.4 $ 1.06 kohm as in cml_div2
XR2 vdd master_n vss sky130_fd_pr__res_high_po_1p41 l=3.4 $ as XR1
C1 master_p vss 1f $ wire
C2 master_n vss 1f $ wire

* Bias the slave copy
XM8 slave_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ as XM1

* Track while q_n is high
XM9 slave_track q_n slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM2
XM10 slave_n master_p slave_track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM3
XM11 slave_p master_n slave_track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM3

* Hold while q_p is high
XM12 slave_hold q_p slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM2
XM13 slave_n slave_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM6
XM14 slave_p slave_n slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM6

* Load the slave copy
XR3 vdd slave_p vss sky130_fd_pr__res_high_po_1p41 l=3.4 $ as XR1
XR4 vdd slave_n vss sky130_fd_pr__res_high_po_1p41 l=3.4 $ as XR1
C3 slave_p vss 2f $ wire
C4 slave_n vss 2f $ wire

.ends div_dummy
