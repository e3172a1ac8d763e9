# Loop locked near the top of the DAC range

The bench kept bank code 2 whenever the channel lay inside 0.3 to 1.5 V of v_int, so the loop locked at DAC code 196 at tt and 215 at ss, 24 codes below the drift tracker's trigger, where the tuning slope sags. Calibration keeps the code among its neighbours whose integral lies nearest mid-scale.

Fix: the bench tunes the oscillator at a starting bank code and keeps it only when the lock code lies within 25 codes of mid-scale, which is nearer than any neighbour can be with a bank step of about 51 codes. Otherwise it tunes the neighbour towards mid-scale and keeps the bank whose code lies within 64 to 191 and nearest 127.5. At tt, code 2 locks at 195 and code 1 at 145, so the starting code is now 1.
