* Dual-band QVCO active core, the drawn cell
* The pairs, their source and gate MIMs, the bank, the varactor groups with their references and
* the winding switches. The current heads and the bias dividers of the taps are in qvco_bias.

.subckt qvco_core d_i_p d_i_n d_q_p d_q_n g_i_p g_i_n g_q_p g_q_n sw_i_a sw_i_b sw_q_a sw_q_b
+ ct_i ct_q s_i_p s_i_n s_q_p s_q_n v_int v_prop band bank2 bank1 bank0 vdd vss

* I pair
XMip d_i_p g_i_p s_i_p vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ carries 2 mA from a tap near 1.2 V, leaves the head in saturation at ss
XMin d_i_n g_i_n s_i_n vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ carries 2 mA from a tap near 1.2 V, leaves the head in saturation at ss

* I source capacitors
XCSip s_i_p vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF, with the choke resonates near 1.5 GHz, well below the band
XCSin s_i_n vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF, with the choke resonates near 1.5 GHz, well below the band

* I gate capacitors
XCGip g_i_p vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 0.09 pF, gate-side tank capacitance beside the pair's own
XCGin g_i_n vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 0.09 pF, gate-side tank capacitance beside the pair's own

* I bank, bit set connects its capacitor
XCK0ip d_i_p x0_i_p sky130_fd_pr__cap_mim_m3_1 w=3.88 l=3.88 $ 33.1 fF, LSB near 1.5 % of f
XMK0ip x0_i_p bank0 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 nf=2 ad=1.96 as=3.91 pd=14.08 ps=28.16 $ Ron 53 ohm, Q near 24 on 33.1 fF at 3.75 GHz
XRK0ip x0_i_p ct_i vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK0in d_i_n x0_i_n sky130_fd_pr__cap_mim_m3_1 w=3.88 l=3.88 $ 33.1 fF, LSB near 1.5 % of f
XMK0in x0_i_n bank0 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 nf=2 ad=1.96 as=3.91 pd=14.08 ps=28.16 $ Ron 53 ohm, Q near 24 on 33.1 fF at 3.75 GHz
XRK0in x0_i_n ct_i vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK1ip d_i_p x1_i_p sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 $ 66 fF, twice the LSB
XMK1ip x1_i_p bank1 vss vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=4 ad=3.91 as=5.87 pd=28.16 ps=42.24 $ Ron 27 ohm, scaled with its capacitor
XRK1ip x1_i_p ct_i vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK1in d_i_n x1_i_n sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 $ 66 fF, twice the LSB
XMK1in x1_i_n bank1 vss vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=4 ad=3.91 as=5.87 pd=28.16 ps=42.24 $ Ron 27 ohm, scaled with its capacitor
XRK1in x1_i_n ct_i vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK2ip d_i_p x2_i_p sky130_fd_pr__cap_mim_m3_1 w=7.95 l=7.95 $ 132 fF, four times the LSB
XMK2ip x2_i_p bank2 vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=8 ad=7.83 as=9.79 pd=56.32 ps=70.4 $ Ron 13 ohm, scaled with its capacitor
XRK2ip x2_i_p ct_i vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK2in d_i_n x2_i_n sky130_fd_pr__cap_mim_m3_1 w=7.95 l=7.95 $ 132 fF, four times the LSB
XMK2in x2_i_n bank2 vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=8 ad=7.83 as=9.79 pd=56.32 ps=70.4 $ Ron 13 ohm, scaled with its capacitor
XRK2in x2_i_n ct_i vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level

* I varactors, frequency rises with v_int and v_prop
XRIi v_int vi_i vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, keeps tank common mode off the DAC
XRPi v_prop vp_i vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, 0.2 ns with the varactor
XVPip d_i_p vp_i vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 vm=2 $ 2 fingers through the model's own vm, 22 MHz/V at 0.9 V
XVPin d_i_n vp_i vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 vm=2 $ 2 fingers through the model's own vm, 22 MHz/V at 0.9 V

