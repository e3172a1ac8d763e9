# Model: proportional kick read from a floating v_prop

The `prop` deck of the `model` bench drives prop_inj with a run of early decisions and then a run of late ones into the varactor network, and takes the kick from half the difference of the mean v_prop offset in the two runs.

## Cause

With the switched-capacitor leak, v_prop has no DC path. The deck started the transient from the DC solution, which left v_prop wherever gmin stepping put it, and four decisions each way were not enough for it to settle. At ss the bench read a kick of 1.08 ps (41 mV on v_prop) where the proportional path moves about 0.09 ps.

## Fix

The deck starts v_prop at the rest level with `.ic` and holds each decision for six reference cycles, averaging the last two of each run, because about 60% of an offset on v_prop stays over each share. The kicks now read 0.064, 0.089 and 0.076 ps at tt, ss and ff.
