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
XVPip d_i_p vp_i vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 $ 2 fingers, 22 MHz/V at 0.9 V
XVPip_2 d_i_p vp_i vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25
XVPin d_i_n vp_i vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 $ 2 fingers, 22 MHz/V at 0.9 V
XVPin_2 d_i_n vp_i vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25

* I integral groups, each coupled to the tank and biased from its own reference
* The C-V steps of the four groups fall near v_int 0.25, 0.6, 1.0 and 1.4 V, so their sum
* tunes almost linearly and keeps its range when the varactor threshold moves with the corner.
* Note that a shift of the tap at start-up recharges the group nodes through the bias
* resistors, which takes about 25 ns.
XCI1ip d_i_p int1_i_p sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI1ip int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 24 fingers, steps near v_int 0.25 V
XVI1ip_2 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_3 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_4 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_5 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_6 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_7 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_8 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_9 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_10 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_11 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_12 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_13 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_14 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_15 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_16 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_17 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_18 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_19 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_20 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_21 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_22 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_23 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1ip_24 int1_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI1ip int1_i_p ref1 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI1in d_i_n int1_i_n sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI1in int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 24 fingers, steps near v_int 0.25 V
XVI1in_2 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_3 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_4 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_5 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_6 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_7 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_8 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_9 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_10 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_11 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_12 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_13 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_14 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_15 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_16 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_17 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_18 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_19 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_20 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_21 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_22 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_23 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1in_24 int1_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI1in int1_i_n ref1 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI2ip d_i_p int2_i_p sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI2ip int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 20 fingers, steps near v_int 0.6 V
XVI2ip_2 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_3 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_4 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_5 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_6 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_7 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_8 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_9 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_10 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_11 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_12 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_13 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_14 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_15 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_16 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_17 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_18 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_19 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2ip_20 int2_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI2ip int2_i_p ref2 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI2in d_i_n int2_i_n sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI2in int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 20 fingers, steps near v_int 0.6 V
XVI2in_2 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_3 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_4 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_5 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_6 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_7 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_8 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_9 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_10 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_11 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_12 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_13 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_14 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_15 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_16 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_17 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_18 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_19 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2in_20 int2_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI2in int2_i_n ref2 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI3ip d_i_p int3_i_p sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI3ip int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 20 fingers, steps near v_int 1.0 V
XVI3ip_2 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_3 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_4 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_5 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_6 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_7 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_8 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_9 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_10 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_11 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_12 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_13 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_14 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_15 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_16 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_17 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_18 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_19 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3ip_20 int3_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI3ip int3_i_p ref3 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI3in d_i_n int3_i_n sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI3in int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 20 fingers, steps near v_int 1.0 V
XVI3in_2 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_3 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_4 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_5 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_6 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_7 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_8 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_9 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_10 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_11 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_12 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_13 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_14 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_15 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_16 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_17 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_18 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_19 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3in_20 int3_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI3in int3_i_n ref3 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI4ip d_i_p int4_i_p sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI4ip int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 24 fingers, steps near v_int 1.4 V
XVI4ip_2 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_3 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_4 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_5 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_6 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_7 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_8 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_9 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_10 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_11 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_12 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_13 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_14 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_15 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_16 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_17 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_18 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_19 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_20 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_21 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_22 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_23 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4ip_24 int4_i_p vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI4ip int4_i_p ref4 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI4in d_i_n int4_i_n sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI4in int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 24 fingers, steps near v_int 1.4 V
XVI4in_2 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_3 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_4 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_5 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_6 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_7 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_8 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_9 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_10 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_11 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_12 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_13 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_14 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_15 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_16 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_17 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_18 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_19 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_20 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_21 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_22 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_23 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4in_24 int4_i_n vi_i vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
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
XVPqp d_q_p vp_q vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 $ 2 fingers, 22 MHz/V at 0.9 V
XVPqp_2 d_q_p vp_q vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25
XVPqn d_q_n vp_q vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 $ 2 fingers, 22 MHz/V at 0.9 V
XVPqn_2 d_q_n vp_q vss sky130_fd_pr__cap_var_lvt w=1.5 l=0.25

* Q integral groups, as in the I core
XCI1qp d_q_p int1_q_p sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI1qp int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 24 fingers, steps near v_int 0.25 V
XVI1qp_2 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_3 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_4 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_5 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_6 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_7 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_8 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_9 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_10 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_11 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_12 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_13 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_14 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_15 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_16 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_17 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_18 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_19 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_20 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_21 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_22 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_23 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qp_24 int1_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI1qp int1_q_p ref1 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI1qn d_q_n int1_q_n sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI1qn int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 24 fingers, steps near v_int 0.25 V
XVI1qn_2 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_3 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_4 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_5 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_6 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_7 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_8 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_9 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_10 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_11 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_12 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_13 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_14 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_15 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_16 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_17 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_18 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_19 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_20 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_21 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_22 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_23 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI1qn_24 int1_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI1qn int1_q_n ref1 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI2qp d_q_p int2_q_p sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI2qp int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 20 fingers, steps near v_int 0.6 V
XVI2qp_2 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_3 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_4 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_5 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_6 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_7 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_8 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_9 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_10 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_11 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_12 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_13 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_14 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_15 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_16 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_17 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_18 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_19 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qp_20 int2_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI2qp int2_q_p ref2 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI2qn d_q_n int2_q_n sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI2qn int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 20 fingers, steps near v_int 0.6 V
XVI2qn_2 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_3 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_4 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_5 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_6 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_7 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_8 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_9 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_10 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_11 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_12 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_13 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_14 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_15 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_16 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_17 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_18 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_19 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI2qn_20 int2_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI2qn int2_q_n ref2 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI3qp d_q_p int3_q_p sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI3qp int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 20 fingers, steps near v_int 1.0 V
XVI3qp_2 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_3 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_4 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_5 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_6 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_7 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_8 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_9 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_10 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_11 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_12 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_13 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_14 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_15 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_16 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_17 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_18 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_19 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qp_20 int3_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI3qp int3_q_p ref3 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI3qn d_q_n int3_q_n sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 417 fF, four times the group's largest capacitance
XVI3qn int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 20 fingers, steps near v_int 1.0 V
XVI3qn_2 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_3 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_4 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_5 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_6 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_7 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_8 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_9 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_10 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_11 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_12 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_13 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_14 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_15 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_16 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_17 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_18 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_19 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI3qn_20 int3_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI3qn int3_q_n ref3 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI4qp d_q_p int4_q_p sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI4qp int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 24 fingers, steps near v_int 1.4 V
XVI4qp_2 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_3 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_4 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_5 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_6 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_7 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_8 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_9 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_10 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_11 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_12 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_13 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_14 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_15 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_16 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_17 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_18 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_19 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_20 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_21 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_22 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_23 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qp_24 int4_q_p vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XRI4qp int4_q_p ref4 vss sky130_fd_pr__res_high_po_0p35 l=21 $ 22 kohm, costs 5 % of swing at the slowest code
XCI4qn d_q_n int4_q_n sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 $ 501 fF, four times the group's largest capacitance
XVI4qn int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 $ 24 fingers, steps near v_int 1.4 V
XVI4qn_2 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_3 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_4 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_5 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_6 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_7 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_8 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_9 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_10 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_11 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_12 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_13 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_14 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_15 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_16 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_17 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_18 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_19 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_20 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_21 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_22 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_23 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
XVI4qn_24 int4_q_n vi_q vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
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
