# iq bench operating point singular in mismatch samples

The first `iq` decks forced each tank to ±0.325 V about its common mode with `.ic`, to start the oscillator near its running swing. At ss with the kit's mismatch on (sample 1), the operating point of the 3.125 GHz deck failed dynamic and true gmin stepping and finished by source stepping with a singular matrix at the internal node of an integral varactor (`xvi1ip.p2`). Because the project's log check treats that message as fatal, the sample failed. The forced differential voltage sits across the drain winding, whose DC path is two 8.4 ohm halves, so the operating point carried about 39 mA through each winding.

Fix: the start is 0.1 V a side, and the decks tie every node to ground through 1 Tohm (`rshunt=1e12`), which leaves the circuit unchanged at its impedances. The 3.75 GHz deck of sample 1, which still needed source stepping at 0.1 V, then converges by true gmin stepping.
