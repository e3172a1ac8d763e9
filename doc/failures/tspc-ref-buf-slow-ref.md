# ref_buf slow ref edge

The first ref_buf split the reference after three inverters and drove ref through a pass gate and one inverter, with ref_b behind two inverters. At tt ref rose in 103 ps into 40 fF and tspc_div2, against the 80 ps limit. Wider drivers and a wider pass gate brought it to 72 ps, but the node behind the pass gate still rose in 140 ps into the 15 µm gate of the ref driver, so the driver switched late and slowly. The pass gate now sits in the lighter ref_b branch, ref is driven by two inverters with a 12 µm PMOS on the output, and ref rises in 59 ps at tt.
