# scrim-quad

scrim-quad is a quadrature clock PLL IP for the quarter-rate transmitter of a serial link on SKY130. From a 156.25 MHz reference it delivers four clock phases (I and Q, each differential) at 3.125 GHz for 12.5 Gb/s or at 3.75 GHz for 15 Gb/s, with divide ratios of 20 and 24 and a loop bandwidth of about 4 MHz. It runs from 1.8 V ±5% over a junction range of -40 to 125 °C.

The oscillator is a transformer-coupled quadrature VCO. The drain winding of each core drives the gate winding of the other core, with one crossing in the ring, so the two cores settle 90 degrees apart. A third winding on each transformer, shorted by a switch, lowers the effective coupling (k_GD = k1 - k2 k3) and the inductance and moves the tank from the 3.125 GHz band to the 3.75 GHz band. The technique follows M. Vigilante and P. Reynaert, "A Dual-Band E-Band Quadrature VCO with Switched Coupled Transformers in 28nm HPM bulk CMOS", IEEE RFIC 2015, sections II and III. A 3-bit MIM bank and two varactors complete the tuning.

A StrongARM bang-bang detector compares the divided clock with the reference. Its latch drives a switched-charge proportional path onto one varactor at once. The path's leak is a switched MIM capacitor reset to mid-supply once a reference cycle, so the kick is a ratio of MIM units and holds within a few percent over the corners. A transistor flop pair hands each pair of decisions to the logic, which integrates them and drives a res_high_po string DAC onto the other varactor through a first-order delta-sigma modulator. The logic also runs the start-up sequence: an oscillator-alive check, band and bank search by frequency count, three acquisition gears, step calibration of the neighbouring bank codes, tracking, drift steps of the bank, and lock and loss-of-lock detection (`doc/registers.md`).

```
 ref_in ─► ref_buf ─┬──────────────────────► bbpd (StrongARM + SR latch) ──┬──► prop_inj ──► v_prop ──┐
                    │                             ▲ fb, fb_b                │                          │
                    └─► tspc_div2 ─► clk_logic    │                         └──► retime ─► dec_pair    │
                                        │         │                                          │         │
                       pll_ctrl (SystemVerilog, d_cosim) ◄─────────────────────────────────┘         │
                          │ band, bank[2:0]             │ dac[7:0], bypass                              │
                          ▼                             ▼                                               ▼
                       qvco_core + coils ◄─ v_int ◄─ dac (string, RC 0.22 MHz)       (v_prop) ────────┘
                          │ I ±                 │ Q ±
                          ├─► iq_buf ─► ck_i_p/n, ck_q_p/n
                          ▼                     ▼
                       cml_div2              div_dummy
                          ▼
                       tspc_div (÷5/÷6, ÷2) ─► fb, fb_b
```

## Results

The table below is written by `scripts/tables.py` from the `spec/values.csv` of a whole `signoff run`, so the README and the datasheet carry the same figures. Each line names its run and whether it comes from the schematic, the extracted layout, the phase-domain model or the RTL (the logic rows). The QVCO core is drawn (`layout/`, `doc/qvco_core_layout.md`), and every bench that simulates it takes its extraction with capacitance only, so their lines read "schematic, qvco_core extracted": the core is extracted and the other blocks are schematics with estimated wire loads. The `core` row of `signoff/qvco_core.toml` simulates the extracted core alone in the loaded oscillator. Random jitter is an estimate of the model from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The 20 samples of the I/Q rows are listed in the datasheet. What is still missed or not built stands in `signoff/pending` with its figure and reason.

<!-- results: begin rows=band_*,startup_*,clock_swing,reference_spur*,random_jitter*,lock_*,ramp_*,model_agreement,power,logic_* -->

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
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | tt temp=-40 | 0.7114 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | tt temp=125 | 0.7242 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | ss temp=-40 | 0.5949 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | ss temp=125 | 0.6149 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | ff temp=-40 | 0.8412 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
| `clock_swing` | smallest differential peak of the four clock outputs, both bands | ff temp=125 | 0.8408 V | at least 0.5 V | `signoff run qpll at 25b74b0` | schematic, qvco_core extracted |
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
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | tt temp=-40 | 9.331 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | tt temp=125 | 7.806 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ss temp=-40 | 7.916 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ss temp=125 | 6.903 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ff temp=-40 | 10.77 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ff temp=125 | 7.992 % | at least 1.5 % | `signoff run qvco_core at 25b74b0` | extracted |

<!-- results: end -->

