# CML latch held a 0.14 V swing

The first cml_div2 had 3 um data and latch pairs on a 0.52 mA tail with 850 ohm loads. In a 3.75 GHz transient with 0.3 V on the tank each output moved by only 80 mV and the divider never toggled. With the clock held static, the latch settled at 0.14 V differential instead of the 0.44 V that the loads allow. At that current density the pairs needed more differential input to steer the whole tail than the latch could give itself, so the loop gain at balance was too low to regenerate. Widening the data and latch pairs to 6 um gave the full 0.42 V swing and division from well below 2.85 GHz to above 7 GHz at tt. The latch pairs later went to 8 um so that the divider starts by itself at ss.
