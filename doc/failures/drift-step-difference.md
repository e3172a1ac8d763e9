# A forced bank step slipped cycles at ss and tt

## What was seen

In the clean-clone CI of b4c7316 the model's forced bank step cost 14,072 ps and two cycle slips at ss, 173 ps at tt and 8.6 ps at ff. In that of 60d852e, on the re-balanced tank, it cost 9,447 ps and one slip at tt (bank 3 to 2, a step down), 26,382 ps and four slips at ss (bank 1 to 2, a step up) and 2,471 ps at ff (bank 5 to 4). The temperature ramps passed only because the integral range kept the tracker idle.

## Cause

The drift tracker added, on a step up made when the integer code fell below 16, STEP_UP, the difference measured at start-up between the kept code and the one above it, which lay at about codes 110 to 200; and on a step down above 239 it added STEP_DOWN, measured at about codes 55 to 150. The integral difference of one bank step is the bank's frequency step over the tuning slope where the varactors sit, and that slope changes along the DAC: in the model of 60d852e it ran from 0.76 MHz a code at code 16 to 1.29 MHz a code at code 128 at ss, so a step there needed 67.3 codes where 45.7 were added, 21.6 codes (26 MHz) short. The same reading gave 12.8 codes at tt and 8.1 codes at ff for the directions that the bench took. The 80-fold spread between tt and ss is the spread of that error, because the phase hit grows about as its square.

Runs that put the exact difference at the trigger into the stored registers (a development copy of the logic with the registers writable, the model's states of the three corners of the model bench at 60d852e, outside CI) showed it: the step cost 9.2 to 10.5 ps and no slip at every corner; 2 codes off, 13 to 21 ps; 5 codes off, 518 to 668 ps; 8 codes off, 2.0 to 2.4 ns; 12 codes off, a slip. The gears' re-entry after a step, in the second gear, pulls in a few codes only, through its 2-code proportional term and the steer of 24-decision runs.

Two faults of the model lay under the figures. Its bank law scaled the frequency by a factor, as if the bank capacitance were a fixed share of the whole tank, so the bank step in Hz varied only 5% along the DAC; the loop bench's static tuning points show the bank adding a fixed capacitance instead (at ss, 1/f^2 rises by 0.002277 and 0.002365 GHz^-2 from bank 1 to 2 at 0.3 and 1.5 V, while the step in Hz rises from 53.9 to 70.1 MHz). And its plant switched the varactors at once, while v_int reaches them through their feed resistors in the 8 to 13 ns that the model bench fits from its tuning run, against the bank switches' nanosecond.

## Fix

- The model adds the bank code's fixed rise of 1/f^2 (`model/tuning.py`), so the difference of a step depends on where the varactors sit and not on the bank, and the plant lets the varactors see v_int through the fitted feed and group lags (`model/plant.py`).
- A step up, made near the bottom of the DAC, adds -STEP_DOWN, the difference measured below the kept code, and a step down adds -STEP_UP, the one measured above it. Both stay as measured after a step, because the difference belongs to the codes and not to the bank.
- The loop lands in the first gear, whose steer of 16 codes a slip and 9-code proportional term pull in what the difference still misses.
- The bank output is held one logic cycle (12.8 ns) after the DAC code takes the new integral, so that the step's two halves reach the tank together.

## Attempts and what they gave

The first row is the model bench in the clean-clone CI of 60d852e and the last that of 7447cf3; the others are the model's forced step with the logic of 7447cf3 before its commit in Verilator, on the states that the model bench reached at the three corners (outside CI). Hit and cycle slips, step up / step down.

| attempt | tt | ss | ff |
|---|---|---|---|
| as at 60d852e (the step the bench chose) | 9,447 ps, 1 slip (down) | 26,382 ps, 4 slips (up) | 2,471 ps, 0 (down) |
| differences measured on the step's side, first-gear landing, varactors at once | 26.9 / 44.0 ps, 0 | 214.9 / 50.5 ps, 0 | 36.5 / 36.5 ps, 0 |
| the same with the varactors behind their feed | 99.6 / 102.6 ps, 0 | 399.4 / 216.1 ps, 0 | 67.5 / 90.2 ps, 0 |
| and the DAC code leading the bank by a logic cycle | 70.9 / 91.2 ps, 0 | 317.9 / 82.0 ps, 0 | 62.6 / 67.9 ps, 0 |
| the same, model bench in the clean-clone CI of 7447cf3 | 72.6 / 92.9 ps, 0 | 318.3 / 106.8 ps, 0 | 62.5 / 70.9 ps, 0 |

The first gear alone, with the exact difference and the varactors at once, costs 30 to 34 ps, its limit cycle; with 10 codes off it stays under 100 ps and with 20 codes off near 1 ns, and no step slips up to 20 codes. The step up at ss still misses by 11.2 codes, because the model's curve at ss continues below the 0.48 V that its run reached in a straight line, while the difference it adds was measured above 56 codes. The whole-step-off case of the logic bench (47 codes) slips one cycle and keeps lock.

With the bypassed DAC's measured response in the model and gear 3's four-cycle hold, the bank's delay behind the DAC code was varied. Each row gives the model's forced step with pll_ctrl in Verilator on the plant figures that the model bench measures at each corner (seed 1), up / down:

| bank delayed behind the DAC code by | tt | ss | ff |
|---|---|---|---|
| none | 118.3 / 192.8 ps, 0 | 329.2 / 405.3 ps, 0 | 82.4 / 146.2 ps, 0 |
| one logic cycle (kept) | 55.2 / 62.9 ps, 0 | 201.7 / 262.4 ps, 0 | 376.5 / 57.8 ps, 0 |
| two logic cycles | 185.3 / 163.5 ps, 0 | 127.9 / 201.4 ps, 0 | 183.4 / 137.5 ps, 0 |
| three logic cycles | 328.8 / 312.5 ps, 0 | 212.5 / 248.4 ps, 0 | 308.7 / 252.7 ps, 0 |

The three-cycle delay took its steps at DAC codes 73 to 207 instead of at the triggers, so its row does not test the delay alone. No delay brings a step near 10 ps; the first gear's pull-in of the 3.4 to 8.2 codes that the scaled difference misses sets the hit, and its peak varies by several times with the state at the step.

The steps now keep lock with no slip at every corner, and the ramp's 10 ps stays an aim, open in `signoff/pending` as `review_drift_step_10ps`: the first gear's limit cycle and the difference's error at the trigger set the hit. Measuring the differences two bank codes out at start-up would cut the error but adds two resettles of 1 to 1.5 µs to a lock time of up to 19.5 µs against 20.
