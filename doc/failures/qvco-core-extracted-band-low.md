# The extracted core pulled both bands 7.6 % down

With the drawn core in place of the schematic and its 5 % wire allowance, the top of the 3.75 GHz band at tt and 125 °C stood 0.26 % above the channel instead of 7.9 %, and the top of the 3.125 GHz band fell below its channel (`core` and `qvco` benches by `signoff sim` at e1a98ea, layout of 89addf0, extracted). The tank frequency had dropped about 7.6 %, so the extraction added about 15 % of tank capacitance where the allowance had assumed 5 %.

Most of it sits on the nodes between the integral MIMs and their varactors. Each of these nodes carries about 31 fF of wire (15.9 fF to the varactor well over which its gate straps run, 15 fF to the substrate from the MIM bottom plate and the straps) beside a varactor group of at most 125 fF behind a 501 fF MIM. That raises the series capacitance of each group by about 20 fF, or 80 fF on each drain node of 580 fF. The drain nets add 22 fF to the substrate and 11 fF to the sources, against the 29 fF that the allowance gave them.

The bands were re-centred with the coil inductance, which needs no change to the drawn cell: the drain, gate and switched windings are now 0.87 of their first values (4.985, 2.519 and 4.985 nH), so both bands move up by the same ratio. With the layout of c562207, which took one gate contact off each varactor finger, every band margin is at least 4.65 % on the extracted core (`qvco` bench by `signoff sim` at ae542cd, tt, ss and ff at both temperature ends; the least is the low side of the 3.75 GHz band at ff and -40 °C). The tank's parallel resistance falls with the inductance, so at ss and 125 °C the lowest edge of the 3.75 GHz band takes about 13 ns to reach a steady swing of 0.23 V, and the band-edge runs of the `qvco` bench now last 18 ns instead of 11 ns.

The lower inductance also lowers the tank's parallel resistance by about 13 %. In the I/Q bench at ss the clock outputs of the 20 mismatch samples in the 3.75 GHz band now reach 0.14 to 0.52 V differential peak, against 0.29 to 0.59 V before (clean-clone CI of 4f4f8c2), and that item stays open.
