# scrim-quad datasheet

scrim-quad delivers I and Q clocks at 3.125 GHz or 3.75 GHz from a 156.25 MHz reference on SKY130, for a quarter-rate serializer at 12.5 or 15 Gb/s. Every figure in this sheet names the run that made it and says whether it comes from a schematic, simulated with junction areas and estimated wire loads, from an extracted layout, or from the phase-domain model, and the logic rows come from the RTL. The QVCO core is the one drawn block. Every sign-off bench that simulates it takes its extraction with capacitance only, beside the other blocks as schematics, and says "schematic, qvco_core extracted". Random jitter and phase noise are estimates of the model from simulated sensitivities and device noise.

## Operation

After reset the logic calibrates the loop at 12.5 Gb/s. It checks that the oscillator runs, decides the band by one frequency count, searches the bank by successive approximation, pulls the loop in through three acquisition gears, measures the integral step of the neighbouring bank codes, and then tracks with the 0.2 ps kick for 1 µs and the 0.1 ps kick after it. Those settings are sized in the 3.75 GHz band. In the 3.125 GHz band, where K_prop and the DAC step are about half as large, tracking doubles the integral gain and drives one more kick unit, 0.13 to 0.15 ps after the first microsecond (model bench, clean-clone CI of ae2123f). Lock is flagged after two exact 128-cycle frequency counts with a balanced decision sum and a quiet integral. To run at 15 Gb/s you write CTRL.rate = 1, which restarts the sequence with the divide ratio of 24. A failed search or a dead oscillator raises cal_fail instead of lock. While tracking, the logic steps the bank by one code when the DAC code leaves 16 to 239, with the integral step recorded on that side of the kept code and the new DAC code a logic cycle ahead of the bank, so the loop follows drift beyond the varactor's range without a cycle slip. `doc/registers.md` gives the sequence, the registers and the manual mode.

## Ports

| port | direction | description |
|---|---|---|
| ref_in | input | 156.25 MHz reference, CMOS levels, from a 50 Ω source |
| ck_i_p, ck_i_n | output | I clock, CML, into 100 fF a pin |
| ck_q_p, ck_q_n | output | Q clock, lagging I by 90 degrees |
| clk_logic | output | 78.125 MHz logic clock, the reference divided by 2 |
| addr[3:0], wdata[15:0], we, rdata[15:0] | register port | synchronous to clk_logic, see `doc/registers.md` |
| rst_n | input | asynchronous reset of the logic, active low |
| vdd, vss | supply | 1.8 V ±5% |

## Rows of the specification

This table is written by `scripts/tables.py` from the `spec/values.csv` of a whole `signoff run`. It holds every figure that the sign-off judged, the 20 mismatch samples of the I/Q rows included.

<!-- results: begin -->

