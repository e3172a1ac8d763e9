# Model against the settling run

The settling run at tt (gear-3 start from the preset codes, 10 ps step) reaches lock at cycle 84 and holds it, but over its first 100 decisions it differs from the phase-domain model by 61 % of the step (`model_error_pct = 61.37`, limit 20 %). At ss (re-centred core) it holds lock from cycle 49 and differs by 50 % (`model_error_pct = 50.21`).

The model slews at the kick, 0.17 ps a cycle at the 0.2 ps setting. The settling run slews at 0.05 to 0.08 ps a cycle for its first 40 cycles and reaches lock only after about 100. Its v_int falls 0.3 mV below the preset's table value within 20 cycles of the start and recovers over the filter's time constant (0.54 us), and 0.3 mV at 234 MHz/V is 0.07 MHz, which costs 0.12 ps a cycle against the kick. The DAC table comes from operating points at whole codes, and the modulator's switching moves the filtered mean off that line (see the note on the DAC dither offset).

| Attempt | Change | model_error_pct at tt |
|---|---|---|
| 1 | DAC inner nodes started from the state of the integer part of the preset code | not printed, because the run stopped later, but its settling run slewed the same way (9.4 ps after 20 cycles) |
| 2 | DAC inner nodes started from the nearest whole code, which the modulator sends most of the time | 61.37 % |

The DAC dither run, which measured this offset and moved the preset, was dropped to save CPU time. The fix left is to give the model the DAC's dithered mean at the preset, measured in a short run of the DAC under the modulator, or to bring that run back and move the preset by it.

At ss two things add up. The phase error first grows from 10.0 to 10.5 ps over ten cycles before the loop slews, as at tt, and the loop then settles about 3.5 ps above the lock point that the detector deck found, while the model settles at zero. The detector deck holds the blocks around the detector but not the DAC and the logic, and at ss the remaining difference in loading moves the lock point by a few picoseconds.
