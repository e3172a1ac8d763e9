# DAC filter pole too close to the integral zero

In tracking the integral zero must lie at most a quarter of the DAC's RC pole at the reset gain. The filter was four res_high_po_0p35 sections of 118 um, sized as 0.47 Mohm for a 0.3 MHz pole into 0.9 pF of varactor load. The kit's res_high_po_0p35 gives about 1.11 kohm a micrometre plus 0.6 kohm of contact, so the four sections come to about 0.53 Mohm. The re-centred core's varactor groups load v_int with about 1.3 pF, and the string's own source resistance at code 128 adds to the resistor. The model bench measured the pole at 0.215 to 0.230 MHz, and with a DAC step of 1.1 to 1.7 MHz a code the pole lay only 1.8 to 2.7 times above the zero. At ss the loop peaked near the zero, and the random jitter estimate reached 1.71 ps against 1.5 ps.

## First fix, taken back

The filter was made one res_high_po_0p35 of 148 um (about 165 kohm), and the 0.2 pF MIM capacitor stays. The zero does not depend on the resistor, so the ratio rises with the pole. The poles before and after fit a fixed 41 to 45 kohm in series with the resistor, most of it the string's source resistance, so you should not expect the pole to scale with the resistor alone.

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

With bypass asserted the 260 ohm bypass switch shorts the resistor, so the bypass step after a bank change is as before (see the note on bypass settling). `dac_dev` at tt, with its own light load of one w=50 varactor, confirms it. Its 55-code bypass step settles in 18.2 ns (18.4 ns before), its pole rises from 1.02 to 3.05 MHz, and the ripple on v_int with d0 toggled every logic period rises from 199 to 785 uV peak to peak. Once the filter is switched back in, v_int settles with a time constant of about 0.27 us instead of 0.74 us at ss. The logic's lead on entering gear 3 uses the filter time constant in logic cycles (CAL[15:8]), which would have been about 20 to 21 cycles, not 41.

The loop bench and the spur bench were not run with this change here. The spur bench drives v_int from a source and does not contain the DAC.

The planted fault of the model bench drew this resistor ten times too long. In a patched clone of da41718 at ss the pole falls to 0.063 MHz (pole_to_zero 0.525), and the ramps give 41502 cycle slips and 1901 lock losses, so `ramp_peak_phase_error` fails.

## Why the faster pole was taken back

The loop bench's settling runs at ss and ff stopped reading as lock with the 165 kohm filter. At ss the phase drifted by -0.53 ps over the 128-cycle hold and at ff by -2.09 ps, and the settling run's kick at the 0.2 ps setting grew by 8% at ss, so the ten-cycle correction fell to 0.725 of it. The saved ss settling deck with the four old segments and nothing else changed held from cycle 72 with a drift of -0.01 ps (see `loop-settling-dac-filter.md`).

The cause is the size of one modulator step at the oscillator. A step of one code (1.2 to 1.7 MHz) held for one logic period of 12.8 ns moves v_int through the pole by about 2 pi f_p times 12.8 ns of a code, which is 23 kHz of oscillator frequency at 0.22 MHz and 65 kHz at 0.6 MHz. The 0.1 ps kick holds only about 59 kHz, so with the faster pole the modulator's steps reach the limit of the proportional path and the settled phase wanders until the integral has moved. The filter is back to four 118 um segments (about 0.53 Mohm) and CAL[15:8] resets to 56 cycles again.

So the rule that the zero lies at most a quarter of the pole can't be met with this DAC step by the pole alone. With the kick read correctly by the model bench (0.080 to 0.107 ps) the ratio at the 0.22 MHz pole is about 2.6 to 3.9. A smaller DAC step, a lower tracking gain or a kick at the 0.2 ps setting in tracking would each move the zero down or the holding range up, and each moves another row: the gain slows the ramps' tracking, and the larger kick doubles the loop bandwidth against the 4 MHz of the specification.

| Attempt | Change | Result |
|---|---|---|
| 1 | integral gain reset from 3 to 2 (`loop-integral-gain-reset.md`) | 4.94 at tt in the loop bench with the first loop's kick and pole, 2.54 at ff; 1.8 to 2.7 in the model bench with the re-centred core |
| 2 | filter resistor 165 kohm, pole near 0.6 MHz | 4.9 to 7.5 in the model bench, but the settling runs at ss and ff no longer hold lock, so it was taken back |
| 3 | tracking gain reset at 1 with the 0.53 Mohm filter, model bench at ss on 9f35adc with the gain changed in a scratch copy | pole_to_zero 5.05 (2.52 at gain 2), random jitter 0.80 ps, lock 11.75 µs, ramp peak 7.26 ps (6.92 at gain 2), no slip, loss or bank step |

The third attempt meets the rule at ss in the model with every other model row still met, so a tracking gain of 1 is the fix in view. It was not taken into the design yet, because the loop bench's settling runs and the model's agreement with them were run at gain 2 only, and a lower gain changes how the integral removes the frequency error of the step. The open item stays in `signoff/pending` until the loop bench has run at gain 1 at tt, ss and ff.
