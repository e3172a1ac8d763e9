# tspc_div missed states with a stretched clock

A development run drove div2 from a kit inv_4 at 4.5 GHz, and the divide-by-12 mode divided by 18. Every falling step of a counter flop output took two input cycles. The input buffer then had a 2:1 PMOS to NMOS ratio, which stretched the high half of the internal clock until its low half reached only 0.35 V, so the precharged node of the third flop rose only to 0.8 V and could not pull o3 down. Both buffer inverters now have a 3:1 ratio and the same run divides by 12 at 4.5 GHz. You should keep the div2 duty cycle in view when the divider ahead changes, because this limit moves with it.
