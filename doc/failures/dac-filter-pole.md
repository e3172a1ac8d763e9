# DAC filter pole too close to the integral zero

In tracking the integral zero must lie at most a quarter of the DAC's RC pole at the reset gain. The filter was four res_high_po_0p35 sections of 118 um, sized as 0.47 Mohm for a 0.3 MHz pole into 0.9 pF of varactor load. The kit's res_high_po_0p35 gives about 1.11 kohm a micrometre plus 0.6 kohm of contact, so the four sections come to about 0.53 Mohm. The re-centred core's varactor groups load v_int with about 1.3 pF, and the string's own source resistance at code 128 adds to the resistor. The model bench measured the pole at 0.215 to 0.230 MHz, and with a DAC step of 1.1 to 1.7 MHz a code the pole lay only 1.8 to 2.7 times above the zero. At ss the loop peaked near the zero, and the random jitter estimate reached 1.71 ps against 1.5 ps.

## Fix

The filter is now one res_high_po_0p35 of 148 um (about 165 kohm), and the 0.2 pF MIM capacitor stays. The zero does not depend on the resistor, so the ratio rises with the pole. The poles before and after fit a fixed 41 to 45 kohm in series with the resistor, most of it the string's source resistance, so you should not expect the pole to scale with the resistor alone.

## Results

Model bench on the schematic, before from the clean-clone sign-off run of 5336b42 and after from `signoff sim` at da41718. Jitter figures are estimates.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Filter pole (MHz) | 0.220 | 0.606 | 0.215 | 0.586 | 0.230 | 0.635 |
| pole_to_zero | 2.159 | 5.935 | 1.792 | 4.879 | 2.702 | 7.478 |
| random_jitter_ps | 0.354 | 0.356 | 1.712 | 1.327 | 0.235 | 0.241 |
| Jitter from the DAC and string (ps) | 0.194 | 0.183 | 1.246 | 0.842 | 0.096 | 0.093 |
| Jitter from the modulator (ps) | 0.030 | 0.079 | 0.074 | 0.156 | 0.021 | 0.055 |
| lock_time_us | 21.069 | 20.544 | 20.838 | 21.696 | 17.907 | 17.869 |
| ramp_peak_phase_error_ps | 2.830 | 3.391 | 9.323 | 8.712 | 1.734 | 2.213 |
| cpu_minutes | 4.724 | 5.445 | 4.014 | 4.662 | 5.443 | 5.511 |

The ramps show no cycle slip, lock loss or bank step at any corner, before or after. The lock time moves within the spread of its six runs and stays an open item of the sequence.

## What the resistor also sets

The modulator's error reaches the oscillator through the pole, and its line grew 2.1 to 2.6 times with the pole. It is now 0.055 to 0.156 ps rms, above the 0.05 ps that the integral path was budgeted with a 0.3 MHz pole. It adds in quadrature to the oscillator's 0.20 to 1.0 ps, so the total hardly moves at tt and ff.

The resistor's thermal noise below the pole falls with the resistance, and at ss, where the loop bandwidth is lowest, the DAC line fell from 1.25 to 0.84 ps. At tt and ff more of its noise now lies above the old pole, and the line is about the same.

With bypass asserted the 260 ohm bypass switch shorts the resistor, so the bypass step after a bank change is as before (see the note on bypass settling). `dac_dev` at tt, with its own light load of one w=50 varactor, confirms it. Its 55-code bypass step settles in 18.2 ns (18.4 ns before), its pole rises from 1.02 to 3.05 MHz, and the ripple on v_int with d0 toggled every logic period rises from 199 to 785 uV peak to peak. Once the filter is switched back in, v_int settles with a time constant of about 0.27 us instead of 0.74 us at ss. The logic's lead on entering gear 3 uses the filter time constant in logic cycles (CAL[15:8]), which is now about 20 to 21 cycles, not 41.

The loop bench and the spur bench were not run with this change here. The spur bench drives v_int from a source and does not contain the DAC.

The planted fault of the model bench draws this resistor ten times too long. In a patched clone of da41718 at ss the pole falls to 0.063 MHz (pole_to_zero 0.525), and the ramps give 41502 cycle slips and 1901 lock losses, so `ramp_peak_phase_error` fails.
