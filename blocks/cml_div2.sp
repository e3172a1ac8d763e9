* CML divide-by-2 with CMOS output
.subckt cml_div2 i_p i_n div2 vbn vdd vss

* Bias the master latch
XM1 master_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 mirror units, 0.4 mA

* Track while i_p is high
XM2 master_track i_p master_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the tail with 0.3 V on the tank, keeps gate load small
XM3 master_n slave_n master_track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switches fully on the 0.42 V latch swing
XM4 master_p slave_p master_track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM3

* Hold while i_n is high
XM5 master_hold i_n master_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM2
XM6 master_n master_p master_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ hold gain lets the divider start from a 20 mV offset at ss and 0.2 V
XM7 master_p master_n master_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM6

* Load the master
XR1 vdd master_p vss sky130_fd_pr__res_high_po_1p41 l=3.4 $ 1.06 kohm, 0.42 V swing at 0.4 mA
XR2 vdd master_n vss sky130_fd_pr__res_high_po_1p41 l=3.4 $ as XR1
C1 master_p vss 1f $ wire
C2 master_n vss 1f $ wire

* Bias the slave latch
XM8 slave_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ as XM1

* Track while i_n is high
XM9 slave_track i_n slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM2
XM10 slave_n master_p slave_track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM3
XM11 slave_p master_n slave_track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM3

* Hold while i_p is high
XM12 slave_hold i_p slave_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM2
XM13 slave_n slave_p slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM6
XM14 slave_p slave_n slave_hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM6

* Load the slave
XR3 vdd slave_p vss sky130_fd_pr__res_high_po_1p41 l=3.4 $ as XR1
XR4 vdd slave_n vss sky130_fd_pr__res_high_po_1p41 l=3.4 $ as XR1
C3 slave_p vss 2f $ wire
C4 slave_n vss 2f $ wire

* Couple the slave outputs into self-biased inverters
XC1 slave_p couple_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, over ten times the inverter gate
XC2 slave_n couple_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XC1
C5 couple_p vss 1f $ wire
C6 couple_n vss 1f $ wire
XR5 amplified_p couple_p vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 88 kohm, bias settles within 1 ns, corner far below 1.4 GHz
XR6 amplified_n couple_n vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ as XR5
XM15 amplified_p couple_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, it idles at its threshold; lvt keeps the gain at ss, 1.71 V and -40 C
XM16 amplified_p couple_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ threshold near mid-supply; lvt needs l=0.35, so w=1.5
XM17 amplified_n couple_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ loads slave_n like slave_p
XM18 amplified_n couple_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM17

* Square up the edges
XM19 square_p amplified_p vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fan-out of 2 from the first stage
XM20 square_p amplified_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XM19
XM21 square_n amplified_n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ keeps amplified_n loaded like amplified_p
XM22 square_n amplified_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XM21

* Drive the TSPC input
XM23 div2 square_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ edges under 50 ps into two inv_1 gates
XM24 div2 square_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM23
C7 div2 vss 2f $ wire

.ends cml_div2
