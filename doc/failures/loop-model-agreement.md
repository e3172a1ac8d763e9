# Model against the settling run

The loop bench compares the phase-domain model with its settling run: a 10 ps step from the last acquisition gear at the preset codes, oscillator and dividers behavioural, every other block on transistors. `model_error_pct` is the largest difference over the first 100 decisions in percent of the step, with a limit of 20%. The model runs pll_ctrl itself and takes K_prop, the tuning slope, the DAC step, the RC pole and the kick from the bench at the same corner.

## Causes found

The settling run at tt reached lock at cycle 84 and held it, but over its first 100 decisions it differed from the model by 61% (attempts 1 and 2, with the detector's lock point then searched away from the loop's loads). In the sign-off run of 5336b42 it differed by 33% at tt and 50% at ss, and a run of 75741a2 gave 58% at ff. Those runs, replayed through the model offline, give the same figures (33.10, 50.19 and 58.02%). Three causes account for most of the difference.

The bench's logic wrapper holds pll_ctrl's preset state, with the DAC register at the whole part of the preset code, until the reset synchroniser lets go two logic clocks after the first reference edge. The modulator then starts from a zero error, so its first code is the whole code too. For three logic cycles the DAC sits up to one code below the preset, and v_int falls linearly by 0.15, 0.24 and 0.32 mV at tt, ss and ff (fractions of 0.44, 0.60 and 0.97 of a code) before it recovers through the filter. At ff this slowed the first 20 cycles to about a third of the kick's slew. The model started with the modulator already running and v_int on the preset.

The first 100 decisions run at the 0.2 ps setting, and the bench hands over the kick at the 0.1 ps setting. At tt that kick came from the locked part of the run, where the decisions alternate, and read 0.049 ps, while the 0.2 ps setting moved 0.180 ps a decision. One packet also spreads over four reference cycles (0.034, 0.068, 0.050 and 0.028 ps at tt), where the model put it all in the next cycle.

At tt and ss the settling run settles 2.7 and 3.4 ps after the lock point that the detector deck finds, and near lock its decisions do not follow the phase error. The settling deck runs with a largest step of 100 ps, and the detector deck with 5 ps. With the detector deck of the tt run held for eight reference cycles, fb 2 ps after the lock point gave eight zeros at 5 ps and a mixed 0 0 1 0 1 0 0 1 at 100 ps. A source whose corners fall 150, 170, 310 and 330 ps after each reference edge, which makes ngspice cut its step there, gave eight zeros again at 100 ps. The model settles on the lock point, so this offset alone is 27 to 35% of the step. At ff the run settled 0.1 ps from the lock point.

## Attempts

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | DAC inner nodes started from the integer part of the preset code | not printed (run stopped) | | |
| 2 | DAC inner nodes started from the nearest whole code | 61.37% | | |
| | as 2, with the detector's lock point among the loop's loads (sign-off run of 5336b42, ff from 75741a2) | 33.16% | 50.21% | 58.02% |
| 3 | model holds the DAC at the whole code for the wrapper's three logic cycles | 37.57% | 39.02% | 19.39% |
| 4 | as 3, with the kick shares of each setting that the settling run measured | 33.83% | 40.28% | 15.49% |
| 5 | as 4, against the settling deck with the breakpoint source, run by hand for 110 cycles | 9.30% | | |
| 6 | loop bench with the breakpoint source and the kick shares, DAC filter of 165 kohm (pole 0.54 to 0.6 MHz) | 8.23%, 14.68% | 33.28% | 49.77%, 51.01% |
| 7 | as 6, DAC filter back to 0.53 Mohm (pole near 0.22 MHz), model kick from the settled offset, loop bench at d79717c by `signoff sim` | 8.83% | 19.35% | 32.75% |

Attempts 3 and 4 are the model replayed offline on the settling runs of the sign-off run of 5336b42 (tt and ss) and of a run of 75741a2 (ff); the loop bench was not run for them. With attempt 4 the model follows the tt run within 0.20 ps over the first 50 decisions, until the run stops 2.7 ps short of the lock point.

For attempt 5 the settling deck of the tt run of 5336b42 was run again by hand with the breakpoint source and a stop after 110 cycles (433 CPU seconds). Its errors match the first run within 0.01 ps up to cycle 48, and the loop then goes on to the lock point and holds within 0.56 ps of it on average. Without the kick shares the model differs from that run by 55.88%, because the bench hands over 0.049 ps at the 0.1 ps setting.