These figures come from the whole sign-off run of `make test` (`.ci/run`) on a clean clone of commit 25b74b0, with an empty HOME, on an 8-core machine with nothing else running. CI took 57 minutes (3449 s) and exited 0. `signoff/qpll.toml` reads SIGNOFF OPEN with 32 of its 35 specification items met and its three planted faults caught. The three open items stand in `signoff/pending`: the two start-margin rows and `ramp_peak_phase_error`, which at ff and 12.5 Gb/s reaches 40.8 ps because the 3.125 GHz band's drift there needs two bank steps and each drift step costs tens of ps. Lock from reset takes at most 19.25, 18.46 and 17.96 µs at tt, ss and ff over the model's channel sweep, with the bypassed DAC's measured response. `signoff/qvco_core.toml` reads SIGNOFF OPEN on the licon.16 row of Magic's DRC. The routed logic has 0.276 ns of setup slack and 0.119 ns of hold slack, and the flow bench estimates it at 2.048 mW at typical, 0.048 mW over its share (`logic_power`). The benches printed 242.65 CPU minutes, the faults 13.97 and the drawn core's row 5.98, 262.60 in all against the 170 that `scripts/cpu_sum.py` holds (`sign_off_cpu_total`) and the 140 aimed at (`sign_off_cpu_target`). This host ran the unchanged `qvco` bench at 4.20 to 4.52 CPU minutes a point, against 3.85 to 4.03 in the CI of ae2123f and 3.43 to 3.58 in that of fc7b670, and the `loop` bench at 36.9, 32.7 and 35.4 at tt, ss and ff. The `model` bench took 10.81, 11.90 and 10.60 (`model_cpu_time`), and the flow 66.5 on two threads. The datasheet gives the other figures that each bench prints, the phase noise and jitter before and after the re-balanced tank, the logic's flow figures and the power budget.

The plots show the layout of the drawn QVCO core (`doc/plots/qvco_core_layout.png`), the tuning curves of both bands at tt and 125 °C (`doc/plots/tuning.png`, qvco bench decks on the cells of the CI run of 60d852e, qvco_core extracted), the phase noise by source at tt (`doc/plots/phase_noise.png`, model bench of the CI run of 60d852e, estimate) and the lock transient of the settling run at tt (`doc/plots/lock_transient.png`, loop bench of the same run, schematic blocks with the qvco_core extracted, the oscillator and dividers behavioural). Each plot names its run in its title.

