# A drift step missed the law at the trigger by up to 11.2 codes

## What was seen

The model's forced bank step up at ss added 53.91 codes at DAC code 16 where the tuning law needs 65.15, so the loop landed 11.24 codes (about 13 MHz) off and the step cost 291.2 ps (`signoff sim signoff/qpll.toml model --corner ss` on 3427949). The difference was measured at start-up across the kept code and the code below it, about codes 56 to 110, and applied at the bottom of the DAC, where the varactors' slope is lower.

## Cause

The integral difference of a bank step is the bank's fixed rise of 1/f^2 over the slope of 1/f^2 in DAC codes where the varactors sit, so it belongs to the codes that the step spans. The two stored differences sample that span below and above the kept code, and the triggers lie 40 to 90 codes beyond both. The logic can only extrapolate from the two. In the model's tuning laws the span grows toward both ends of the DAC at ss, shrinks toward both ends at ff, and at tt grows toward the bottom and shrinks toward the top, so no straight-line trend of the two differences holds out to both triggers.

## Attempts

Each rule was applied to the lock points of the model's tuning laws at tt, ss and ff (the laws that the model bench fits, outside CI), in the 3.75 GHz band where the forced steps run, with the oscillator swept across one bank step about its channel in nine offsets. The figures are the law's difference at the trigger less the applied one, in codes: the largest over the sweep, and the step up and the step down with the oscillator on its channel.

| rule | tt | ss | ff |
|---|---|---|---|
| R1, the nearer difference as measured | 9.7; -0.5 / -5.4 | 18.9; +11.3 / +1.4 | 6.5; -5.6 / -4.4 |
| R2, the straight-line trend of the two differences carried to the trigger | 8.3; -7.9 / -1.5 | 16.1; +4.8 / +15.0 | 9.9; -9.9 / -2.0 |
| D, half of that trend | 8.3; -4.2 / -3.5 | 17.5; +8.1 / +8.2 | 7.8; -7.8 / -3.2 |

In the 3.125 GHz band R1, R2 and D gave at most 0.5, 0.7 and 0.6 codes at tt, 17.3, 34.6 and 25.1 at ss and 5.6, 6.6 and 5.2 at ff. Rule D with its move limited to a quarter of the difference was then run in the model bench (`signoff sim signoff/qpll.toml model` at each corner, working tree of 23 December 2026, model and not the schematic).

| forced step | law needs | added, rule D | error, logic of 3427949 / rule D | phase hit, logic of 3427949 / rule D | slips |
|---|---|---|---|---|---|
| tt up | +56.05 | +59.74 | -0.38 / -3.69 | 71.2 / 76.5 ps | 0 |
| tt down | -45.66 | -49.46 | +5.38 / +3.81 | 109.2 / 106.8 ps | 0 |
| ss up | +65.15 | +56.40 | +11.24 / +8.75 | 291.2 / 152.7 ps | 0 |
| ss down | -47.23 | -39.77 | -1.42 / -7.46 | 84.1 / 145.7 ps | 0 |
| ff up | +39.18 | +47.17 | -5.49 / -7.98 | 77.2 / 81.0 ps | 0 |
| ff down | -38.22 | -41.42 | +4.57 / +3.20 | 69.9 / 85.9 ps | 0 |

The logic of 3427949 was run by the same command on a clean copy of that commit on this machine.

## Fix

Rule D stands: the largest error falls from 11.24 to 8.75 codes and the largest hit from 291.2 to 152.7 ps, with no slip at any corner, though three of the six steps land further off. The logic bench's step up a whole bank step (47 codes) off now slips two cycles, raises lol and locks again, where it slipped one cycle and held lock before; it must end locked and does. Each drift step also toggles STATUS[14]. The ramp's 10 ps stays an aim. The first gear's limit cycle costs about 30 ps by itself, and two differences measured near mid-scale can't give the span at the DAC's ends to better than a few codes.
