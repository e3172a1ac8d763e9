# LVS read each varactor group as one finger

The schematic gave each varactor group its finger count through the model's own vm parameter (vm=24, 20 or 2). The layout extraction holds one device per finger, and LVS multiplies by m only, so every group compared as w=2 against w=48 or w=40. Writing m=N would match, but ngspice then takes a single mismatch draw for the whole group, whose spread is sqrt(N) times that of vm=N. Each group is now written as N instances of one finger with the same nets, which keeps both the capacitance and the mismatch statistics of vm=N.
