# Magic flags every varactor gate as an uncontacted tap

Magic's full rules report licon.16 (all taps must be contacted) once on the gate of each of the 360 varactor fingers of qvco_core. The KLayout deck finds nothing there. The kit's generator cell for sky130_fd_pr__cap_var_lvt shows the same marker when it is checked alone, with and without its guard ring and at l = 0.25 and 0.5 um, also after a GDS round trip. In the kit's Magic technology file the varactor gate type is listed among the n-tap types, while the layer of contacted taps is grown into n-tap diffusion only, which appears to leave every varactor gate in the uncontacted set whatever is drawn around it. The marker is left as it is and is listed as an open drc item, because the varactor cannot be extracted as cap_var_lvt without that gate type.