The ss run also starts with three packets the wrong way, although the detector decides fb late from the first edge, and the model has no cause for that in its block figures.

Attempt 6 is the loop bench itself (tt on 264255d before the logic of b87fe73 and on 6f789a2, ss on 264255d, ff on 6c1fc8e and 6f789a2). With the faster filter the whole-code hold at the start pulls v_int down about three times faster. At ss v_int fell 0.67 mV in six cycles, twice what the hold gives through the 0.54 MHz pole in the model, and stayed 0.1 to 0.3 mV low for 50 cycles, so the phase first rose from 10 to 12 ps. The model, with no offset of the modulated mean, parts from the run there. The model takes that offset (`dac_offset`) and v_int's start (`start_offset`) as conditions, so a bench that measures the modulated mean can hand it over.

The early drop is also likely faster in the settling run than in the oscillator it stands for. The 165 kohm resistor meets only the 0.2 pF filter MIM at v_int (about 33 ns), and the varactor groups (about 1.3 pF) sit behind their own 11 kohm feeds, while the behavioural oscillator of the settling deck reads v(v_int) itself. The model has one pole from the measured step response. The filter has since gone back to 0.53 Mohm (9f35adc), where the first time constant is 106 ns against 0.72 us in all.

The row is met at tt and missed at ss and ff in these runs. With the filter back at 0.53 Mohm (9f35adc) the start's dip is about three times slower again, and the tt rerun with the breakpoint source on the slower filter agreed within 8.72% (a test case of the model). The loop bench had not been run at ss and ff on 9f35adc when this note was written.

With the extracted QVCO core in every oscillator bench (clean-clone CI of 4f4f8c2), the figures are 9.30% at tt, 17.89% at ss and 40.16% at ff. No change was made to the model or the settling run for this. The core's fixed capacitance lowered K_prop and the tuning slope at each corner, and the gap at ff grew from 32.75%.

## Causes found after the drawn core

In the clean-clone CI of acfd234 the figures were 10.46%, 25.85% and 25.86%. Replayed offline on that run's settling data, three more causes account for most of the gap at ss and ff.

The bench handed the model only the first four cycles of each packet, about three quarters of it (`loop-kick-whole-packet.md`), so the model's kick and its slew were too small, and the constant that the fit leaves over was dropped. That constant is the phase that the proportional path adds with no net push, because the injector's rest is 0.6 to 1.3 mV off the half supply at which the behavioural oscillator's v_prop term is zero. It slows the run by 10 to 19 kHz (0.017 to 0.032 ps a cycle) against a model that has no such term.

The logic held the DAC at the whole code for three logic cycles, which the product never does, and the model copied the hold. The settling run now compiles the logic with PRESET_RUNNING, so the host never asserts rst_n and a 1 ps reset at time zero clears every flop outside the preset: the modulator dithers the DAC from the first logic clock.

The DAC's filtered mean under the modulator is not the table's line between two whole codes, and the first section of the filter takes v_int to it within some 50 ns. A DAC run with its buffers, the varactor load and the logic alone at gain 0 (`dac_mean`) finds 84 to 139 uV below the table, and the bench presets the code whose modulated mean gives the lock point. In the settling run itself v_int lies 76 to 160 uV below the preset over cycles 2 to 12 and 51 to 188 uV below the table over the hold.

## Attempt 8

The model now gets the whole packet (the shares of the first three cycles and the tail ratio), a logic that runs from time zero, the channel moved by the injector's rest (the fit's constant over the tuning slope), the DAC's modulated mean from the hold (v_int against the table at the mean code of the d-bits) and v_int's start from cycles 2 to 12. The settling run ends at cycle 220, before tracking drops to the 0.1 ps kick, so its hold runs at one setting.

| Run | tt | ss | ff |
|---|---|---|---|
| offline replay of the CI of acfd234 with the whole packet and the rest | 9.22% | 26.18% | 18.83% |
| the same with the modulated mean and the start from the run | 7.47% | 17.21% | 7.35% |
| loop bench, `signoff sim` on the working tree of 2026-12-22 | 10.97% | 16.73% | 4.76% |
| loop bench, `signoff sim` of each corner on the working tree of ae8c3f0 (twelve open cycles, injector rest in the preset, walk fitted) | 8.01% | 14.30% | 5.32% |

At ss the run still settles 1.3 to 1.6 ps after the detector deck's lock point, where the model settles on it, and its first packets go the wrong way for two or three cycles while the injector leaves its operating point. Both are in the remaining 1.7 ps.