| row | figure | corner | value | limit | run | from |
|---|---|---|---|---|---|---|
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | tt temp=-40 | 4.562 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | tt temp=125 | 6.196 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | ss temp=-40 | 6.66 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | ss temp=125 | 7.727 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | ff temp=-40 | 2.57 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | ff temp=125 | 5.579 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | tt temp=-40 | 8.915 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | tt temp=125 | 5.793 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | ss temp=-40 | 6.888 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | ss temp=125 | 4.972 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | ff temp=-40 | 9.938 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | ff temp=125 | 5.415 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | tt temp=-40 | 7.498 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | tt temp=125 | 8.436 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | ss temp=-40 | 9.317 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | ss temp=125 | 10.17 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | ff temp=-40 | 5.387 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | ff temp=125 | 6.716 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | tt temp=-40 | 9.331 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | tt temp=125 | 7.806 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | ss temp=-40 | 7.916 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | ss temp=125 | 6.903 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | ff temp=-40 | 10.77 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | ff temp=125 | 7.992 % | at least 1.5 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | tt temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | tt temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | ss temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | ss temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | ff temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | ff temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | tt temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | tt temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | ss temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | ss temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | ff temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | ff temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_12g5` | 3.125 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | tt temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_12g5` | 3.125 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | tt temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_12g5` | 3.125 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | ss temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_12g5` | 3.125 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | ss temp=125 | 0 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_12g5` | 3.125 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | ff temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_12g5` | 3.125 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | ff temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_15g` | 3.75 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | tt temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_15g` | 3.75 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | tt temp=125 | 0 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_15g` | 3.75 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | ss temp=-40 | 0 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_15g` | 3.75 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | ss temp=125 | 0 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_15g` | 3.75 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | ff temp=-40 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `start_margin_15g` | 3.75 GHz band starts with the tank's own loss across each tank (loop gain of at least 2) | ff temp=125 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | tt temp=-40 | 0.7114 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | tt temp=125 | 0.7242 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | ss temp=-40 | 0.5949 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | ss temp=125 | 0.6149 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | ff temp=-40 | 0.8412 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | ff temp=125 | 0.8408 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 1 | 0.5936 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 2 | 0.6044 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 3 | 0.5671 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 4 | 0.6169 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 5 | 0.642 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 6 | 0.5385 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 7 | 0.6288 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 8 | 0.6134 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 9 | 0.599 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 10 | 0.565 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 11 | 0.6176 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 12 | 0.6328 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 13 | 0.5301 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 14 | 0.6527 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 15 | 0.6873 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 16 | 0.5888 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 17 | 0.6802 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 18 | 0.6134 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 19 | 0.6622 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing_mismatch` | smallest differential peak of the four clock outputs, both bands, with mismatch | ss sample 20 | 0.6513 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 1 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 2 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 3 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 4 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 5 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 6 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 7 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 8 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 9 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 10 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 11 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 12 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 13 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 14 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 15 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 16 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 17 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 18 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 19 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `divider_follows` | cml_div2 toggles at half the tank frequency in both bands, with mismatch | ss sample 20 | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 1 | 0.2287 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 2 | 0.3955 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 3 | 0.7029 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 4 | 0.3979 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 5 | 0.2984 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 6 | 0.4882 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 7 | 0.2871 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 8 | 0.6917 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 9 | 0.7478 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 10 | 0.7211 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 11 | 0.9643 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 12 | 0.391 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 13 | 0.3423 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 14 | 0.5408 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 15 | 0.2858 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 16 | 0.2307 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 17 | 0.3276 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 18 | 0.2217 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 19 | 0.1434 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 20 | 0.4136 deg | at most 3 deg | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 1 | 0.0588 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 2 | 0.0262 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 3 | 0.0228 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 4 | 0.0249 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 5 | 0.0408 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 6 | 0.0209 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 7 | 0.0538 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 8 | 0.0283 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 9 | 0.0637 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 10 | 0.015 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 11 | 0.0634 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 12 | 0.0359 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 13 | 0.0448 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 14 | 0.1032 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 15 | 0.0164 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 16 | 0.0489 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 17 | 0.0354 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 18 | 0.0229 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 19 | 0.0285 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 20 | 0.0434 dB | at most 1 dB | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `reference_spur` | reference spur at 3.75 GHz from the detector and proportional path | tt | -94.03 dBc | at most -40 dBc | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `reference_spur` | reference spur at 3.75 GHz from the detector and proportional path | ss | -93.1 dBc | at most -40 dBc | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `reference_spur` | reference spur at 3.75 GHz from the detector and proportional path | ff | -93.25 dBc | at most -40 dBc | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `reference_spur_stretch` | reference spur, stretch goal | tt | -94.03 dBc | at most -45 dBc | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `reference_spur_stretch` | reference spur, stretch goal | ss | -93.1 dBc | at most -45 dBc | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `reference_spur_stretch` | reference spur, stretch goal | ff | -93.25 dBc | at most -45 dBc | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `random_jitter` | integrated random jitter 10 kHz to 40 MHz at 3.75 GHz (model estimate) | tt | 0.2246 ps | at most 1.5 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `random_jitter` | integrated random jitter 10 kHz to 40 MHz at 3.75 GHz (model estimate) | ss | 0.3982 ps | at most 1.5 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `random_jitter` | integrated random jitter 10 kHz to 40 MHz at 3.75 GHz (model estimate) | ff | 0.1664 ps | at most 1.5 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `random_jitter_stretch` | integrated random jitter, stretch goal (model estimate) | tt | 0.2246 ps | at most 1.2 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `random_jitter_stretch` | integrated random jitter, stretch goal (model estimate) | ss | 0.3982 ps | at most 1.2 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `random_jitter_stretch` | integrated random jitter, stretch goal (model estimate) | ff | 0.1664 ps | at most 1.2 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `lock_time` | reset to lock, band search included, worst of both rates (model) | tt | 16.11 us | at most 20 us | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `lock_time` | reset to lock, band search included, worst of both rates (model) | ss | 15.28 us | at most 20 us | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `lock_time` | reset to lock, band search included, worst of both rates (model) | ff | 16.49 us | at most 20 us | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `lock_time_any_channel` | reset to lock, band search included, worst over the oscillator's offset across one bank step about its channel, both rates (model) | tt | 19.25 us | at most 20 us | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `lock_time_any_channel` | reset to lock, band search included, worst over the oscillator's offset across one bank step about its channel, both rates (model) | ss | 18.46 us | at most 20 us | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `lock_time_any_channel` | reset to lock, band search included, worst over the oscillator's offset across one bank step about its channel, both rates (model) | ff | 17.96 us | at most 20 us | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_cycle_slips` | cycle slips through -40 to 125 C in 20 ms and back, worst of both rates (model) | tt | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_cycle_slips` | cycle slips through -40 to 125 C in 20 ms and back, worst of both rates (model) | ss | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_cycle_slips` | cycle slips through -40 to 125 C in 20 ms and back, worst of both rates (model) | ff | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_lock_losses` | loss-of-lock events through the temperature ramps, worst of both rates (model) | tt | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_lock_losses` | loss-of-lock events through the temperature ramps, worst of both rates (model) | ss | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_lock_losses` | loss-of-lock events through the temperature ramps, worst of both rates (model) | ff | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_peak_phase_error` | peak phase error through the temperature ramps, worst of both rates (model) | tt | 3.322 ps | at most 10 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_peak_phase_error` | peak phase error through the temperature ramps, worst of both rates (model) | ss | 3.901 ps | at most 10 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `ramp_peak_phase_error` | peak phase error through the temperature ramps, worst of both rates (model) | ff | 40.77 ps | at most 10 ps | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `drift_step_slips` | cycle slips of a forced bank step by the drift tracker in lock (model) | tt | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `drift_step_slips` | cycle slips of a forced bank step by the drift tracker in lock (model) | ss | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `drift_step_slips` | cycle slips of a forced bank step by the drift tracker in lock (model) | ff | 0 | at most 0 | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `lock_typical_settling` | settling run reaches and holds lock from a 10 ps phase step | tt | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_typical_count` | ten reference cycles on transistors hold N oscillator cycles each | tt | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_typical_sign` | ten reference cycles on transistors correct a phase offset with the right sign | tt | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_settling` | settling run reaches and holds lock from a 10 ps phase step, every corner | tt | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_settling` | settling run reaches and holds lock from a 10 ps phase step, every corner | ss | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_settling` | settling run reaches and holds lock from a 10 ps phase step, every corner | ff | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_count` | ten reference cycles on transistors hold N oscillator cycles each, every corner | tt | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_count` | ten reference cycles on transistors hold N oscillator cycles each, every corner | ss | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_count` | ten reference cycles on transistors hold N oscillator cycles each, every corner | ff | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_sign` | ten reference cycles on transistors correct a phase offset with the right sign, every corner | tt | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_sign` | ten reference cycles on transistors correct a phase offset with the right sign, every corner | ss | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `lock_sign` | ten reference cycles on transistors correct a phase offset with the right sign, every corner | ff | 1 | at least 1 | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `model_agreement` | model against the settling run over the first 100 decisions of a phase step | tt | 6.7 % | at most 20 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `model_agreement` | model against the settling run over the first 100 decisions of a phase step | ss | 6.2 % | at most 20 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `model_agreement` | model against the settling run over the first 100 decisions of a phase step | ff | 5.32 % | at most 20 % | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `power` | whole loop with output buffers from the supply, ten-cycle transistor run | tt | 31.59 mW | at most 40 mW | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `logic_bench` | self-checking bench of the logic around the model, unable-to-calibrate case included | tt | 0 | at most 0 | `signoff run qpll at 25b74b0` | RTL |
| `logic_reset` | outputs unknown after reset in Icarus | tt | 0 | at most 0 | `signoff run qpll at 25b74b0` | RTL |
| `logic_route` | violations of the routed logic in the stock OpenROAD flow | tt | 0 | at most 0 | `signoff run qpll at 25b74b0` | routed layout of the logic |
| `logic_setup_slack` | worst setup slack, slow and fast corners, 5% derate | tt | 0.2756 ns | at least 0 ns | `signoff run qpll at 25b74b0` | routed layout of the logic |
| `logic_hold_slack` | worst hold slack, slow and fast corners, 5% derate | tt | 0.1186 ns | at least 0 ns | `signoff run qpll at 25b74b0` | routed layout of the logic |
| `dac_filter_pole` | the DAC's RC filter pole from its step response on transistors (model bench) | tt | 0.2205 MHz | 0.15 to 0.6 MHz | `signoff run qpll at 25b74b0` | model, qvco_core extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | tt temp=-40 | 9.331 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | tt temp=125 | 7.806 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ss temp=-40 | 7.916 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ss temp=125 | 6.903 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ff temp=-40 | 10.77 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ff temp=125 | 7.992 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |

<!-- results: end -->

## Figures of the benches

The benches print more than the rows judge. The tables of the `model` and `flow` benches below come from the run of the table above, on a clean clone of 25b74b0, that of the `loop` bench from the clean-clone CI of 6234abc, whose decks are unchanged, and those of the `spur`, `qvco` and `iq` benches from that of commit 60d852e. Each is copied from the bench's log. Every bench that simulates the oscillator takes the extracted QVCO core (capacitance only) beside the other blocks as schematics, with the coils of `blocks/coils.sp` and the current heads of `blocks/qvco_bias.sp` as schematics.

The `loop` bench fits the oscillator and the DAC at its corner, runs the settling run (oscillator and dividers behavioural, every other block on transistors, the logic through d_cosim) from a 10 ps step handed over in tracking at the 0.2 ps kick, and runs ten reference cycles with every block on transistors beside a twin with the kick off, after three open cycles with the core's slow nodes started settled. The figures below come from the whole sign-off run on a clean clone of 6234abc (schematic blocks, qvco_core extracted); that of 8899140 gave the same figures apart from the CPU minutes.

| figure | tt | ss | ff |
|---|---|---|---|
| bank kept, integral within codes 64 to 191 nearest mid-scale | 3 | 1 | 5 |
| preset DAC code at 3.75 GHz | 145.37 | 106.25 | 148.26 |
| K_prop, ±25 mV on v_prop at the lock point | 16.12 MHz/V | 16.34 MHz/V | 15.88 MHz/V |
| tuning slope and DAC step at the lock point | 231.7 MHz/V, 1.085 MHz a code | 266.8 MHz/V, 1.189 MHz a code | 221.6 MHz/V, 1.089 MHz a code |
| DAC filter pole with the varactor load | 0.219 MHz | 0.201 MHz | 0.227 MHz |
| settling run: held within ±2 ps from cycle, of 191 | 48 | 51 | 49 |
| settling run: drift and decision sum over the 128-cycle hold | +0.18 ps, 0 | -0.12 ps, 4 | -0.04 ps, 6 |
| settling run: whole packet at the 0.2 ps setting, tail ratio | 0.193 ps, 0.78 | 0.192 ps, 0.75 | 0.193 ps, 0.71 |
| kick at the 0.1 ps setting, half the 0.2 ps setting's | 0.096 ps | 0.096 ps | 0.097 ps |
| ten-cycle run: closing error from the lock point | 10.1 ps, fb late | -10.5 ps, fb early | 10.0 ps, fb late |
| ten-cycle run: the twin's walk after closing | -0.43 ps a cycle | +0.71 ps a cycle | -0.35 ps a cycle |
| ten-cycle run: correction against the twin, and its ratio to the settling run's kick | -1.32 ps, 1.04 | 0.97 ps, 1.03 | -1.17 ps, 0.99 |
| ten-cycle run: oscillator cycles in each reference cycle | 24 in each of ten | 24 in each of ten | 24 in each of ten |
| supply power, ten-cycle run, logic excluded | 31.59 mW | 29.29 mW | 34.62 mW |
| model against the settling run, first 100 decisions | 6.70% of the step | 6.20% of the step | 5.32% of the step |
| RC pole over the integral zero at the reset gain | 7.52 | 6.25 | 7.79 |
| CPU minutes of the bench | 23.4 | 20.6 | 21.5 |