The loop bench starts the ten-cycle pair with the core's slow nodes (the varactor groups, their references and wells, and the bank's open switches) where the building swing leaves them at their operating point, so that three open cycles suffice, and reads the lock point over the pair's closed cycles (`doc/failures/loop-ten-cycle-twin-walk.md`). In the CI above the twin walked -0.43, +0.71 and -0.35 ps a reference cycle at tt, ss and ff, under the 1 ps that a counted pair allows. The settling run starts in tracking at the 0.2 ps kick and runs with XSPICE's own truncation tolerance, because the loose tolerance of the other decks made its phase drift a picosecond over the hold at ff (`doc/failures/loop-settling-gear-three-windup.md`). It settled within ±16 per 128 at every corner (decision sums 0, 4 and 6), `model_agreement` read 6.70%, 6.20% and 5.32%, and `pole_to_zero` 7.52, 6.25 and 7.79. The lock from reset of the model at tt, ss and ff is drawn in `doc/plots/lock_from_reset.png` (the datasheet's section Lock from reset).

## Getting started

You need ngspice 45 with its d_cosim Icarus shim, Icarus Verilog, Verilator 5, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The set-up script installs the rest (apt and Python packages) and stops with a message when one of these tools is missing. On a fresh machine two commands do everything:

```
make loop     # set-up, logic build, then the closed loop at the typical corner with its figures
make test     # set-up, unit tests, then signoff run on every configuration in signoff/
```

`make loop` shows the bench's own log as it runs and exits 0 when the loop bench runs through and prints its figures, whatever rows it misses, and `make test` is what CI runs (`.ci/run`), which prints `signoff/pending` at the end. While you design, these targets help:

| target | what it runs |
|---|---|
| `make sim BENCH=qvco CORNER=ss` | one sign-off bench at one corner (`loop`, `qvco`, `iq`, `spur`, `model`, `logic`, `flow`), following its log |
| `make flow` | the logic through the stock OpenROAD flow, with its slack, violations, area and power |
| `make sim BENCH=noise_15g CORNER=tt` | the free-running oscillator's phase noise in one band (`noise_12g5`, `noise_15g`), outside CI |
| `make dev DECK=qvco_dev CORNER=ss` | one development deck of `benches/` at one corner, in `build/dev/` |
| `make corners BENCH=spur` | one bench at tt, ss and ff in turn, recorded in `doc/sweeps.md` |
| `make sweep-temp BENCH=qvco CORNER=tt` | one bench at -40, 27 and 125 °C, recorded in `doc/sweeps.md` |
| `make -j2 crossings` | every development deck at the crossed corners, recorded in `doc/crossings.md` |
| `make tables VALUES=... COMMIT=...` | the result tables of this file and the datasheet from sign-off values |
| `make settle-full CORNER=tt` | the closed loop with every block on transistors from a 10 ps step, hours a corner, outside CI |
| `make layout` | the drawn QVCO core, `layout/qvco_core.mag`, from its Magic script |

The logic runs in two simulators. ngspice co-simulates it with Icarus through d_cosim in the loop bench. The logic bench and the phase-domain model step it with Verilator through a small C++ library that Python calls with ctypes. The plan named cocotb for this, and cocotb 2.1 is installed, but on the same Verilator model it stepped 3,300 logic cycles a second against the 52,000 that the two 20 ms temperature ramps need within their CPU budget (`doc/failures/pll_ctrl-harness-speed.md`).

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the project's benches at the typical, slow and fast corners and holds each figure to the specification's limits, which live in `signoff/qpll.limits.toml`, a copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each row with its reason.

| bench | what it simulates | rows |
|---|---|---|
| `loop` | the settling run (oscillator and dividers behavioural, fitted at the corner, every other block on transistors, the logic through d_cosim) and ten reference cycles with every block on transistors beside a twin with the kick off, then the model on the settling run's conditions | `lock_*`, `power`, `model_agreement` |
| `qvco` | the loaded oscillator at 200 steps a cycle at both band edges, and its start from rest, at each corner and both temperature ends, then the low edge of each band again with the tank's own loss across each tank | `band_margin_*`, `startup_quadrature_*`, `clock_swing` |
| `iq` | the loaded oscillator in both bands for each of 20 fixed-seed mismatch samples at ss | `iq_*`, `clock_swing_mismatch`, `divider_follows` |
| `spur` | bbpd and prop_inj on transistors in lock, with the oscillator's gain | `reference_spur` |
| `model` | the blocks at the corner, then the phase-domain model with the logic in Verilator, its temperature ramps and a forced bank step each way | `random_jitter`, `lock_time`, `ramp_*`, `drift_step_slips` |
| `logic` | the logic around the model's plant in 22 cases, forced bank steps with each corner's error of the step difference among them, and the Icarus reset test | `logic_bench`, `logic_reset` |
| `flow` | the logic through the stock OpenROAD flow on sky130hd, each corner's slack timed alone with a 5% derate, and its power from a gate-level run of the routed netlist in tracking | `logic_route`, `logic_setup_slack`, `logic_hold_slack` |
| `core` (`signoff/qvco_core.toml`) | the extracted QVCO core alone with the coils' pi model in the loaded oscillator, at the top of the 3.75 GHz band, at each corner and both temperature ends, beside DRC, LVS and extraction of the drawn cell | `band_margin_high_15g_core` |

The drawn core's DRC in Magic's full rules stays open in `signoff/pending`, because the kit's technology file flags the gate of every varactor finger that its own generator draws (licon.16). `make drc-core`, which `make test` runs, checks in its place that these are the only markers.

`signoff run --release` holds the release bars, under which nothing may stand open. It was tried once, on a clean clone of 5a45861 with the tools installed by `scripts/install.sh`: it refused `signoff/qpll.toml` (SIGNOFF FAIL) for `drift_step_slips`, which that commit did not yet print, and for `model_agreement`, and `signoff/qvco_core.toml` for the licon.16 row of Magic's DRC, the three items that stood in `signoff/pending` then; every other check passed as in the ordinary run. No release is cut while a row of the specification stands open.

Four planted faults under `tests/faults/` check that the benches catch a designer's slip: the spur bench's hold capacitor tied to ref_b, the DAC filter capacitor typed a hundred times its area, which the model bench's row of the DAC filter pole at typical (`dac_filter_pole`) catches, the drift tracker adding the wrong step difference for the logic bench, and a via stack under the bank switches of the drawn core that stops at metal2 and leaves the bank capacitor plates open, which LVS catches.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, with the reason for each size beside the device |
| `top/` | the assemblies above the blocks: `qvco` (core, heads and coils), `qpll_loop` (the blocks around the oscillator), `qpll` (the whole IP) |
| `layout/` | the Magic script of the drawn QVCO core and the cell that it writes |
| `rtl/` | `pll_ctrl` and its d_cosim wrapper |
| `benches/` | the sign-off benches, each a Python runner with its plain decks in a folder of its own, and each block's development deck with its corner files in `benches/corner/` |
| `model/` | the phase-domain model: plant, Verilator harness, block fits, noise, lock-time and ramp runs |
| `qpll/` | measurement and deck code shared by the benches |
| `scripts/` | the development runner, sweeps, crossings, result tables and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`qpll`, and `qvco_core` for the drawn core), the locked limits and the open items |
| `doc/` | the datasheet, the register map, the design review, the crossings and sweeps, the plots and the notes on design failures |
