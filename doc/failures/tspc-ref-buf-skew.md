# ref_buf skew on the falling reference edge

Once the pass gate had moved into the ref_b branch, ref_b rose 13 to 36 ps ahead of the falling ref at tt over several sizings, against the 10 ps limit, while the rising edge stayed within 14 ps. A falling edge crosses the pass gate through its NMOS, which was 1.5 to 2 µm wide, so the ref_b driver switched before the inverter ahead of the ref driver had pulled its 16 µm gate high. The pass gate NMOS is now 1 µm with a 2 µm PMOS, and that inverter has an 8 µm PMOS. The skew is 3.8 ps at tt, 7.7 ps at ss and 1.2 ps at ff.