A pair counts only where its twin walks less than 1 ps a reference cycle, so the run shows the count and the sign of the kick on a loop that starts at lock. The CPU minutes stay over the plan's 20 (`signoff/pending`). The same bench took 36.4, 33.5 and 34.2 in the clean-clone CI of 8899140, on the same machine an hour before, when the unchanged `qvco` bench also took about a third more than here.

The `model` bench measures the blocks at its corner and runs the phase-domain model with the logic in Verilator. Its figures come from the model, with parameters from simulations of the schematic blocks and the extracted QVCO core, in the clean-clone CI of 25b74b0.

| figure | tt | ss | ff |
|---|---|---|---|
| random jitter, 10 kHz to 40 MHz at 3.75 GHz (estimate) | 0.225 ps | 0.398 ps | 0.166 ps |
| free-running oscillator at 1 MHz in the 3.75 GHz band (estimate) | -102.7 dBc/Hz | -100.4 dBc/Hz | -105.0 dBc/Hz |
| bypassed DAC, 126/130 toggle: mean over the logic cycle at 130 and at 126 | 0.9007 V, 0.9056 V | 0.8552 V, 0.8632 V | 0.9456 V, 0.9474 V |
| bypassed DAC, share of a 55-code step after one logic cycle | 81% | 75% | 86% |
| reset to lock on the channel, worst of both rates and three noise seeds | 16.12 µs | 15.28 µs | 16.49 µs |
| reset to lock, worst over nine offsets across one bank step, both rates, three seeds | 19.25 µs (12.5 Gb/s, -16.2 MHz) | 18.46 µs (12.5 Gb/s, -4.5 MHz) | 17.96 µs (15 Gb/s, +5.0 MHz) |
| decision sums of two lock windows in the 4,096-cycle hold: rms and largest | 24.0, 92 | 26.7, 108 | 17.2, 50 |
| losses of lock in the hold, of six runs | 0 | 0 | 0 |
| peak phase error through the two 20 ms temperature ramps, 15 Gb/s / 12.5 Gb/s | 3.32 / 1.97 ps | 3.90 / 3.06 ps | 1.83 / 40.77 ps |
| cycle slips, losses of lock and bank steps in the ramps, 15 Gb/s / 12.5 Gb/s | 0, 0, 0 / 0, 0, 0 | 0, 0, 0 / 0, 0, 0 | 0, 0, 0 / 0, 0, 2 |
| drift from -40 to 125 °C at the lock point, 3.75 / 3.125 GHz band | -48.5 / -64.4 MHz | -58.0 / -45.0 MHz | -57.0 / -100.8 MHz |
| steepest drift at the ramps' rate against what the integral follows, 3.125 GHz band | 4.31 / 10.94 kHz/µs | 2.81 / 13.64 kHz/µs | 6.68 / 11.10 kHz/µs |
| integral range at the lock point, 3.75 / 3.125 GHz band | 4.92 / 4.68 bank steps | 5.18 / 4.33 bank steps | 6.20 / 6.12 bank steps |
| forced bank step up: phase hit, cycle slips | 55.3 ps, 0 | 201.7 ps, 0 | 376.5 ps, 0 |
| forced bank step down: phase hit, cycle slips | 62.9 ps, 0 | 262.4 ps, 0 | 57.8 ps, 0 |
| law's difference at the trigger less the scaled one added, up / down | -3.89 / +3.37 codes | +7.72 / -7.67 codes | -8.19 / +3.47 codes |
| critical phase amplitude, noiseless | 610 ps | 628 ps | 610 ps |
| kick at the 0.1 ps setting, from the model's own kick deck, 3.75 GHz band | 0.110 ps | 0.109 ps | 0.109 ps |
| tracking kick of two units at the same setting, 3.125 GHz band | 0.145 ps | 0.154 ps | 0.127 ps |
| DAC filter pole | 0.221 MHz | 0.215 MHz | 0.230 MHz |
| RC pole over the integral zero at the reset gain, 3.75 / 3.125 GHz band | 9.88 / 8.97 | 7.53 / 7.46 | 10.20 / 8.06 |
| CPU minutes of the bench | 10.81 | 11.90 | 10.60 |

