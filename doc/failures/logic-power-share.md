# The logic draws more than its share of the power budget

## What was seen

The plan gives the logic 2.0 mW at tt. The `flow` bench's gate-level estimate of the routed logic in tracking is 5.29 mW in the clean-clone CI of 60d852e and 5.30 mW in that of 7447cf3 (routed layout, estimate). The whole loop stays within the specification's 40 mW: 31.60 mW of analog blocks in the loop bench's ten-cycle run and 5.30 mW of logic make 36.90 mW.

## Cause

The typical-corner power report of the 7447cf3 run gives 2.53 mW to the clock tree, 2.07 mW to the flops (mostly their internal power) and 0.71 mW to the combinational logic. Every one of the logic's flops takes clk_logic (78.125 MHz) or the fb clock each cycle, while most of them (the search, calibration and lock registers) change only during the sequence.

## Fix

The first attempt splits the logic into its modules and puts the registers that change only in the sequence behind the kit's clock gate (sky130_fd_sc_hd__dlclkp_1): the register file behind `we`, the search, the sequencer's states and records, the means and choices of acquisition, the prediction, the snap product, the slip counts, the stored differences, the scaling and the lock verdicts, twelve gates in all. Each gate opens whenever its registers can change, so the behaviour is the same: the logic bench's 25 cases and the model bench at tt were run once with the split logic and the single module side by side in Verilator, their outputs compared at every falling clock edge, with no difference and the same figures (lock_time 15.23 µs, lock_time_worst 17.65 µs, forced step hits 77.0 and 89.3 ps at tt). In the flow, synthesis gave 12,535 cells, and the clock tree builder found 154 flops left on clk_logic and 840 behind the gates. A `signoff sim` of the flow bench on that commit (e53d91b) outside CI gave 2.674 mW at typical, 13,526 cells and 0.195 ns of hold slack, but -0.0171 ns of setup slack, as its clean-clone CI did (`doc/failures/logic-setup-gated-launch.md`); with that path fixed, the same bench gave 2.380 mW: 1.112 mW in the clock tree, 0.697 mW in the flops and 0.571 mW combinational.

## Later attempts

Each attempt is one `FLOW_CORES=4 signoff sim signoff/qpll.toml flow` on a copy of the logic with the setup path fixed, with one change to `flow/config.mk`, outside CI and two at a time. Power is the flow bench's estimate at typical with the activity of the routed netlist in tracking.

The per-instance report of the fixed run (`report_power -instances` at typical with the same activity) put the clock tree's buffers at the top: the flow had inferred sky130_fd_sc_hd__clkbuf_16 for every one of its 135 buffers, each taking 14 µW of internal power alone where its clock runs, and the 154 flops left on clk_logic sat behind 16 leaf buffers, with nine delay buffers matching their latency to that of the gated trees. The fb domain's 17 flops at 156.25 MHz and their three buffers took about 0.2 mW.

| attempt | power at typical | clock tree, flops, combinational | setup and hold slack | cells | die |
|---|---|---|---|---|---|
| 2: `CTS_BUF_LIST` of clkbuf_4 and clkbuf_8 (the tree took clkbuf_8 as root and sink buffer) | 2.080 mW | 0.810, 0.696, 0.574 mW | 0.480 ns, 0.104 ns | 12,761 | 314,720 µm² |
| 3: the same with 45% core utilisation and 0.6 placement density, for shorter clock wires | 2.148 mW | 0.887, 0.703, 0.558 mW | 0.480 ns, 0.127 ns | 12,845 | 210,150 µm² |
| 3, again with sink clusters of up to 30 flops and 60 µm | 2.146 mW | 0.886, 0.703, 0.557 mW | 0.451 ns, 0.129 ns | 12,816 | 210,150 µm² |
| 4: `CTS_BUF_LIST` of clkbuf_4 alone, on the die of attempt 2 (a list of clkbuf_2 and clkbuf_4 gave the same tree) | 1.939 mW | 0.667, 0.696, 0.576 mW | 0.450 ns, 0.096 ns | 12,938 | 314,720 µm² |

The smaller die did not lower the power: the denser placement's clock tree took 0.08 mW more, which the logic's own figures do not explain; the stage logs were not compared. The committed flow takes attempt 4, which meets the 2.0 mW share by 0.06 mW. What is left in the clock tree is mostly the always-running tree of the 154 flops on clk_logic and its delay buffers, so fewer flops outside the gates is the next step if the share tightens.

## Over the share again

The clean-clone CI of 25b74b0 estimates the routed logic at 2.048 mW (12,941 cells, 0.276 ns and 0.119 ns of slack), where that of ae2123f gave 1.872 mW (12,838 cells, 0.553 ns and 0.100 ns) for logic that differs only in two constants of the sequencer, the length of gear 3's bypassed hold (both routed layout, estimate). Cause: the flow's placement and clock tree, and with them its power estimate, move by about a tenth with any change of the netlist, and the share's margin of 0.06 mW lies inside that spread. No fix yet; `logic_power` stands in `signoff/pending`, and fewer flops on the ungated clock remains the step that would give the share a margin larger than the spread.
