* QVCO current heads and tap bias, beside the drawn core
* The heads feed each tank's centre tap, and the gate and source taps of the coils take their
* bias and common-mode degeneration here. Not drawn: schematic with estimated wire loads.

.subckt qvco_bias ct_i ct_q gt_i gt_q st_i st_q band vbp vdd vss

* band select inverse for the current boost
XMBP band_b band vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic level only
XMBN band_b band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic level only

* I current head
XMHi ct_i vbp vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.5 nf=90 ad=104.4 as=106.72 pd=746.1 ps=762.68 $ 180 mirror units, about 3.3 mA, starts at the highest code at ss with mismatch
XMBi hb_i vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=45 ad=53.36 as=53.36 pd=381.34 ps=381.34 $ 90 more units, the 3.75 GHz band has the lower tank resistance and gate drive
XMSi ct_i band_b hb_i vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ 50 mV drop at 1.6 mA
XCTi ct_i vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, tap decoupling

* I gate bias from its own tap
XRTi ct_i gb_i vss sky130_fd_pr__res_high_po_0p35 l=5 $ 5.9 kohm, with 14.9 kohm holds the tap near 1.1 V
XRBi gb_i vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ 14.9 kohm, 50 uA divider
XRCi gb_i gt_i vss sky130_fd_pr__res_high_po_0p69 l=3.5 $ 2.2 kohm, damps gate common mode

* I source degeneration of the tap loop
XRSi st_i vss vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ 100 ohm, three in parallel give 33 ohm of common-mode degeneration for the tap loop
XRSi2 st_i vss vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ as XRSi, 0.14 V at 4.1 mA
XRSi3 st_i vss vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ as XRSi

* Q current head
XMHq ct_q vbp vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.5 nf=90 ad=104.4 as=106.72 pd=746.1 ps=762.68 $ as XMHi
XMBq hb_q vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=45 ad=53.36 as=53.36 pd=381.34 ps=381.34 $ as XMBi
XMSq ct_q band_b hb_q vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ as XMSi
XCTq ct_q vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, tap decoupling

* Q gate bias from its own tap
XRTq ct_q gb_q vss sky130_fd_pr__res_high_po_0p35 l=5 $ 5.9 kohm, with 14.9 kohm holds the tap near 1.1 V
XRBq gb_q vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ 14.9 kohm, 50 uA divider
XRCq gb_q gt_q vss sky130_fd_pr__res_high_po_0p69 l=3.5 $ 2.2 kohm, damps gate common mode

* Q source degeneration of the tap loop
XRSq st_q vss vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ 100 ohm, three in parallel give 33 ohm of common-mode degeneration for the tap loop
XRSq2 st_q vss vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ as XRSq, 0.14 V at 4.1 mA
XRSq3 st_q vss vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ as XRSq

* wire of the head and tap nets, about 200 um of metal 2 each
C1 ct_i vss 20f $ wire
C2 ct_q vss 20f $ wire
C3 hb_i vss 5f $ wire
C4 hb_q vss 5f $ wire
C5 gt_i vss 5f $ wire
C6 gt_q vss 5f $ wire
C7 st_i vss 5f $ wire
C8 st_q vss 5f $ wire
.ends qvco_bias
