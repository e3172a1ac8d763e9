# The 3.75 GHz band barely oscillated

The switched winding took the whole 1.2 band ratio from a lower drain inductance. With k2 = 0.673 and Q 11 the shorted winding dropped the drain winding's Q from 9.4 to 4.0 (an AC run of `blocks/coils.sp` alone, switch on at 3 ohm), as Q_eff = (1 - k2^2) / (1/Q_D + k2^2/Q_SW) predicts, and the tank's parallel resistance fell from about 700 to 250 ohm while the band's head current rose only 52 %. In the iq bench at ss and 125 °C the clock outputs of the 20 mismatch samples reached 0.137 to 0.517 V differential peak in that band, and at ss and -40 °C the `qvco` bench's low edge of the band swung 0.20 V on the tank and 0.25 V at the outputs.

## What was changed

| | before | after |
|---|---|---|
| drain, gate and switched winding | 4.34, 2.19, 4.34 nH | 3.82, 2.76, 9.96 nH |
| k1, k2, k3 | 0.75, 0.673, 0.25 | 0.9, 0.46, 0.45 |
| drain winding's Q, 3.125 GHz open / 3.75 GHz shorted | 9.4 / 4.0 | 9.6 / 7.2 |
| head units a core, 3.125 / 3.75 GHz band | 150 / 230 | 180 / 270 |
| iq_buf tail | mirrored from the bias block | replica of its load resistors (`iq_buf-tail-reference.md`) |

- k2 was cut to 0.46, the largest value that keeps the shorted drain winding's Q at 7 or more. That alone moves the band by only about 10 %.
- k3 was raised to 0.45, so the shorted winding also takes inductance from the gate winding and k_GD falls from 0.9 to 0.69.
- The switched winding was made 9.96 nH, so that with the 110 fF of the open winding switch it resonates near 5 GHz, above both bands. Below its resonance the open winding adds about 10 % to the drain inductance in the 3.125 GHz band, which gives the rest of the ratio. Note that this compresses the 3.125 GHz band's tuning span from 17 % to about 14 %, and that a 15 % change of the switch's off capacitance moves that band by about 1.3 %.
- Each k3 step lowered the gate drive in the 3.75 GHz band, so k1 went from 0.75 to 0.9 (stacked windings). With k1 = 0.75 the band did not start with the tank's own loss across each tank even with 1.6 times the head current (attempt 2 below).
- The coils were scaled to centre both bands on the extracted core, and the 3.75 GHz band keeps 270 head units a core against 230. The 3.125 GHz band got 30 more units, because at ss with mismatch its outputs fell to 0.475 V once the other band was mended.

With these, the `qvco` bench gives a smallest clock peak of 0.595 V (ss, -40 °C) to 0.841 V (ff) and band margins of at least 2.57 % (the low side of the 3.125 GHz band at ff and -40 °C), and the iq bench's 20 samples at ss give 0.521 to 0.688 V with div2 following the tank in every sample (`signoff sim` of the `qvco` bench at tt, ss and ff and of the `iq` bench at ss, extracted core, run outside CI before the commit of these coils).

## Loop gain with the tank's own loss across each tank

The small-signal loop gain of at least 2 is not reached at every corner. The `qvco` bench starts each band at its low edge with a resistor equal to the tank's own loss (the AC parallel resistance with the heads off) across each tank, and the 3.75 GHz band starts there only at tt and -40 °C and at ff, and the 3.125 GHz band everywhere but ss at 125 °C. Three attempts were recorded, each with a start from rest at the low edge of the 3.75 GHz band at tt:

| attempt | what was changed | what it gave |
|---|---|---|
| 1 | k2 0.46, k3 0.35, L_SW 10.7 nH with k1 0.75 | starts with 1.4 times the tank's loss across each tank, not with 1.0 (loop gain between 1.7 and 2.0) |
| 2 | attempt 1 with 1.3 and 1.6 times the head current | no start with 1.0 times the loss: the heads run out of headroom and the pairs' gm grows slowly with current |
| 3 | k1 0.9 and k3 0.45 (the coils above), 230 and then 270 head units | starts with 1.0 times the loss at tt and -40 °C, not at 125 °C, nor at ss |

With 310 head units a core the 3.75 GHz band started at tt at both temperature ends and at ss and -40 °C, but not at ss and 125 °C, and that current would take the whole loop to about 42 mW at tt with the logic's estimate, over the 40 mW of the specification. The item stays open as `review_loop_gain_2` with its figures.
