# pll_ctrl setup slack of -11.27 ns after the trigger scaling

## What was seen

The first flow run with the trigger-scaled drift differences (`signoff sim signoff/qpll.toml flow`, working tree of 23 December 2026) routed with no violation and 0.095 ns of hold slack, but gave -11.27 ns of setup slack at the slow corner, 18,550 cells and 6.43 mW at typical, against 0.281 ns, 8,989 cells and 5.28 mW before.

## Cause

The worst paths ran from `kept_integral` through two subtractions, an 11 by 18 bit product, a shift, a limit and an addition into `trigger_low` and `trigger_high`, 25.2 ns at the slow corner against a 12.8 ns cycle. The gear 1 prediction put a 7 by 3 by 9 bit product in front of the integral's input select. The resizer's repair of those paths grew the netlist, and the integral and DAC paths that had met before then missed by up to 5.8 ns.

## Fix

Each trigger's distance is registered when the scaling starts, and each quotient bit of the division adds that distance into the trigger's product as it comes (Horner's rule), so the product needs only an adder a cycle. The prediction is held in a register for a cycle before it loads the integral, and gear 1 loads it on its second cycle. The logic bench passes all its checks with this logic, and the sweep of lock from reset moved by up to 0.8 µs because the runs start a cycle later (the time budget in `doc/registers.md`).

## Still open

The flow run with that fix (`signoff sim signoff/qpll.toml flow`, working tree of 23 December 2026) routed with no violation and 0.118 ns of hold slack, but the setup slack at the slow corner is still -1.564 ns, with 14,606 cells and 7.07 mW at typical. The failing endpoints are `step_down` and `step_up` (to -1.56 ns), `trigger_low` and `trigger_high` (to -0.72 ns), the integral `acc` (to -0.68 ns) and `product_high`. The first two take the difference of the searched code's mean and the new home's mean, and the integral takes the home hand-over's mean moved by the expected step, each through the sequencer's input select. These differences and the trigger's final limit and addition must each get a register stage of their own before the flow can close, and the flow has not been run on such a change. The logic's power share of 2.0 mW stays missed, as before (5.28 mW before these changes).
