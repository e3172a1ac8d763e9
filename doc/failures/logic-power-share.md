# The logic draws more than its share of the power budget

## What was seen

The plan gives the logic 2.0 mW at tt. The `flow` bench's gate-level estimate of the routed logic in tracking is 5.29 mW in the clean-clone CI of 60d852e and 5.30 mW in that of 7447cf3 (routed layout, estimate). The whole loop stays within the specification's 40 mW: 31.60 mW of analog blocks in the loop bench's ten-cycle run and 5.30 mW of logic make 36.90 mW.

## Cause

The typical-corner power report of the 7447cf3 run gives 2.53 mW to the clock tree, 2.07 mW to the flops (mostly their internal power) and 0.71 mW to the combinational logic. Every one of the logic's flops takes clk_logic (78.125 MHz) or the fb clock each cycle, while most of them (the search, calibration and lock registers) change only during the sequence.

## Fix

Not made yet. Clock gating of the registers that hold still in tracking, with the kit's clock-gate cell, is the likely cure; it changes the RTL, the flow's clock tree and its timing, so it needs the flow, the logic bench and a whole CI. The item stands open as `logic_power` in `signoff/pending`.
