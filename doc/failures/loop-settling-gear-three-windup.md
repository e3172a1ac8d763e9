# Settling hold at ff: a drift from the solver and a sum from the last gear

Once the ten-cycle pair moved v_lock by what the proportional copies still missed (`loop-ten-cycle-twin-walk.md`), the preset code at ff moved from 148.46 to 148.26 and the settling run there failed its drift condition. The runs below are the loop bench (`signoff sim`) and its settling deck rerun by hand with one input changed, working tree of 23 December 2026, side by side on one machine. The bench runs every deck with `xtrtol=7`; the runs by hand marked trtol 1 had XSPICE's own tolerance, which a deck with an A device otherwise falls back to.

| ff settling run | tolerance | drift over the hold | decision sum of 128 | settled |
|---|---|---|---|---|
| last gear, preset 147.68 (lock point of 3427949) | xtrtol 7 | -0.085 ps | 8 | yes |
| last gear, preset 148.46 (lock copy from the settled start) | xtrtol 7 | -1.19 ps | 2 | no |
| last gear, preset 148.26 (v_lock moved by the proportional copies) | xtrtol 7 | -0.79 ps | 8 | no |
| the same, 0.02 code lower | trtol 1 | +0.01 ps | -4 | yes |
| the same, 0.02 code higher | trtol 1 | -0.15 ps | 32 | no |
| preset 148.26, half a reference cycle longer | trtol 1 | +0.06 ps | 16 | yes |
| tracking at the 0.2 ps kick, preset 148.26 | xtrtol 7 | -1.05 ps | 0 | no |
| the same deck and inputs | xtrtol 3 | (time points written twice, not read) | | |
| the same deck and inputs | trtol 1 | -0.06 ps | 6 | yes |

## Causes

The drift came from the solver. The deck of the tracking row, run with nothing changed but the tolerance, drifted -1.05 ps at `xtrtol=7` and -0.06 ps with XSPICE's own tolerance, and the bench's figure came back exactly on a rerun, so the run is deterministic and the drift is integration error. The behavioural oscillator's phase is the integral of a frequency that the injector's packets move every reference cycle, and the loose tolerance let the solver take steps across them. With the tighter tolerance the settling deck took 381 CPU seconds against 314.

The decision sum came from the last acquisition gear. The 10 ps step is pulled in by about 58 equal decisions, and in the last gear each moves the integral by four times the tracking gain, so the integral winds up by about 0.014 code (15 kHz at ff). The reset gain of tracking takes microseconds to remove that, so the hold held it on the proportional path with a sum of 16 of the 16 allowed, and 32 with the preset 0.02 code higher. No choice of lock point makes that safe.

A dither of the modulator was tried first, because a fraction near 1/4 lets a first-order modulator beat slowly. In the whole bench, at `xtrtol=7`, the ff run still drifted -1.03 ps, and a phase-domain check of the modulator alone, undithered, dithered and second order, gave less than 0.15 ps of drift over the hold at every fraction. The logic keeps its plain modulator.

## Fix

- The settling deck runs with XSPICE's own truncation tolerance (`spice.ACCURATE_SPICEINIT`). The other decks keep `xtrtol=7`, because their figures are read from transistor waveforms that the loose tolerance does not move measurably, and it saves about a fifth of their time.
- The sequencer hands a calibrated loop to tracking, so the settling run now starts there (`START = 0`) with the same preset codes and 10 ps step, and holds the 0.2 ps kick setting through the run (`GAIN.kick` = 2), so that no kick switch falls inside it. Tracking's first microsecond integrates at twice the reset gain, half the last gear's rate. The model is started the same way for the comparison.

Rerun by hand with both changes, on the decks above:

| settling run, tracking at 0.2 ps, trtol 1 | tt | ss | ff | ff, half a cycle longer |
|---|---|---|---|---|
| drift over the hold | -0.13 ps | +0.31 ps | -0.06 ps | -0.05 ps |
| decision sum of 128 | 0 | 4 | 6 | 6 |