The model's bank adds a fixed rise of 1/f^2 a code, as the loop bench's static tuning points show, and its varactors see v_int through the feed and group lags that the bench fits from its tuning run, 8 to 13 ns. Both bands are fitted from settled oscillator runs, the 3.125 GHz band at -40, 0, 27, 60 and 125 °C because its drift bends between the ends. While the DAC filter is bypassed, the model takes v_int from the bypassed DAC's response measured at each corner, with a glitch of 16 codes the wrong way at each segment crossing (`doc/failures/dac-bypass-settling.md`). Entering gear 3 the logic therefore keeps the filter bypassed for three cycles at the rounded integral before the filter takes over, and lock from reset then takes at most 19.25 µs over the channel sweep, with no loss of lock in the holds. A forced bank step ramps a frequency offset until the integral reaches a trigger, in each direction. Each step keeps lock with no cycle slip but costs 55 to 376 ps, far from the ramp's 10 ps (`review_drift_step_10ps`): the first gear pulls in what the scaled difference misses, 3.4 to 8.2 codes, and its peak varies by several times with the state at the step. Both rates ramp from the lock of their own channel sweep whose integral lies furthest from mid-scale. At 15 Gb/s and at 12.5 Gb/s at tt and ss the ramps stay within the integral range and make no step. At ff the 3.125 GHz band drifts 100.8 MHz, more than the integral spans between the drift triggers, so the 12.5 Gb/s ramps step the bank twice and reach 40.8 ps (`ramp_peak_phase_error` in `signoff/pending`, `doc/failures/model-ramp-low-band.md`). The kick deck holds each decision for 16 reference cycles, so that v_prop's offset settles through the leak, and it fits K_prop over ±50 mV (`doc/failures/model-kick-low.md`).

The `spur` bench holds the detector 10 ps either side of its lock point with the proportional path on transistors and takes the oscillator's gain from a short run at the same corner.

| figure | tt | ss | ff |
|---|---|---|---|
| oscillator gain K_prop | 16.14 MHz/V | 15.18 MHz/V | 16.97 MHz/V |
| kick at the 0.1 ps setting | 0.096 ps | 0.090 ps | 0.103 ps |
| reference ripple on v_prop / at the varactor feed | 2.49 / 0.76 mV | 2.77 / 1.15 mV | 2.98 / 0.66 mV |
| worst harmonic of the reference | 1 | 1 | 1 |
| reference spur | -94.0 dBc | -93.1 dBc | -93.3 dBc |
| CPU minutes of the bench | 1.02 | 1.02 | 1.15 |

The `qvco` bench starts both edges of both bands from rest, and also prints the integral range at the lock point of the 3.75 GHz band and the margin of the drift rule 0.375 R - (D + 0.5 s), both in bank steps, the smallest differential peak of the four clock outputs over the band-edge runs, and the tank's own loss at the low edge of each band (the parallel resistance of the I tank in an AC run with the heads off). It then starts that edge again from rest with a resistor of that value across each tank: a start there shows a small-signal loop gain of at least 2.

| figure | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|
| smallest clock peak, differential | 0.711 V | 0.724 V | 0.595 V | 0.615 V | 0.841 V | 0.841 V |
| tank loss at the low edge, 3.125 GHz band | 661 Ω | 603 Ω | 636 Ω | 582 Ω | 697 Ω | 634 Ω |
| starts with that loss across each tank, 3.125 GHz band | yes | yes | yes | no | yes | yes |
| tank loss at the low edge, 3.75 GHz band | 423 Ω | 388 Ω | 409 Ω | 374 Ω | 447 Ω | 411 Ω |
| starts with that loss across each tank, 3.75 GHz band | yes | no | no | no | yes | yes |
| integral range R | 6.31 | 6.23 | 4.70 | 4.71 | 7.89 | 7.74 |
| 0.375 R - (D + 0.5 s) | 0.93 | 0.87 | 0.68 | 0.68 | 0.51 | 0.27 |
| CPU minutes of the bench | 3.61 | 3.57 | 3.47 | 3.65 | 3.60 | 3.66 |

Where a band does not start with its own loss added, its small-signal loop gain lies between 1 and 2; that review row stands in `signoff/pending` with its three attempts (`doc/failures/qvco-high-band-tank.md`). Every clock output still reaches 0.5 V.

The `iq` bench runs the 20 mismatch samples at ss and 125 °C in both bands. Their smallest clock peaks are 0.521 to 0.688 V in the 3.75 GHz band and 0.604 to 0.799 V in the 3.125 GHz band, cml_div2 toggles at half the tank frequency in every sample and band, the phase error is at most 1.06° and the amplitude mismatch at most 0.095 dB. The bench took 12.0 CPU minutes for its 20 samples, with the core's transistor fingers kept apart (`doc/qvco_core_layout.md`), and the `logic` bench 0.12 CPU minutes with no failed check in its cases (0.11 minutes and none of 191 checks failed in the run of 7447cf3, whose 22 cases hold the forced steps with each corner's error of the step difference). The `core` bench of `signoff/qvco_core.toml` ran beside them, and every bench shared the 8 cores with the others.