* I integral groups, each coupled to the tank and biased from its own reference
* The C-V steps of the four groups fall near v_int 0.25, 0.6, 1.0 and 1.4 V, so their sum
* tunes almost linearly and keeps its range when the varactor threshold moves with the corner.
* Note that a shift of the tap at start-up recharges the group nodes through the bias
* resistors, which takes about 25 ns.
XCI1ip d_i_p int1_i_p sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI1ip int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ 24 fingers, steps near v_int 0.25 V
XRI1ip int1_i_p ref1 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI1in d_i_n int1_i_n sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI1in int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ 24 fingers, steps near v_int 0.25 V
XRI1in int1_i_n ref1 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI2ip d_i_p int2_i_p sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI2ip int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20 $ 20 fingers, steps near v_int 0.6 V
XRI2ip int2_i_p ref2 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI2in d_i_n int2_i_n sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI2in int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20 $ 20 fingers, steps near v_int 0.6 V
XRI2in int2_i_n ref2 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI3ip d_i_p int3_i_p sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI3ip int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20 $ 20 fingers, steps near v_int 1.0 V
XRI3ip int3_i_p ref3 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI3in d_i_n int3_i_n sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI3in int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20 $ 20 fingers, steps near v_int 1.0 V
XRI3in int3_i_n ref3 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI4ip d_i_p int4_i_p sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI4ip int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ 24 fingers, steps near v_int 1.4 V
XRI4ip int4_i_p ref4 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI4in d_i_n int4_i_n sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI4in int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ 24 fingers, steps near v_int 1.4 V
XRI4in int4_i_n ref4 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code

* I winding switch
XMWi sw_i_a band sw_i_b vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ Ron 3 ohm, small against the 17 ohm loss of the winding
XRWAi sw_i_a vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, DC path for the floating winding
XRWBi sw_i_b vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, DC path for the floating winding

* Q pair
XMqp d_q_p g_q_p s_q_p vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ carries 2 mA from a tap near 1.2 V, leaves the head in saturation at ss
XMqn d_q_n g_q_n s_q_n vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ carries 2 mA from a tap near 1.2 V, leaves the head in saturation at ss

* Q source capacitors
XCSqp s_q_p vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF, with the choke resonates near 1.5 GHz, well below the band
XCSqn s_q_n vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 $ 2 pF, with the choke resonates near 1.5 GHz, well below the band

* Q gate capacitors
XCGqp g_q_p vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 0.09 pF, gate-side tank capacitance beside the pair's own
XCGqn g_q_n vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 0.09 pF, gate-side tank capacitance beside the pair's own

* Q bank, bit set connects its capacitor
XCK0qp d_q_p x0_q_p sky130_fd_pr__cap_mim_m3_1 w=3.88 l=3.88 $ 33.1 fF, LSB near 1.5 % of f
XMK0qp x0_q_p bank0 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 nf=2 ad=1.96 as=3.91 pd=14.08 ps=28.16 $ Ron 53 ohm, Q near 24 on 33.1 fF at 3.75 GHz
XRK0qp x0_q_p ct_q vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK0qn d_q_n x0_q_n sky130_fd_pr__cap_mim_m3_1 w=3.88 l=3.88 $ 33.1 fF, LSB near 1.5 % of f
XMK0qn x0_q_n bank0 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 nf=2 ad=1.96 as=3.91 pd=14.08 ps=28.16 $ Ron 53 ohm, Q near 24 on 33.1 fF at 3.75 GHz
XRK0qn x0_q_n ct_q vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK1qp d_q_p x1_q_p sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 $ 66 fF, twice the LSB
XMK1qp x1_q_p bank1 vss vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=4 ad=3.91 as=5.87 pd=28.16 ps=42.24 $ Ron 27 ohm, scaled with its capacitor
XRK1qp x1_q_p ct_q vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK1qn d_q_n x1_q_n sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 $ 66 fF, twice the LSB
XMK1qn x1_q_n bank1 vss vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=4 ad=3.91 as=5.87 pd=28.16 ps=42.24 $ Ron 27 ohm, scaled with its capacitor
XRK1qn x1_q_n ct_q vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK2qp d_q_p x2_q_p sky130_fd_pr__cap_mim_m3_1 w=7.95 l=7.95 $ 132 fF, four times the LSB
XMK2qp x2_q_p bank2 vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=8 ad=7.83 as=9.79 pd=56.32 ps=70.4 $ Ron 13 ohm, scaled with its capacitor
XRK2qp x2_q_p ct_q vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level
XCK2qn d_q_n x2_q_n sky130_fd_pr__cap_mim_m3_1 w=7.95 l=7.95 $ 132 fF, four times the LSB
XMK2qn x2_q_n bank2 vss vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=8 ad=7.83 as=9.79 pd=56.32 ps=70.4 $ Ron 13 ohm, scaled with its capacitor
XRK2qn x2_q_n ct_q vss sky130_fd_pr__res_xhigh_po_0p35 l=15 $ 110 kohm, holds the open switch at the tap level

