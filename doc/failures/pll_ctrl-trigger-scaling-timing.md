# pll_ctrl setup slack of -11.27 ns after the trigger scaling

## What was seen

The first flow run with the trigger-scaled drift differences (`signoff sim signoff/qpll.toml flow`, working tree of 23 December 2026) routed with no violation and 0.095 ns of hold slack, but gave -11.27 ns of setup slack at the slow corner, 18,550 cells and 6.43 mW at typical, against 0.281 ns, 8,989 cells and 5.28 mW before.

## Cause

The worst paths ran from `kept_integral` through two subtractions, an 11 by 18 bit product, a shift, a limit and an addition into `trigger_low` and `trigger_high`, 25.2 ns at the slow corner against a 12.8 ns cycle. The gear 1 prediction put a 7 by 3 by 9 bit product in front of the integral's input select. The resizer's repair of those paths grew the netlist, and the integral and DAC paths that had met before then missed by up to 5.8 ns.

## Fix

Each trigger's distance is registered when the scaling starts, and each quotient bit of the division adds that distance into the trigger's product as it comes (Horner's rule), so the product needs only an adder a cycle. The prediction is held in a register for a cycle before it loads the integral, and gear 1 loads it on its second cycle. The logic bench passes all its checks with this logic, and the sweep of lock from reset moved by up to 0.8 µs because the runs start a cycle later (the time budget in `doc/registers.md`).

## Second fix

The flow run with that fix (`signoff sim signoff/qpll.toml flow`, working tree of 23 December 2026) routed with no violation and 0.118 ns of hold slack, but the setup slack at the slow corner was still -1.564 ns, with 14,606 cells and 7.07 mW at typical. Its failing endpoints were `step_down` and `step_up` (to -1.56 ns), `trigger_low` and `trigger_high` (to -0.72 ns), the integral `acc` (to -0.68 ns) and `product_high`. OpenSTA on that routed netlist showed why each path was long: every adder came out of synthesis as a ripple chain of `maj3` cells, about 0.7 ns a bit at the slow corner. ABC maps against the typical library and recovers area on every path shorter than the longest one it sees, so the longest new paths let every adder of the design relax to a ripple chain.

The stored differences now register their two ends in the sequencer and subtract them a cycle later, and the trigger scaling starts a cycle after the request, once the differences have followed. The scaling registers each quotient bit before it enters the products, and registers the limited moves before they are added to the differences, so the triggers are ready 15 logic cycles after the landing instead of 12. A first run with these stages alone gave -0.013 ns at the slow corner (13,824 cells, 7.82 mW), its one failing path running from the search's count span through both products of the gear 1 prediction into `prediction_held`. The prediction's two products now take a cycle each, and gear 1 loads the prediction on its third cycle instead of its second.

A third change was tried and reverted: computing the drift step's new integral a cycle ahead of the request. With the request taken a cycle late, the integral moved by 0.004 codes more than TRIGGER_LOW in the logic bench's forced step, and with the integral held for that cycle the jump was exact but the forced step up slipped one cycle at tt and ff (the logic bench, working tree of 23 December 2026), so the step's adder stays behind the integral's input select, where it met timing once the other paths were short.

With these changes the flow run (`signoff sim signoff/qpll.toml flow` with `FLOW_CORES=4`, working tree of 23 December 2026, beside three `model` benches) routed with no violation, 0.329 ns of setup slack at the slow corner and 0.133 ns of hold slack at the fast one, 13,067 cells on a die of 318,897 µm², and 8.11 mW at typical. The logic bench passes all 244 checks, and the model bench's rows hold at tt, ss and ff (`doc/registers.md`).

## Still open

The logic's power share of 2.0 mW stays missed (`logic_power` in `signoff/pending`): 8.11 mW at typical, against 5.37 mW before the changes for lock from any channel position. With the loop bench's 31.59 mW of analog supply at tt, the whole loop comes to 39.7 mW, under the specification's 40 mW by only 0.3 mW.