## Lock from reset

![Lock from reset at tt, ss and ff](plots/lock_from_reset.png)

`doc/plots/lock_from_reset.png` shows the phase-domain model's lock from reset at 15 Gb/s (rate 1, seed 1) at tt, ss and ff, each beside the corner's worst run of the channel sweep (dotted): the frequency and phase error of the divided clock against the reference, with the oscillator check and band decision, the bank search, gears 1 and 2, the step calibration, gear 3, tracking and lock marked below. The traces come from the `model` bench in the clean-clone CI of 25b74b0 (`lock_from_reset.txt` and `lock_from_reset_worst.txt` in each corner's folder, drawn by `scripts/plot_lock.py --reset`), with the blocks fitted to that run's simulations of the schematic blocks and the extracted QVCO core, and the bypassed DAC's measured response. In those runs lock came 13.88, 15.16 and 15.67 µs after reset in the traced run, the worst of the six runs on the channel (both rates, three seeds) at 16.12, 15.28 and 16.49 µs, and the worst of the 54 runs of the sweep at 19.25, 18.46 and 17.96 µs, within the specification's 20 µs. Held 4,096 cycles after each lock on the channel, the decision sums over two lock windows had an rms of 24.0, 26.7 and 17.2 over each corner's six runs and reached 92, 108 and 50 at most, and no run lost lock in the hold. These are figures of the model, with its random jitter an estimate.

## Oscillator phase noise and jitter

The 3.75 GHz band's tank was re-balanced so that most of the band ratio comes from the gate-drain coupling, and its shorted-state Q went from 4.0 to 7.2 (`doc/failures/qvco-high-band-tank.md`). The free-running oscillator's phase noise at 1 MHz, before and after, is an estimate of the model from the impulse sensitivity of 20 kicks in one transient and the `.noise` spectra of the core at the cycle's bias points. Each band is one run of `signoff sim signoff/qpll.toml noise_12g5` or `noise_15g` (`python3 benches/model.py --free-running BAND`), except the 3.75 GHz band after the change, which the `model` bench of the clean-clone CI of 60d852e printed. "Before" is the oscillator of 7afe79a (coils, heads and core of 4f4f8c2) run by the benches of this commit. The 3.125 GHz band at ss stopped with the core's transistor fingers gathered into devices, as the iq bench's samples did (`doc/failures/qvco-core-extracted-varactor-overflow.md`), so the bench ran it again with the fingers apart, the extraction as drawn, in both columns.

| band, corner | before, dBc/Hz | after, dBc/Hz |
|---|---|---|
| 3.75 GHz, tt | -103.5 | -102.7 |
| 3.75 GHz, ss | -98.4 | -100.4 |
| 3.75 GHz, ff | -103.2 | -105.0 |
| 3.125 GHz, tt | -98.0 | -94.4 |
| 3.125 GHz, ss (fingers apart) | -98.0 | -103.6 |
| 3.125 GHz, ff | -97.5 | -101.3 |

| random jitter, 10 kHz to 40 MHz at 3.75 GHz (model estimate) | tt | ss | ff |
|---|---|---|---|
| before, `model` bench of the clean-clone CI of 4f4f8c2 | 0.211 ps | 0.514 ps | 0.208 ps |
| after, `model` bench of the clean-clone CI of 60d852e | 0.225 ps | 0.396 ps | 0.168 ps |

At ss, where the old tank was weakest, the 3.75 GHz band gained 2 dB and the jitter fell by a quarter. At tt the 3.125 GHz band lost 3.6 dB; that band now carries the open switched winding's loss at 180 head units a core, and the cause of the loss at tt alone was not looked into. Neither band's phase noise is a row of the specification, and the jitter row at 3.75 GHz holds with a wide margin.

## Control logic

The `flow` bench takes the logic (the files that `rtl/files.txt` lists) through the stock OpenROAD flow in `$FLOW_HOME` for sky130hd, with `flow/config.mk` and `flow/constraint.sdc`: clk_logic at 12.8 ns, the fb domain at 6.4 ns, the fb count's Gray crossing and the reset as the synchronisers they are, and a ±5% derate. It times the routed design at the kit's slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners and at typical, and takes the power at typical from a gate-level run of the routed netlist in tracking. The flow's own LVS is not run, because it fails as installed on sky130hd. The logic holds the sequence's registers behind twelve of the kit's clock gates (sky130_fd_sc_hd__dlclkp_1), and the clock tree is built of clkbuf_4. The figures come from the routed layout of the logic in the clean-clone CI of 25b74b0, on two threads; that of ae2123f, whose logic held gear 3's bypass two cycles instead of four, gave 12,838 cells, 0.553 ns and 0.100 ns of slack and 1.872 mW. The ungated logic of 6234abc gave 13,067 cells, 0.329 ns and 0.133 ns of slack, 8.11 mW and 40.0 CPU minutes in its clean-clone CI.

| figure | value |
|---|---|
| routing violations after detailed routing | 0 |
| worst setup slack, slow corner | 0.276 ns |
| worst hold slack, fast corner | 0.119 ns |
| setup and hold slack at typical | 2.068 ns, 0.146 ns |
| standard cells | 12,941 |
| cell area | 102,697 µm² |
| die | 305,886 µm² (553.1 µm square, 30% core utilisation) |
| power at typical, with the activity of the routed netlist in tracking (estimate) | 2.048 mW |
| CPU minutes of the bench | 66.5 |

## Power

The specification holds the whole loop to 40 mW at tt. The `power` row measures the supply of every analog block in the ten-cycle transistor run, and the logic adds the flow's estimate.

| share | budget | figure | run, source |
|---|---|---|---|
| QVCO, two cores, 3.75 GHz band | 18.0 mW | 18.1 mW (12.3 mW in the 3.125 GHz band) | operating point of the loaded oscillator at tt, `signoff sim` of the qvco bench at 60d852e outside CI, schematic heads |
| iq_buf | 8.4 mW | 8.69 mW | `iq_buf_dev` at 60d852e, schematic |
| every analog block, ten-cycle run | 33.2 mW | 31.59 mW | `loop` bench, clean-clone CI of 6234abc, schematic, qvco_core extracted |
| logic | 2.0 mW | 2.048 mW (estimate) | `flow` bench, clean-clone CI of 25b74b0, routed layout |
| whole loop | 40 mW | 33.64 mW | sum of the two lines above |

The QVCO went from 15.1 to 18.1 mW when its 3.75 GHz band's heads went to 270 units a core for the clock swing at ss with mismatch, 0.1 mW over its share (`signoff/pending`). The logic's estimate is 2.048 mW, 0.048 mW over its share, after its clock gates and a clock tree of clkbuf_4 brought it down from 8.11 mW (`doc/failures/logic-power-share.md`); the same flow gave 1.872 mW for the logic of ae2123f, which differs only in two constants of the sequencer (`flow` bench, clean-clone CI of ae2123f, routed layout, estimate), so the estimate moves by about a tenth with the routed netlist (`logic_power` in `signoff/pending`). The whole loop keeps 6.4 mW of the specification's 40 mW.

## Drawn QVCO core

The QVCO core is drawn in Magic by `layout/qvco_core.tcl`: the two lvt pairs with their source and gate MIMs, the 3-bit bank, the proportional varactors, the four integral varactor groups of each tank side with their references, and the winding switches. The current heads and the tap bias (`qvco_bias`) and the coils stay schematic. `doc/qvco_core_layout.md` gives the floor plan, the wiring on each tank net and how the benches simulate the extraction.

![QVCO core layout](plots/qvco_core_layout.png)

| figure | value | run |
|---|---|---|
| area | 40,770 µm² (180.0 by 226.5 µm) | `signoff run qvco_core` at c562207 |
| wiring capacitance, extracted with capacitance only | 2,231 fF in the cell, 137 fF on each drain net | `signoff run qvco_core` at c562207 |
| LVS | 455 devices and 26 ports match | `signoff run qvco_core` at c562207 |
| DRC, kit KLayout deck | clean | `signoff run qvco_core` at c562207 |
| DRC, Magic full rules | licon.16 on each of the 360 varactor gates, open in `signoff/pending` | `signoff run qvco_core` at c562207 |

The extraction added about 15 % of tank capacitance where the schematic had carried an allowance of 5 %, and the bands fell 7.6 %. The coils were scaled to 0.87 of their inductance to re-centre them, and at 60d852e re-balanced for the 3.75 GHz band's Q (see Oscillator phase noise and jitter), so the block figures of `qvco_dev` below, from a run before both, describe the first coils. The drawn core itself did not change.

## Block figures

Each block was simulated alone on its development deck in `benches/` (`make dev DECK=... CORNER=...`), with real source impedances and its next stage as the load. These are schematic figures from those decks, not sign-off figures. The last column names the deck and the commit of the block that it simulated. Rows whose commit is f15994b come from the first loop's decks, whose ss and ff columns used the kit's FET corners with nominal resistors and capacitors. The other rows use the sign-off corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). The crossed corners are in `doc/crossings.md` and the corner and temperature sweeps of the sign-off benches in `doc/sweeps.md`.

