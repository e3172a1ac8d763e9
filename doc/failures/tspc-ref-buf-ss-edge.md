# ref_buf edge at the slow corner

The tspc_dev bench run once at ss (1.71 V, 125 °C) gave a ref_b fall of 84 ps and a ref_b rise of 78 ps into 20 fF, so the 80 ps edge limit is missed there by 4 ps. The design has not been tuned for the corner yet. A wider ref_b NMOS (2.5 to 3 µm in place of 2 µm), with the pass gate re-balanced to keep the skew below 10 ps, is the expected fix, and it costs little power because ref_buf draws 0.08 mW.

The drivers were widened later, when the crossed corners showed the same miss at slow and cold, and the edge is now 72 ps at ss with high R and C (see `crossing-ref_buf.md`).
