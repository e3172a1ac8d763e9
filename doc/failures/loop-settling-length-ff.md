# Settling run too short for the slow kick at ff

At ff, once the v_prop rest voltage was right, the settling run reached the lock point and stayed within ±2 ps of its final mean from cycle 142, but the run had 379 measured cycles, so the hold was 237 cycles and not the 256 of the lock window. The 0.1 ps kick setting gives only 0.048 ps a decision at ff (0.076 at tt, 0.129 at ss), so the 10 ps step takes about 150 decisions to cross.

Tried: 420 cycles with the largest time step raised from 100 ps to 400 ps to pay for them. Over the first 90 cycles at tt the 400 ps run matched the 100 ps run within 0.01 ps, but at ff it slewed a third slower (the kick read 0.033 ps), so it held only from cycle 171 of 419, and the whole sign-off run took longer than before. Both changes were taken back: the run is 380 cycles at 100 ps again, and ff stays open in `signoff/pending`.

Not fixed: the cause is the kick's spread over the corners (`bbpd-kick-corner-spread.md`), which at ff also puts the integral zero above a quarter of the pole. The fix belongs in prop_inj, with a kick that follows the corner less.
