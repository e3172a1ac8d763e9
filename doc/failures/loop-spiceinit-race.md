# Oscillator copies run without the kit's compatibility mode

Once the six oscillator copies ran as six ngspice processes side by side, a whole `signoff run` gave copies at tt with an amplitude of 0.995 V instead of 0.730 V and frequencies off by up to 8 MHz, and at ff three copies at 1.2 V; the fit then put the tt preset 7 mV low and K_prop at ff at 148 MHz/V. The logs of those copies lacked "Compatibility modes selected: hs a": each run rewrote `.spiceinit` in the shared folder, and an ngspice starting at that moment read it empty, so it ran without `ngbehavior=hsa` and the kit's models were read another way.

Fix: `qpll/spice.py` writes `.spiceinit` only when it is missing or different, and then through a temporary file and an atomic rename, so that no ngspice reads half of it (test in `tests/test_spice_log.py`).
