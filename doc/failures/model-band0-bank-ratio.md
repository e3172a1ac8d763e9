# Lock time in the 3.125 GHz band with the new coils

With the coils of `qvco-high-band-tank.md` the model locked the 3.125 GHz rate 20.6 µs after reset at ss (seed 3, against 20 µs) and 19.4 µs at tt, where both rates had locked within 14 µs before (`model` bench by `signoff run` outside CI). A trace of the sequencer's states showed both step-calibration resettles in that band timing out after 320 cycles (4.1 µs each): the bank step of the model's 3.125 GHz band was 80 DAC codes, against 47 to 52 in the 3.75 GHz band.

The model gave the 3.125 GHz band the bank ratio of the 3.75 GHz band, on the grounds that a ratio of capacitances is the same in both bands. With the switched winding open and resonating above the band, the drain inductance rises towards the top of the band, which compresses the bank step as well as the varactors' range, so that band's own step is smaller than the borrowed ratio gave.

Fix: the model bench's run in the 3.125 GHz band now ends with its own bank step, and each band takes its own ratio. The reset value of the expected step (CAL[6:0]) also went from 36 to 47 codes, the middle of the 43 to 52 codes that one bank step spans at the model's lock points at tt, ss and ff in the 3.75 GHz band. Reset to lock is then 16.6, 15.1 and 15.1 µs at tt, ss and ff (`model` bench by `signoff sim` outside CI), and the logic bench's 120 checks pass.
