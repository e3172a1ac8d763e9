# Loop bench over its CPU budget

The loop bench must stay within 20 CPU minutes a corner (getrusage of its ngspice runs, printed as `cpu_minutes`). It measured 37 to 41 minutes a corner before this rework.

| Attempt | Change | Result |
|---|---|---|
| 1 | dither run and probe dropped, a 256-code DAC sweep, six oscillator copies with the divider chain, settling hold of 128 in 200 cycles | 40.1 CPU minutes, 29 of them in the settling run and the ten-cycle pair |
| 2 | tuning copies without the divider chain, DAC swept every 15 codes, detector lock point among the loop's loads | one detector run took 99 s with the DAC in the deck, so the DAC was left out of that deck |
| 3 | detector without the DAC (eight runs of two reference cycles), a probe of the loop deck for the reference placement, settling run of 250 cycles, three open cycles before the kick | 54.6 CPU minutes; the probe and the ten-cycle pair took 45 minutes of wall time, the settling run 20, the six tuning copies 7 and the detector runs 3.4 |
| 4 | one probe whose move aims past the detector's kickback, so that the twin of the ten-cycle pair stands in for the second probe, the pair started from the probe's operating point on every loop node outside the oscillator, the settling run beside the probe and the detector search beside the tuning copies | tt: 54.4 CPU minutes and 23.3 minutes of wall time at a load of 5 to 6 (three transistor runs 28.4 minutes, settling run 17.9, eleven tuning copies 4.8, eight detector runs 4.2) |
| 5 | first bank by corner (the bank that calibration kept, tt 2, ss 1, ff 3), detector deck stopped at 1.6 reference cycles, detector and settling decks started on the first step that ss and ff needed, breakpoints around the settling run's decision | 49.7 (tt) and 59.1 (ff) CPU minutes, 20.1 and 25.9 minutes of wall time (6f789a2). ss ran at 264255d, which started the detector and settling decks on larger steps and retried them: 52.3 CPU minutes and 24.4 minutes of wall time, about one of those minutes in failed starts |
| 6 | none to the bench, the DAC filter back to four 132 kohm segments (d79717c), the three corners side by side with the model bench beside them (load 9 to 12) | 49.7 (tt), 48.7 (ss) and 61.8 (ff) CPU minutes, 24.0, 23.4 and 30.8 minutes of wall time, every lock row met |

At ss, with the re-centred core, attempt 3 took 53.2 CPU minutes, of which twelve tuning copies went on finding the bank (codes 3, 2 and 1 lock at DAC codes 232, 172 and 119). The second probe that followed brought a corner to 47 to 59 CPU minutes (59.4 at ff in a run of 75741a2, with the settling run starting only after both probes, about 35 minutes of wall time).

## Where the minutes go

The runs of attempt 5 at tt (6f789a2), in seconds of one ngspice thread each, at a machine load of 5 to 8:

| Runs | Seconds |
|---|---|
| probe, whole transistor deck through the closing edge, with its own operating point | 367 |
| ten-cycle run and its twin, from the probe's operating point | 663 + 666 |
| settling run, 250 reference cycles | 1024 |
| eight detector runs | 163 |
| seven tuning copies and the first lock copy | 176 |
| DAC table, DAC codes near the preset, filter pole | 17 |

The bench misses the budget by about 30 CPU minutes at tt. The three transistor runs alone take 28 minutes. They step at T_vco/50 (5.3 ps), which the tank frequency needs (doubling the step reads the tank 0.5 %, 20 MHz, slow), and every time point costs about 3.5 Newton iterations of 7.4 ms. The settling run takes 17 minutes and sets the wall time. The same decks ran 1.5 to 2 times faster on a lightly loaded machine (a detector run took 14 s alone against 18 to 25 s here).

## Tried and left out

- `.nodeset` from the probe's operating point, `.ic` on every node, and `.options rshunt=1e12` are described in the note on the operating point of the transistor deck. Only the held loop nodes are used.
- The settling deck needs 6.4 Newton iterations an accepted point (7,770 for 1,206 points in a 10-cycle copy at ff, 182 points rejected). The total stayed within 10 % without the logic and its bridges, without the behavioural phase and fb sources, without the varactor copy on v_int and v_prop, with gear integration, with `itl4=30`, with `abstol=1e-10` and with a largest step of 50 ps. Without prop_inj it fell to 4.9 a point. The DAC adds no iterations, but it takes about half the load time of every iteration and the varactor copy about a quarter. Neither can leave a deck that runs every block but the oscillator on transistors.
- `.options bypass=1` cut the settling copy by a quarter but moved its phase errors by up to 4 ps in ten cycles, so it is not used.
- The settling run can't be shortened, because the verdict needs 128 cycles after the settling index and the index reached 118 at ff.
