# pll_ctrl timing at the slow corner

The first run of `pll_ctrl` through the stock flow closed at -18.9 ns of setup slack against the 12.8 ns clk_logic period, with the kit's slow library at 1.60 V and -40 °C and 311 failing endpoints. The logic had been written for simulation only. Three causes stacked up:

- The kit's full-adder map built every adder as a ripple chain, at about 1 ns a bit at the slow corner.
- The snap correction multiplied the integral's fraction by the filter register in the same cycle that added it to the integral, rounded it and fed it to the modulator.
- The decision pair ran through the whole sequencer in the cycle that it arrived: gear hand-over, the choice among the bank neighbours with its distances and comparisons, then the integral load. The retimer changes `dec_pair[1]` only about 3 ns before the clk_logic edge, so none of that fits however fast the adders are.

Fix, with the slack of each step from the placed design at the slow corner (ss, 1.60 V, 100 °C, the corner that the sign-off takes for sky130hd):

| step | setup slack |
|---|---|
| adders left to the flow's Kogge-Stone carry tree | -8.4 ns |
| Gray decode in a third flop stage, snap product from a register (the integral holds during the two-cycle snap, so the product belongs to the integral that it corrects) | -2.7 ns |
| the choice among the neighbours one cycle ahead for both endings of a resettle, the mean handed over one cycle after its last sample, and the lock window's two sums kept as one running sum | -1.1 ns |
| the decision pair captured in flops for the sequencer, and taken as it arrives by the integral, the DAC and the run count through a last AND-OR select of adders that synthesis may not share | -1.6 ns, with the input timed as it really arrives |

A first try registered the decision pair for every use. The logic bench then failed six of its 120 checks: the lock times grew by 1 to 2 µs, the search-residual case locked after 20.5 µs, and noise seed 13 stepped the bank and lost lock in its hold, because the acquisition gears' digital proportional path had one more logic cycle of delay. Taking the pair as it arrives only where it moves the DAC or the integral keeps the gears' loop delay, and all 120 checks pass with lock times within 0.7 µs of before.

The placed figures use ideal clocks. After the clock tree, whose latency gives the late decision pair another 1 to 1.5 ns, and the flow's own repair with a 0.2 ns setup margin, the routed design has 0.28 ns of setup slack at the slow corner, 0.18 ns of hold slack at the fast one and no routing violation (`benches/flow.py` run alone outside CI, 40 CPU minutes).
