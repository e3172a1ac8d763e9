* Beta-multiplier bias and mid reference
.subckt bias vbn vbp vmid vdd vss

* Set the core current
XMN1 a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbn unit, 20 uA
XMN2 b a s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units, ratio 4 to MN1
XRS s2 vss vss sky130_fd_pr__res_high_po_1p41 l=17.8 $ 4.38k sets 20.7 uA in the core
XMP3 b b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one vbp unit
XMP4 a b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one vbp unit, 1 to 1 with MP3

* Start the core from zero current
* MS3 sinks current from b until MS2 sees the core running and pulls s low.
XMS1 s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 1.4 uA once started
XMS2 s a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers MS1 once a is up
XMS3 b s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start current, off in operation

* Copy the core to the output diodes
* Each diode has four units at unit current density, so it drives 2 pF of
* mirror gates with 0.6 to 0.75 mS.
XMP5 vbn b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units, 80 uA into MN6
XMN6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four vbn units
XMN7 vbp a vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 nf=4 ad=1.218 as=1.827 pd=9.56 ps=14.34 $ 2.1 um fingers trim the vbp unit to 20 uA
XMP8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four vbp units

* Halve the supply
XRM1 vdd vmid vss sky130_fd_pr__res_high_po_1p41 l=32 $ 7.65k, 3.8k seen from vmid
XRM2 vmid vss vss sky130_fd_pr__res_high_po_1p41 l=32 $ 7.65k
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF holds vmid against kicks through the leak
.ends bias
