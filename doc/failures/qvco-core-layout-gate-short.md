# Pair gate strap shorted the drain and source

The first layout joined the pair's gate bars to the gate capacitor with a metal1 bar that ran across all 25 diffusion columns of the pair, which shorted d, g and s of every pair transistor (LVS: ports d_i_p, g_i_p and s_i_p shorted). The gate bars of the pair are now tied on the side that faces the gate capacitor, and the metal1 bar starts beyond the last column.
