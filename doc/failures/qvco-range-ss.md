# QVCO: integral range below 4.5 bank steps at ss

With a 35.5 fF bank LSB and integral groups of 21 and 18 fingers, the qvco bench measured 4.05 bank steps at ss and -40 C and 4.14 at ss and 125 C in the 3.75 GHz band at bank code 3, against 4.9 at tt. The kit's high MIM corner enlarges the bank step to 1.8 % of f while the varactor range stays, so the range in bank steps shrinks by the MIM spread.

The bank LSB is now 33.1 fF and the groups have 24 and 20 fingers, with their MIM capacitors scaled to match. At bank code 2, which holds both channels near mid-scale at tt, the bench then measures 4.66 and 4.76 bank steps at ss with a bank step of 1.77 % of f, and the range rule margin 0.375 R - (D + 0.5 s) is 0.76 bank steps. The range is still only 0.16 bank steps above its floor at ss and -40 C.