| block | figure | tt | ss | ff | budget | deck, commit |
|---|---|---|---|---|---|---|
| qvco | 3.125 GHz band, bank 7 at the DAC's lowest v_int to bank 0 at its highest | 2.776 to 3.434 GHz | | | channel ±8.7% | `qvco_dev`, 79ee25b |
| qvco | 3.75 GHz band | 3.409 to 4.114 GHz | | | channel ±8.7% | `qvco_dev`, 79ee25b |
| qvco | bank step, 3.75 GHz band | 1.51% | | | about 1.5% | `qvco_dev`, 79ee25b |
| qvco | integral range | 5.72 bank steps | | | 4.5 bank steps | `qvco_dev`, 79ee25b |
| qvco | supply, 3.75 GHz band, both cores | 15.1 mW | | | 15 mW | `qvco_dev`, 79ee25b |
| qvco | highest voltage across an lvt device | | | 1.76 V | 1.95 V | `qvco_dev`, 79ee25b |
| cml_div2 | supply | 1.60 mW | 1.49 mW | 1.73 mW | 3.5 mW with the dummy | `cml_dev`, 43c1b43 |
| cml_div2 | divides, 0.3 V on the tank | 0.56 to 8.14 GHz | 0.34 to 6.47 GHz | 0.57 to 10.0 GHz | 2.85 to 4.1 GHz | `cml_dev`, 43c1b43 |
| div_dummy | supply | 1.37 mW | 1.30 mW | 1.40 mW | | `cml_dev`, f15994b |
| cml_div2, div_dummy | difference of tank loads | 0.18% | | | 2% | `cml_dev`, f15994b |
| iq_buf | output, differential peak into 100 fF, 0.3 V a side at 3.75 GHz | 0.719 V | 0.559 V | 0.824 V | 0.5 V | `iq_buf_dev`, 60d852e |
| iq_buf | supply | 8.69 mW | 6.58 mW | 11.43 mW | 9 mW | `iq_buf_dev`, 60d852e |
| iq_buf | input capacitance a tank node | 26.7 fF | | | | `iq_buf_dev`, 60d852e |
| ref_buf | worst edge, 10 to 90% | 51 ps | 72 ps | 38 ps | 80 ps | `tspc_dev`, 43c1b43 |
| ref_buf | skew of ref and ref_b | 1.8 ps | 2.6 ps | 3.0 ps | 10 ps | `tspc_dev`, 43c1b43 |
| ref_buf | supply | 0.099 mW | 0.097 mW | 0.101 mW | 0.3 mW | `tspc_dev`, 43c1b43 |
| tspc_div | highest toggle, ÷6 then ÷2 | 5.33 GHz | 3.74 GHz | 7.49 GHz | 2.35 GHz | `tspc_dev`, f15994b |
| tspc_div | supply at 1.875 GHz | 0.31 mW | 0.29 mW | 0.34 mW | 1.5 mW | `tspc_dev`, f15994b |
| tspc_div2 | supply | 0.015 mW | 0.014 mW | 0.016 mW | 0.1 mW | `tspc_dev`, f15994b |
| bbpd | lock point, fb crossing after the ref 50% crossing | 35.8 ps | 51.8 ps | 26.5 ps | | `bbpd_dev`, f15994b |
| bbpd | ref to dec, 1 ps from the lock point | 292 to 313 ps | 388 to 411 ps | 228 to 249 ps | | `bbpd_dev`, f15994b |
| prop_inj | kick, 0.1 ps setting, with each corner's oscillator gain in the 3.75 GHz band | 0.098 ps | 0.101 ps | 0.107 ps | 0.1 ps ±20% | `bbpd_dev`, 330bef8 |
| prop_inj | kick of one unit with the 3.125 GHz band's K_prop at bank 2 (10.0, 10.6 and 8.7 MHz/V) | 0.073 ps | 0.077 ps | 0.064 ps | none, tracking drives two units there | `model` bench, clean-clone CI of ae2123f |
| prop_inj | kick, 0.2 ps setting | 0.195 ps | 0.202 ps | 0.213 ps | 0.2 ps ±20% | `bbpd_dev`, 330bef8 |
| prop_inj | reference ripple on v_prop / at the varactor feed, kick off | 2.43 / 0.69 mV | 2.78 / 1.16 mV | 2.84 / 0.61 mV | 2 mV | `spur` bench, 330bef8 |
| retime | nearest output change to a clk_logic edge | 3.00 ns | 2.94 ns | 3.05 ns | 2 ns | `bbpd_dev`, f15994b |
| dac | LSB | 4.684 mV | 4.461 mV | 4.908 mV | | `dac_dev`, f15994b |
| dac | DNL | -0.18 to +0.01 LSB | -0.01 to +0.30 LSB | -0.37 to +0.02 LSB | ±0.5 LSB | `dac_dev`, f15994b |
| dac | INL | -0.12 to +0.17 LSB | -0.21 to +0.52 LSB | -0.35 to +0.28 LSB | ±2 LSB | `dac_dev`, f15994b |
| dac | filter pole with a w=50 varactor load | 305 kHz | 296 kHz | 302 kHz | 0.3 MHz | `dac_dev`, f15994b |
| bias | unit current, vbn / vbp | 20.2 / 20.1 µA | 25.4 / 26.0 µA | 15.9 / 15.1 µA | 20 µA | `bias_dev`, f15994b |
| bias | start-up from a 100 ns supply ramp | 101 ns | 105 ns | 99 ns | 1 µs | `bias_dev`, f15994b |
| bias | supply | 0.59 mW | 0.64 mW | 0.54 mW | 1 mW with the DAC | `bias_dev`, f15994b |

The QVCO's band edges at ss and ff, and at both temperature ends, are the `band_margin_*` rows of the table above. The qvco rows of this table come from `qvco_dev` on the first coils and heads; the coils and heads of 60d852e draw 18.1 mW in the 3.75 GHz band (see Power), and `qvco_dev` was not rerun on them, because it simulates the schematic core one varactor finger an instance (`signoff/pending`). The ripple on v_prop itself is a spike of under 100 ps at each rising reference edge, above the 2 mV aim, but the series resistor of the varactor feed filters it to about 1 mV and the spur stays below -90 dBc. The iq_buf's tail now comes from a replica of its loads, so its output holds 0.5 V where R is high and its supply rises where R is low, to 11.43 mW at ff and 10.21 mW at ss with low R and C (`doc/failures/iq_buf-tail-reference.md`). In the loaded oscillator its outputs reach 0.52 V or more in every mismatch sample at ss (the `iq` bench above).
