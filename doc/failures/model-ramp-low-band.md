# Temperature ramps from a 12.5 Gb/s lock lost lock at tt

## What was seen

The ramps were to start from the lock of the channel sweep whose integral lies furthest from mid-scale. At tt and ss that lock is at 12.5 Gb/s (integral 164.1 at tt with the oscillator 19.3 MHz below its channel, 94.5 at ss with it 21.8 MHz above). The 3.125 GHz band's tuning was fitted at the corner's temperature alone, so at first the ramps saw no drift there and kept the DAC code within one code.

## Attempt

The model bench was given the 3.125 GHz band's oscillator runs at both temperature ends as well, at that band's kept bank (about 0.5 CPU minutes a corner). With them (`signoff sim signoff/qpll.toml model` at tt and ss, working tree of 23 December 2026, model and not the schematic) the ss ramps passed with no slip, no loss of lock and no bank step, 3.135 ps peak and the DAC code within 60 to 95. At tt the ramps kept the DAC code within 90 to 223 with no slip and no bank step, but lost lock five times and reached 807 ps. The 3.125 GHz band's fit at -40 °C there misses its own points by up to 30.3 MHz, against 5.9 to 11.5 MHz for every other fit of that run, and the code range of 133 is more than twice the 57 codes of the 3.75 GHz band at tt. The fit, not the loop, is the first suspect, and it was not resolved here.

## Fix

The ramps start from the 15 Gb/s sweep lock whose integral lies furthest from mid-scale, in the band whose drift is fitted from the oscillator benches at both temperature ends, and the 3.125 GHz band keeps its fit at the corner's temperature. Ramps at 12.5 Gb/s need that band's end fits mended first and stay open.
