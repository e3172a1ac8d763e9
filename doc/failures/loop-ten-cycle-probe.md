# Placement of the ten-cycle run

The ten-cycle run must close 3 to 17 ps from the detector's lock point. The reference was placed from the first fb edge of a probe of the loop deck after start-up, but the phase walks on for some cycles after the start, and the run closed 20.8 ps from the lock point at ss.

The probe now runs the loop deck with the kick off through the closing edge, and the reference moves by the probe's phase error there. The first version stopped the probe half a nanosecond after the closing edge. At tt fb fell 682 ps after the lock point in the probe, so there was no fb edge near the closing edge and the bench stopped at every corner. The probe now runs a whole reference cycle past it.

In the clean-clone sign-off run of 19b27fa the moved reference still left the closing error 8.8 ps below its aim at tt (1.2 ps against 10 ps) and 8.6 ps below it at ss (-18.6 ps against -10 ps), so neither run counted for the lock rows. A move of the reference should move the error by the same amount, but near lock it did not. The likely cause, not simulated on its own, is the StrongARM's kickback on fb and fb_b, which shifts their crossing once it falls near the reference edge. A second probe, run from the moved placement, now measures the error at the closing edge with fb near the reference edge, and the ten-cycle pair moves by that error.

The second probe cost a whole transistor run of about five minutes. The amount by which the closing error fell short of its aim was steady (7.3 ps at ff, 8.7 ps at tt and ss), so the one probe's move now aims that much further (`KICKBACK_LEAD_PS`). The ten-cycle pair runs from that placement straight away, and its twin is the run that the second probe used to be. If the loop still closes outside 3 to 17 ps, the pair counts for neither row and the bench prints why.
