# Proportional kick after the tank change

The coils of `qvco-high-band-tank.md` lowered the proportional varactor's share of the tank, and with it the oscillator gain from v_prop: the `spur` bench measured K_prop at 16.1 MHz/V at tt against 18.3 before, and the kick at the 0.1 ps setting at 0.082, 0.077 and 0.089 ps at tt, ss and ff, below the 0.08 ps that ±20% of the setting allows at ss (`signoff run` outside CI).

Fix: `prop_inj` divides the plate step over 19 unit capacitors on its pack node in place of 23, so the packet is 27/23 of its former size. The kick is then 0.096, 0.090 and 0.103 ps at tt, ss and ff in the `spur` bench, and 0.109 to 0.110 ps in the model's own kick deck (`signoff sim` outside CI). The kick is still a ratio of MIM unit counts.
