# Drawn core adds far more tank capacitance than estimated

The estimate made before drawing put about 20 fF of wiring on each tank node. An AC run of the extracted core at 3.75 GHz and tt, with d_i_p and d_i_n driven in antiphase, gives a differential capacitance from d_i_p to its virtual ground of 580, 487 and 397 fF at v_int 0.2, 0.9 and 1.6 V with the bank off, against 455, 355 and 258 fF for the schematic. The same netlist without its wiring capacitors agrees with the schematic within 3 fF, so the wiring adds 125 to 139 fF per node, nearly independent of v_int.

Keeping one group of wiring capacitors at a time shows where it comes from at v_int 0.9 V. The four integral group nodes give 68 fF, because each holds about 24 fF to ground and to vi behind its 501 or 417 fF coupling MIM. Of that, the MIM bottom plate to substrate is about 6.5 fF, the kit varactor cell's own poly and local interconnect around each finger 0.28 fF a finger, and the gate bars and feeds the rest. The drain wiring itself gives 40 fF (22 fF to ground, 11 fF to the pair source, 3 fF to the gate) and the bank nodes 18 fF with the bank off.

Two drawing changes took out 37 fF (524 to 487 fF at v_int 0.9 V): metal1 on each transistor column only under its own bus, and one gate contact per varactor finger. The remainder sits in the kit's device cells and MIM plates, so it has to be absorbed by the tank plan rather than by the wiring. This is not resolved in the layout.
