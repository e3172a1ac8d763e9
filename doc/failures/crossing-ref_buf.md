# ref_buf edges at ss and at slow and cold

With the slow corner's high R and C, the reference buffer's edges into its loads (40 fF and tspc_div2 on ref, 20 fF on ref_b) were 78 to 92 ps, and at the slow and cold crossing ref_b rose in 83 ps, against the 80 ps limit. The earlier ss figure of 84 ps had been taken with nominal R and C, and the MIM loads are 15% larger at the high cap corner. Widening only the ref_b driver brought the edges to 79 ps at ss but left ref_b falling 9 ps after ref rose, because ref_b falls when bd rises through the pass gate's PMOS.

The fix widens every stage after the input inverter, and widens the PMOS of the pass gate (2 to 4 µm) more than its NMOS (1 to 1.2 µm), so that the ref_b fall keeps up with the ref rise without pulling the ref_b rise ahead of the ref fall. The drivers are now 5/14 µm on ref and 3.5/10 µm on ref_b. The worst edge at ss is 72 ps (ref_b rising), the skew stays within 6 ps at every corner and crossing, and the buffer draws 0.097 mW at tt in place of 0.083 mW. The first inverter, and so the load on the reference pad, is unchanged.