* Q varactors, frequency rises with v_int and v_prop
XRIq v_int vi_q vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, keeps tank common mode off the DAC
XRPq v_prop vp_q vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, 0.2 ns with the varactor
XVPqp d_q_p vp_q vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 vm=2 $ 2 fingers through the model's own vm, 22 MHz/V at 0.9 V
XVPqn d_q_n vp_q vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 vm=2 $ 2 fingers through the model's own vm, 22 MHz/V at 0.9 V

* Q integral groups, as in the I core
XCI1qp d_q_p int1_q_p sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI1qp int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ 24 fingers, steps near v_int 0.25 V
XRI1qp int1_q_p ref1 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI1qn d_q_n int1_q_n sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI1qn int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ 24 fingers, steps near v_int 0.25 V
XRI1qn int1_q_n ref1 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI2qp d_q_p int2_q_p sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI2qp int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20 $ 20 fingers, steps near v_int 0.6 V
XRI2qp int2_q_p ref2 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI2qn d_q_n int2_q_n sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI2qn int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20 $ 20 fingers, steps near v_int 0.6 V
XRI2qn int2_q_n ref2 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI3qp d_q_p int3_q_p sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI3qp int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20 $ 20 fingers, steps near v_int 1.0 V
XRI3qp int3_q_p ref3 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI3qn d_q_n int3_q_n sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI3qn int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=20 $ 20 fingers, steps near v_int 1.0 V
XRI3qn int3_q_n ref3 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI4qp d_q_p int4_q_p sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI4qp int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ 24 fingers, steps near v_int 1.4 V
XRI4qp int4_q_p ref4 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI4qn d_q_n int4_q_n sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI4qn int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ 24 fingers, steps near v_int 1.4 V
XRI4qn int4_q_n ref4 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code

* Q winding switch
XMWq sw_q_a band sw_q_b vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ Ron 3 ohm, small against the 17 ohm loss of the winding
XRWAq sw_q_a vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, DC path for the floating winding
XRWBq sw_q_b vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, DC path for the floating winding

* group references from vdd
XRD1 vdd ref4 vss sky130_fd_pr__res_high_po_0p69 l=1.84 $ 1.69 V, 81 uA keeps each reference near 3 kohm
XRD2 ref4 ref3 vss sky130_fd_pr__res_high_po_0p69 l=8.9 $ 1.31 V
XRD3 ref3 ref2 vss sky130_fd_pr__res_high_po_0p69 l=8.9 $ 0.93 V
XRD4 ref2 ref1 vss sky130_fd_pr__res_high_po_0p69 l=8.9 $ 0.55 V
XRD5 ref1 vss vss sky130_fd_pr__res_high_po_0p69 l=13.3 $ 6.8 kohm
.ends qvco_core
