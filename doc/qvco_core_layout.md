# QVCO core layout

The drawn cell `qvco_core` holds what sets the tank: the two lvt pairs with their source and gate MIMs, the 3-bit MIM bank with its switches and bias resistors, the proportional varactors, the four integral varactor groups of each tank side with their references, and the winding switches. The current heads and the bias dividers of the coil taps sit in `qvco_bias`, a schematic with estimated wire loads. The coils stay a pi model outside the drawn cell.

The cell is written by `layout/qvco_core.tcl` (`make layout`). The I and Q halves are translated copies of each other and the p and n sides of each half mirror about their shared edge, so both tanks see the same wiring. The cell measures 180.0 by 226.5 µm (40,770 µm²).

## Wiring estimate before drawing

Before the core was drawn, the wiring on each port net was estimated from the planned floor plan and the kit's area and fringe capacitance in Magic's technology file (metal 4 8.42 aF/um² and 36.7 aF/um, metal 3 12.4 aF/um² and 41.0 aF/um, metal 1 25.8 aF/um² and 40.6 aF/um, local interconnect 37.0 aF/um² and 40.7 aF/um).

| net | planned wiring | estimate | tank capacitance | share |
|---|---|---|---|---|
| d_i_p, d_i_n, d_q_p, d_q_n | 120 um spine of 3 um metal 4 along the bank and the integral MIMs, drain straps of 24 fingers | 20 fF each | 580 fF | 3.4 % |
| g_i_p, g_i_n, g_q_p, g_q_n | 40 um of 1.5 um metal 3 and the poly strap of 24 gates | 6 fF each | 270 fF | 2.2 % |
| sw_i_a, sw_i_b, sw_q_a, sw_q_b | straps of the 24-finger winding switch | 5 fF each | 170 fF | 2.9 % |
| s_i_p, s_i_n, s_q_p, s_q_n | source straps and the feed to the 2 pF MIM | 8 fF each | 2 pF | 0.4 % |
| inner nets (bank switch nodes, integral group nodes) | local straps | 1 to 2 fF each, about 50 fF in all | | |

That is about 200 fF of wiring in the cell. On the drain nets it is less than the allowance of 5 % of tank capacitance (29 fF) that the oscillator benches carried until the core was drawn, so both bands were expected to move up by about 0.4 % once the extracted core replaced the allowance.

## Extracted wiring

Magic's extraction with capacitance only (`signoff run signoff/qvco_core.toml`, figure `qvco_core.wiring_fF`) gives 2,231 fF of wiring in the cell at commit c562207, against about 200 fF estimated. The port nets carry the following, the same on all four sides.

| net | extracted wiring | to vss | largest couplings | estimate |
|---|---|---|---|---|
| d_i_p, d_i_n, d_q_p, d_q_n | 137 fF | 22.3 fF | the four group nodes 84 fF, s 11.4 fF, bank nodes 13.5 fF, g 3.1 fF | 20 fF |
| g_i_p, g_i_n, g_q_p, g_q_n | 17.1 fF | 10.8 fF | s 3.2 fF, d 3.1 fF | 6 fF |
| s_i_p, s_i_n, s_q_p, s_q_n | 106 fF | 91.5 fF | d 11.4 fF | 8 fF |
| sw_i_a, sw_i_b, sw_q_a, sw_q_b | 30 fF | 3.4 fF | the other end of the switch 21.8 fF, band 4.6 fF | 5 fF |

The estimate missed two things. Magic counts the metal4 contact of each MIM top plate over its metal3 bottom plate, which puts 19 to 23 fF from each drain net to each group node beside the MIM, and the group nodes themselves carry about 24 fF each to ground and to the varactor well (MIM bottom plate, the kit varactor cell's own poly and local interconnect, gate bars and feeds). Behind a 501 fF coupling MIM that raises each group's series capacitance by about 20 fF. An AC run of the extracted core of c562207 at tt put 487 fF on each drain node at v_int 0.9 V against 355 fF for the schematic (`doc/failures/qvco-core-layout-tank-capacitance.md`). The tank frequency fell 7.6 %, and the coils were scaled to 0.87 of their inductance to re-centre both bands (`doc/failures/qvco-core-extracted-band-low.md`).

## Checks

LVS matches (455 devices and 26 ports after parallel devices are merged) and the kit's KLayout deck finds nothing. Magic's full rules flag licon.16 once on the gate of each of the 360 varactor fingers, because the kit's technology file lists the varactor gate among the taps that must be contacted. The kit's own generator cell shows the same marker alone (`doc/failures/qvco-core-layout-varactor-tap-rule.md`), and the item stays open in `signoff/pending`. In its place `make drc-core` (`scripts/drc_core.py`) runs Magic's full rules on the cell and fails on a marker of any other rule, on a licon.16 marker that does not lie on varactor paint, or unless there is exactly one marker a varactor finger. `make test` runs it before the sign-off.

## Simulating the extracted core

The extraction gives one instance a finger: 360 varactors and 200 transistor fingers. Before a bench includes the netlist, `qpll/corner.py` gathers the parallel varactor fingers of the core into one instance with the kit's own finger count `vm`, and the parallel transistor fingers into one device of total width with `nf` fingers and the summed junction areas, which is how the schematic writes them. The wiring capacitors are untouched. At tt and commit e1a98ea, the `core` bench gave the top of the 3.75 GHz band 0.04 % lower in frequency with the transistor fingers gathered than with each finger as its own instance (varactors gathered in both), and the run took a quarter of the CPU time. A run with every varactor finger as its own instance was stopped after 10 minutes of its first oscillator deck, which takes about 15 seconds gathered. The `iq` bench, the one bench with mismatch samples, gathers them as well since the node shunts came in. All 20 samples at ss ran with the fingers gathered in 4.5 CPU minutes against 10.3 with them apart, on the working tree of 2026-12-22, and a sample that still stops at its start runs again with the fingers apart (`doc/failures/qvco-core-extracted-varactor-overflow.md`). Every simulation also gives each node 1e12 ohm to ground (`[spice]` in both configurations), because the kit varactor's charge expression overflowed in several decks on the extracted core without it.
