* Proportional charge injector
.subckt prop_inj dec dec_b ref ref_b kick1 kick0 vmid v_prop vdd vss

* make non-overlapping phases, ph1 while ref is high and ph2 while ref is low
XMA1N n1 ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic speed is not critical
XMA2N n1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMA1P n1a ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series stack, four times the NMOS
XMA2P n1 ph2 n1a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series stack, four times the NMOS
XMA3N ph1_b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMA3P ph1_b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMA4N ph1 ph1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMA4P ph1 ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMB1N n2 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMA1N
XMB2N n2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMA2N
XMB1P n2a ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirror of XMA1P
XMB2P n2 ph1 n2a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ mirror of XMA2P
XMB3N ph2_b n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB3P ph2_b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMB4N ph2 ph2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMB4P ph2 ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* Hold the decision while ph1 is low. The detector output moves just after
* the rising edge of ref, and the bottom plates may only move while ph1 is high.
XMD1P dset_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on dec
XMD2P dset_b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMD1N dset_b dec dseta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on dec
XMD2N dseta ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMD3P dreset_b dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMD1P
XMD4P dreset_b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMD2P
XMD3N dreset_b dec_b dreseta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMD1N
XMD4N dreseta ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMD2N
XMD5P dl dset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMD6P dl dl_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMD5N dl dset_b dla vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMD6N dla dl_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMD7P dl_b dreset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMD5P
XMD8P dl_b dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMD6P
XMD7N dl_b dreset_b dl_ba vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMD5N
XMD8N dl_ba dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMD6N

* select the plate level, set after ph2 rises and cleared after ph1 rises
XMS1N sel ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS2N sel sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS1P sela ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack
XMS2P sel sel_b sela vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack
XMS3N sel_b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMS1N
XMS4N sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMS2N
XMS3P sel_ba ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of XMS1P
XMS4P sel_b sel sel_ba vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of XMS2P

* Both plate polarities switch on sel_b and its local inverse. Taking sel
* for one polarity skewed the up and down packets by a NOR delay.
XMS5N sel_i sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast inverse of sel_b
XMS5P sel_i sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast inverse of sel_b

* drive the plate of the single unit, kick0
XMU1N u0a sel_i u0a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMU2N u0a1 dl_b u0a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMU3N u0a2 kick0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMU1P u0a sel_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMU2P u0a dl_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMU3P u0a kick0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMU4N u0b sel_b u0b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMU5N u0b1 dl u0b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMU6N u0b2 kick0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
XMU4P u0b sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMU5P u0b dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMU6P u0b kick0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMU7N plate0 u0a u0c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMU8N u0c u0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMU7P plate0 u0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ full swing onto the bottom plate
XMU8P plate0 u0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ full swing onto the bottom plate

* drive the plate of the double unit, kick1
XMV1N u1a sel_i u1a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU1N
XMV2N u1a1 dl_b u1a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU2N
XMV3N u1a2 kick1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU3N
XMV1P u1a sel_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMV2P u1a dl_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMV3P u1a kick1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMV4N u1b sel_b u1b1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU4N
XMV5N u1b1 dl u1b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU5N
XMV6N u1b2 kick1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU6N
XMV4P u1b sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMV5P u1b dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMV6P u1b kick1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMV7N plate1 u1a u1c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU7N
XMV8N u1c u1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU8N
XMV7P plate1 u1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU7P
XMV8P plate1 u1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMU7P

* Build every capacitor of the packet path from the 1 um unit, so that the kick
* is a ratio of unit counts and the MIM area and edge corners cancel. A plate
* step of Vdd on one unit leaves an area of Vdd T_ref / 466 under v_prop - vmid
* (23 units on pack, 18 on top, one between, and the wire on each), less a few
* percent for the switch junctions.
XCS0 pack plate0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ one unit, kick0
XCS1 pack plate1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ first unit of kick1
XCS2 pack plate1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ second unit of kick1
XCC top pack sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ couples a share of the pack step to top
XCA1 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ divides the plate step, 19 units
XCA2 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA3 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA4 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA5 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA6 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA7 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA8 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA9 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA10 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA11 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA12 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA13 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA14 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA15 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA16 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA17 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA18 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCA19 pack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT1 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ switched leak, 18 units
XCT2 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT3 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT4 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT5 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT6 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT7 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT8 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT9 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT10 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT11 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT12 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT13 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT14 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT15 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT16 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT17 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
XCT18 top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit

* estimated wire loads
Cw_pack pack vss 2f $ across its array
Cw_top top vss 2f $ across its array and to the switches
Cw_plate0 plate0 vss 1f $ wire
Cw_plate1 plate1 vss 1f $ wire

* reset pack and top to vmid on ph1
XMR1N pack ph1 vmid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles pack within ph1 at ss
XMR1P pack ph1_b vmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal width so the injected charges cancel
XMT1N top ph1 vmid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles top within ph1 at ss
XMT1P top ph1_b vmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal width so the injected charges cancel

* share top with v_prop on ph2
XMT2N top ph2 v_prop vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles within ph2 at ss
XMT2P top ph2_b v_prop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal width so the injected charges cancel

* Take back the channel charge that the share switches leave on v_prop, since
* their NMOS and PMOS charges do not cancel at mid-rail. The NMOS dummy runs on
* its own inverse of ph2, so that it turns on just after XMT2N turns off.
XMD9N v_prop ph2_d v_prop vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XMT2N
XMD9P v_prop ph2 v_prop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XMT2P
XMD10N ph2_d ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMD10P ph2_d ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* hold v_prop between shares
XCP v_prop vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 53 fF, so that 60 % of v_prop stays over each share
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ about 2 pF, absorbs the reset charge
.ends prop_inj
