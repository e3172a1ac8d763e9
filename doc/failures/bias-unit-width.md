# Bias outputs 25% low with single wide devices

The first bias netlist built the four-unit output diodes as single 8 um NMOS and 16 um PMOS devices. `benches/bias_dev.sp` at tt gave 15.3 uA in the measured vbn unit instead of 20 uA, because a wide device has a lower threshold than the 2 um unit and so set vbn 27 mV too low. The multi-unit devices are now drawn with nf fingers of exactly the unit width, which puts both unit currents within 1% of 20 uA.
