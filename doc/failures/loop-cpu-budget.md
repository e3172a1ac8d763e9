# Loop bench over its CPU budget

The loop bench must stay within 20 CPU minutes a corner (getrusage of its ngspice runs, printed as `cpu_minutes`). It measured 37 to 41 minutes a corner before this rework.

| Attempt | Change | Result at tt |
|---|---|---|
| 1 | dither run and probe dropped, a 256-code DAC sweep, six oscillator copies with the divider chain, settling hold of 128 in 200 cycles | 40.1 CPU minutes, 29 of them in the settling run and the ten-cycle pair |
| 2 | tuning copies without the divider chain, DAC swept every 15 codes, detector lock point among the loop's loads | one detector run took 99 s with the DAC in the deck, so the DAC was left out of that deck |
| 3 | detector without the DAC (eight runs of two reference cycles), a probe of the loop deck for the reference placement, settling run of 250 cycles, three open cycles before the kick | 54.6 CPU minutes; the probe and the ten-cycle pair took 45 minutes of wall time, the settling run 20, the six tuning copies 7 and the detector runs 3.4 |

At ss, with the re-centred core, the same bench took 53.2 CPU minutes, of which twelve tuning copies went on finding the bank (codes 3, 2 and 1 lock at DAC codes 232, 172 and 119).

The runs shared the 8 cores with a load average of 11 to 13, and the same tuning copy took from 17 s to 76 s of wall time from one run to the next. Most of the time goes to the three long runs (the settling run and the ten-cycle pair), each 9 to 14 CPU minutes at this load, and the loop deck has grown with the switched-capacitor injector. The ten-cycle pair needs its twin, because the oscillator's own drift after its start (1.6 ps a cycle at tt) is ten times the kick, and the settling run needs about 120 cycles to settle and 128 to hold.
