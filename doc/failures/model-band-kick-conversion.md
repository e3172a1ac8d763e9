# Model kick in the 3.125 GHz band scaled by the divide ratio

The plant turned each packet of the proportional path, given in seconds of edge movement at 3.75 GHz, back into volts on v_prop with the divide ratio of the running rate, so at 12.5 Gb/s it applied 20/24 of the measured charge. With one K_prop for both bands that error cancelled. Once the 3.125 GHz band had its own K_prop from its own v_prop square (10.03 MHz/V at tt against 18.20 MHz/V), the model's kick in that band came out at 20/24 of the 0.072 ps that the charge gives there.

Fix: the plant converts packets back at the frequency where the kick was measured (`kick_channel_hz`), so a packet is the same charge in both bands and each band's own K_prop sets its edge movement. A unit test moves a 0.1 ps kick measured at 3.75 GHz and 18 MHz/V by 0.06 ps in a band of 9 MHz/V at 3.125 GHz.
