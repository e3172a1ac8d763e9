# QVCO core layout

The drawn cell `qvco_core` holds what sets the tank: the two lvt pairs with their source and gate MIMs, the 3-bit MIM bank with its switches and bias resistors, the proportional varactors, the four integral varactor groups of each tank side with their references, and the winding switches. The current heads and the bias dividers of the coil taps sit in `qvco_bias`, a schematic with estimated wire loads. The coils stay a pi model outside the drawn cell.

The cell is written by `layout/qvco_core.tcl` (see its first lines for the command), and the I and Q halves mirror each other, so both tanks see the same wiring.

## Wiring estimate before drawing

Before the core was drawn, the wiring on each port net was estimated from the planned floor plan and the kit's area and fringe capacitance in Magic's technology file (metal 4 8.42 aF/um² and 36.7 aF/um, metal 3 12.4 aF/um² and 41.0 aF/um, metal 1 25.8 aF/um² and 40.6 aF/um, local interconnect 37.0 aF/um² and 40.7 aF/um).

| net | planned wiring | estimate | tank capacitance | share |
|---|---|---|---|---|
| d_i_p, d_i_n, d_q_p, d_q_n | 120 um spine of 3 um metal 4 along the bank and the integral MIMs, drain straps of 24 fingers | 20 fF each | 580 fF | 3.4 % |
| g_i_p, g_i_n, g_q_p, g_q_n | 40 um of 1.5 um metal 3 and the poly strap of 24 gates | 6 fF each | 270 fF | 2.2 % |
| sw_i_a, sw_i_b, sw_q_a, sw_q_b | straps of the 24-finger winding switch | 5 fF each | 170 fF | 2.9 % |
| s_i_p, s_i_n, s_q_p, s_q_n | source straps and the lead to the 2 pF MIM | 8 fF each | 2 pF | 0.4 % |
| inner nets (bank switch nodes, integral group nodes) | local straps | 1 to 2 fF each, about 50 fF in all | | |

That is about 200 fF of wiring in the cell. On the drain nets it is less than the allowance of 5 % of tank capacitance (29 fF) that the oscillator benches carried until the core was drawn, so both bands were expected to move up by about 0.4 % once the extracted core replaced the allowance. The comparison with the extraction is in the next section.
