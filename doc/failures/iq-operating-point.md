# iq bench operating point failing in mismatch samples

The first `iq` decks forced each tank to ±0.325 V about its common mode with `.ic`, to start the oscillator near its running swing, and loaded div2 with the whole TSPC divider through the `oscillator_chain` subcircuit. At ss with the kit's mismatch on, the operating point of some samples failed dynamic and true gmin stepping and finished by source stepping with a singular matrix at the internal node of an integral varactor (`xvi1ip.p2`), which the project's log check treats as fatal. In one sample source stepping failed as well, and ngspice fell back to its transient operating point, which ran for over 9 CPU minutes without ending.

Two things made the operating point hard. The forced differential voltage sits across the drain winding, whose DC path is two 8.4 ohm halves, so the operating point carried about 39 mA through each winding. The TSPC stages have dynamic nodes with no DC path, and their operating point came out differently with every change of the solver's settings. A shunt of 1 Tohm from every node (`rshunt=1e12`) helped one sample and broke another, and 1 Gohm moved the oscillator from 3.56 to 3.92 GHz, so neither was kept.

A start of 0.1 V a side and div2 loaded with the input of tspc_div (2.4 fF) and its wire (10 fF) in place of the divider, through the `oscillator` subcircuit, brought 19 of 20 samples through. On the re-centred core, with the lower common mode of its 3.75 GHz band, one sample then gave up 18 ps into its transient on a step of 7e-24 s at the bias block, because the tanks leave the forced state with the winding currents of the operating point.

Fix: the decks force only the common mode of the tanks with `.ic`, which puts no current in the windings, and start the oscillation with a differential current pulse of 2 mA for 60 ps on each tank. The operating point of every sample that had failed converges at the first Newton attempt, and div2 stays loaded by the divider's input capacitance.
