# scrim-quad

scrim-quad is a quadrature clock PLL IP for the quarter-rate transmitter of a serial link on SKY130. From a 156.25 MHz reference it delivers four clock phases (I and Q, each differential) at 3.125 GHz for 12.5 Gb/s or at 3.75 GHz for 15 Gb/s, with divide ratios of 20 and 24 and a loop bandwidth of about 4 MHz. It runs from 1.8 V ±5% over a junction range of -40 to 125 °C.

The oscillator is a transformer-coupled quadrature VCO. The drain winding of each core drives the gate winding of the other core, with one crossing in the ring, so the two cores settle 90 degrees apart. A third winding on each transformer, shorted by a switch, lowers the effective coupling (k_GD = k1 - k2 k3) and the inductance and moves the tank from the 3.125 GHz band to the 3.75 GHz band. The technique follows M. Vigilante and P. Reynaert, "A Dual-Band E-Band Quadrature VCO with Switched Coupled Transformers in 28nm HPM bulk CMOS", IEEE RFIC 2015, sections II and III. A 3-bit MIM bank and two varactors complete the tuning.

A StrongARM bang-bang detector compares the divided clock with the reference. Its latch drives a switched-charge proportional path onto one varactor at once, and a transistor flop pair hands each pair of decisions to the logic, which integrates them and drives a res_high_po string DAC onto the other varactor through a first-order delta-sigma modulator.

```
 ref_in ─► ref_buf ─┬──────────────────────► bbpd (StrongARM + SR latch) ──┬──► prop_inj ──► v_prop ──┐
                    │                             ▲ fb, fb_b                │                          │
                    └─► tspc_div2 ─► clk_logic    │                         └──► retime ─► dec_pair    │
                                        │         │                                          │         │
                       pll_ctrl (SystemVerilog, d_cosim) ◄─────────────────────────────────┘         │
                          │ band, bank[2:0]             │ dac[7:0], bypass                              │
                          ▼                             ▼                                               ▼
                       qvco_core + coils ◄─ v_int ◄─ dac (string, RC 0.3 MHz)        (v_prop) ────────┘
                          │ I ±                 │ Q ±
                          ├─► iq_buf ─► ck_i_p/n, ck_q_p/n
                          ▼                     ▼
                       cml_div2              div_dummy
                          ▼
                       tspc_div (÷5/÷6, ÷2) ─► fb, fb_b
```

## Results

Every figure below names the run that made it and where it comes from; the `loop` bench figures come from the whole sign-off run of `make test` on a clean clone of commit 98f38c8. The runs are not repeatable to the last bit: a second run, of the next commit, held lock at tt from cycle 78 instead of 82, with the same verdict on every row. All come from schematics (no block is drawn yet) and none from the phase-domain model, which is not built yet. Rows of the specification that have no figure yet are listed in `signoff/pending`.

| figure | value | limit | run | from |
|---|---|---|---|---|
| lock from a 10 ps phase step | reached at cycle 82 and held within ±2 ps of its mean for the remaining 297 reference cycles, decision sum +20 over the last 256 | reaches and holds lock | `loop` bench, settling run, tt | schematic, with the oscillator and dividers behavioural and fitted at tt |
| oscillator cycles in each of ten reference cycles | 24 in each of the ten | 24 | `loop` bench, ten-cycle run, tt | schematic, every block on transistors |
| sign of the correction in those ten cycles | right: with fb 33.3 ps behind the lock point at closing, the phase ends 2.05 ps nearer lock than in the twin run with the kick off | opposes the phase error | `loop` bench, ten-cycle run and its twin, tt | schematic, every block on transistors |
| supply power, whole loop with output buffers into 100 fF | 22.19 mW | 40 mW | `loop` bench, ten-cycle run, tt | schematic; the logic itself is not simulated in transistors and is not included |
| DAC step at the lock point | 1.108 MHz a code | about 1 MHz | `loop` bench, tt | schematic |
| DAC filter pole with the oscillator's varactors as its load | 0.357 MHz | about 0.3 MHz | `loop` bench, tt | schematic |
| proportional kick, 0.1 ps setting | 0.079 ps a decision (half the slew of the 0.2 ps setting) | 0.1 ps | `loop` bench, settling run, tt | schematic |
| integral zero at the reset gain of 2 | 0.0723 MHz from 135 Hz a decision and the kick above; the pole is 4.94 times higher | at most a quarter of the pole | computed from the `loop` bench's DAC step and kick at tt | schematic |
| I-to-Q phase, both bands | 89.85 to 89.99° (I leads) | 90° | `benches/qvco_dev.sp`, tt | schematic |

The lock transient of that settling run is in `doc/plots/lock_transient.png`, drawn by `scripts/plot_lock.py` from the run's `settling_errors.txt`. Its phase error is counted from the detector's lock point as the bench estimated it before the run, so the loop settles about 6 ps below zero.

Random jitter, the reference spur, the lock time and the temperature ramps need the phase-domain model and the spur bench, which are not built yet, so no figure is given for them. The whole loop on transistors from a 10 ps step (`make settle-full`) has not been run. At ss and ff the ten-cycle runs show the right count and a correction of the right sign (ss: 2.65 ps towards lock against the twin, ff: 1.40 ps), but the settling runs do not hold lock yet, and at ff the kick of 0.048 ps puts the integral zero above a quarter of the pole (see `signoff/pending`); these come from the same sign-off run of the `loop` bench at ss and ff, schematic.

## Getting started

You need ngspice 45 with its d_cosim Icarus shim, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The set-up script installs the rest (apt and Python packages) and stops with a message when one of these tools is missing. On a fresh machine two commands do everything:

```
make loop     # set-up, logic build, then the closed loop at the typical corner with its figures
make test     # set-up, unit tests, then signoff run on every configuration in signoff/
```

`make test` is what CI runs (`.ci/run`), and it prints `signoff/pending` at the end. A whole CI run on a clean clone took 38 minutes on 8 cores, over the aim of 30, most of it the `loop` bench, which runs its three corners side by side; its ngspice runs took 82 to 91 minutes a corner while they shared the cores, and the settling run at ff alone 33 minutes. While you design, `make sim BENCH=loop CORNER=tt` runs one bench at one corner. `make settle-full` runs the closed loop with every block on transistors from a 10 ps step, which takes hours a corner and is kept outside CI.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the project's benches at the typical, slow and fast corners and holds each figure to the specification's limits, which live in `signoff/qpll.limits.toml`, a copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each row with its reason.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, with the reason for each size beside the device |
| `top/` | the assemblies above the blocks: `qvco` (core and coils), `qpll_loop` (the blocks around the oscillator), `qpll` (the whole IP) |
| `rtl/` | `pll_ctrl` and its d_cosim wrapper |
| `benches/` | the loop bench (`loop.py`), the logic reset test and each block's development deck |
| `qpll/` | measurement and deck code used by the benches |
| `tests/` | unit tests of that code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the datasheet, the register map, the design review and the notes on design failures |
