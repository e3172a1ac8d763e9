# Loop locked near the top of the DAC range

The bench kept bank code 2 whenever the channel lay inside 0.3 to 1.5 V of v_int, so the loop locked at DAC code 196 at tt and 215 at ss, 24 codes below the drift tracker's trigger, where the tuning slope sags. Calibration keeps the code among its neighbours whose integral lies nearest mid-scale.

Fix: the bench tunes the oscillator at a starting bank code and keeps it only when the lock code lies within 25 codes of mid-scale, which is nearer than any neighbour can be with a bank step of about 51 codes. Otherwise it tunes the neighbour towards mid-scale and keeps the bank whose code lies within 64 to 191 and nearest 127.5. With the core before its re-centring, code 2 locked at 195 and code 1 at 145 at tt. The re-centred core puts the channel near mid-scale at code 3, which is now the starting code.
