# prop_inj kick follows the R and C corners

`benches/bbpd_dev.sp` gave a kick of 0.100 ps at tt for the 0.1 ps setting, 0.143 ps at ss (high R and C, 1.71 V, 125 C) and 0.069 ps at ff (low R and C, 1.89 V, -40 C), so the bench check of 0.1 ps within 20% fails at both corners. The packet is one 1 um MIM unit times the plate swing, and the kick is the packet times R_leak, so it follows the product of the MIM and res_high_po corners. The MIM edge term weighs heavily on a 1 um unit, which moves by +31% and -25% between the cap corners while R_leak moves by 14%. No fix is in yet. A 2 um unit with a quarter of R_leak and four times the hold capacitor would bring the capacitor spread down to about 20%, and the product of the two corners would remain.
