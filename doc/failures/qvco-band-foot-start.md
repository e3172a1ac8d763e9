# QVCO: weak start at the foot of the 3.125 GHz band

With the tank allowance in place, the bank grown to a 35.5 fF LSB and the integral groups grown by 15 %, the 3.125 GHz band at bank code 7 and the lowest v_int ran near 2.6 GHz, and its amplitude grew only by a factor of two every 3.7 ns at tt. At 0.8 mA a side the pair barely overcame the tank loss. Raising the head to 150 units helped little, and a longer gate winding helped but narrowed both bands.

The cause was the source network. The 0.98 pF source capacitors resonated with the 5.6 nH chokes near 2.1 GHz, so at 2.6 GHz the source saw about 230 ohm of capacitive reactance, which degenerated the pair by a factor of three. The source capacitors are now 2 pF (resonance near 1.5 GHz, about 50 ohm at the band foot), the gate capacitors were cut to 0.09 pF because the wider pair brings its own gate capacitance, and the windings were shortened to re-centre both bands. The band foot now settles at 0.8 V differential peak at tt and starts from rest at ss.
