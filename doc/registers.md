# Control logic

The control logic `pll_ctrl` calibrates and runs the loop. The reference, not the oscillator, clocks it: clk_logic is the 156.25 MHz reference divided by two (78.125 MHz, 12.8 ns), so the sequencer keeps running when the oscillator has not started and can report a failed calibration. Every clk_logic edge brings `dec_pair[1:0]`, the two detector decisions of that logic cycle. A decision of 1 means that fb was early, so the frequency must fall. fb itself is counted by a free-running 9-bit Gray counter in the fb domain, which clk_logic samples through two flops, so a dead fb reads as a count of zero.

The retimer changes `dec_pair[1]` only about 3 ns before each clk_logic edge. The integral, the DAC path and the count of equal decisions therefore take the pair on the edge at which it arrives, each through a last select in front of its flops, and the sequencer (gear hand-overs, calibration, the means of the gears and the lock windows) takes it from a pair of flops one edge later. The Gray count is decoded to binary in a third flop stage behind the two synchroniser flops, so the counts reach the sequencer one edge later as well. `flow/constraint.sdc` holds these timings, and the logic meets them at the kit's slow and fast corners with a 5% derate (the `flow` bench).

The integral accumulator holds 8 integer and 14 fractional bits. A first-order error-feedback modulator truncates it to `dac[7:0]`. A set bank bit adds capacitance, so a higher bank code lowers the frequency and a higher DAC code raises it. The `bank` output changes one clk_logic edge after the internal bank code, on the same edge as the DAC code that was computed for the new bank, so that a compensated bank step never shows the new bank with the old code. A drift step holds the bank output one edge more, so that the DAC code leads it by a logic cycle (see Tracking and drift).

## Logic modules

The logic is split into one module a file under `rtl/`, and `rtl/files.txt` lists them in compile order. Every consumer reads that list: the make targets, the d_cosim image, the Verilator harness of the model and the logic bench, the Icarus reset test and the flow. A new module is named there once.

| module | what it does | clock |
|---|---|---|
| `pll_ctrl_pkg` | addresses, sequence timing, codes, states and the integral's saturating arithmetic | none |
| `pll_ctrl` | top level: reset synchroniser, capture of the decision pair, count of equal decisions, STATUS | clk_logic |
| `pll_registers` | register file and readback | settings gated by `we`, readback every edge |
| `pll_fb_counter` | fb counter with its Gray code, two-flop synchroniser and decode | fb falling edge, clk_logic |
| `pll_search` | bias wait, oscillator check, band and bank search | gated, runs in the search states |
| `pll_sequencer` | restarts, the integral register, gears, step calibration, landing and drift steps | integral and timer every edge, the rest gated |
| `pll_calibration` | means of the bypassed gears, gear hand-over, choice among the neighbours, re-homing | gated, runs in acquisition |
| `pll_cal_step` | what the end of a calibration resettle writes into the sequencer | none |
| `pll_prediction` | gear 1's integral predicted from the search's counts | gated, three cycles after the search |
| `pll_integral` | integral gain, slip steer, DAC modulator with the proportional term and snap, kick and filter bypass | modulator every edge, counts gated |
| `pll_drift` | drift step requests, stored differences and their scaling to the triggers, the bank output | differences and scaling gated |
| `pll_lock_detector` | lock windows, lock and loss of lock | window counts every edge, verdicts gated |
| `pll_clock_gate` | the kit's gating cell (sky130_fd_sc_hd__dlclkp_1) in synthesis, a latch and an AND gate in simulation | |

Registers that change only in the sequence sit behind a clock gate. Each gate opens whenever its registers can change and while the internal reset is asserted, so the gated flops clear in a simulator that starts without a reset edge. In simulation `pll_sequencer` also checks, on every edge, that its gated registers would hold with their clock stopped, and stops the run with an error otherwise. In tracking the flops that see every clk_logic edge are the integral and the sequencer's timer, the modulator, the decision flops and the count of equal decisions, the fb synchroniser, the lock window counts, the bank output, three enable flops and the readback register.

## Start-up sequence

After reset, and after every restart, the sequencer runs the steps below. A logic cycle is 12.8 ns and a count window of 16 logic cycles spans 32 reference cycles.

| step | what happens | length |
|---|---|---|
| bias | band from CTRL.rate, bank 4, DAC code 128 with the filter bypassed | 40 cycles (0.51 µs) |
| oscillator alive | fb is counted over windows of 16 cycles until one window holds at least 29 edges (90% of 32); after 313 cycles (4.0 µs) without one, cal_fail | 16 cycles or more |
| band | winding switch open, bank 4, 4 cycles to settle, one 16-cycle count; fewer than 30 edges close the switch (band 1) | 20 cycles |
| bank | successive approximation from the top bit, each trial a 4-cycle settle and a 64-cycle count (128 reference cycles) against the target of 128, a bit staying set while the count is 128 or more; a fourth count measures the other code of the bracketing pair, and the code with the count nearest 128 is kept, and its count and the pair's count difference predict its integral | 272 cycles (3.5 µs) |
| gear 1 | acquisition with the filter bypassed, from the predicted integral, once more on the neighbour when the searched code lies far from mid-scale (see below) | about 1 to 5 µs |
| gear 2 | acquisition with the filter bypassed | about 1 µs |
| step calibration | the bank is stepped to b+1 and b-1 and the integral recorded at each, unless one of them is the searched code already measured | 1 to 3 resettles of 1 to 2 µs |
| gear 3 | filter and analog kick in, until a lock window shows a balanced decision sum (see below) | 0.85 to 3.4 µs |
| tracking | kick setting 2 (0.2 ps) for 78 cycles (1.0 µs), then GAIN.kick, each one unit more in the 3.125 GHz band | until lock and beyond |

If the count of the kept bank code misses 128 by more than 5 (half the largest bank step, 3.8 counts, plus two counts), the sequencer raises cal_fail and stops. cal_fail stays asserted, the DAC code is held and lock never asserts until you restart the sequence.

### Time budget

Lock from reset must take at most 20 µs wherever the channel falls inside a bank step, because that position differs from die to die and with the temperature at reset. The model bench therefore sweeps the oscillator across one bank step about its channel (nine offsets from half a step below to half a step above, both rates, seeds 1 to 3) and reports the worst run as `lock_time_worst_us`. The table gives the steps of the worst run at each corner, from its trace `lock_from_reset_worst.txt` (model bench in the clean-clone CI of 25b74b0; model and not the schematic).

| step | tt | ss | ff |
|---|---|---|---|
| bias, oscillator alive and band | 0.97 µs | 0.97 µs | 0.99 µs |
| bank search | 3.53 µs | 3.53 µs | 3.53 µs |
| gears 1 and 2 on the home code, home hand-over included | 8.51 µs | 4.56 µs | 6.71 µs |
| step calibration | 1.45 µs | 3.46 µs | 1.11 µs |
| gear 2 on the kept code | 1.43 µs | 1.77 µs | 1.45 µs |
| gear 3 | 2.56 µs | 3.38 µs | 3.35 µs |
| tracking until lock | 0.78 µs | 0.78 µs | 0.81 µs |
| reset to lock | 19.25 µs | 18.46 µs | 17.96 µs |

The worst runs are at 12.5 Gb/s at tt (16.2 MHz below the channel, seed 3) and ss (4.5 MHz below, seed 3), and at 15 Gb/s at ff (5.0 MHz above, seed 3). At tt the searched code's lock point lies 31 codes above mid-scale, so gear 1 runs again on the neighbour below. The model takes the bypassed DAC's output from its measured response, which lags by about a fifth of each step and glitches 16 codes the wrong way at each segment crossing (`doc/failures/dac-bypass-settling.md`), so gear 3 starts after three bypassed cycles at the rounded integral (see Filter switch-in). With the oscillator on its channel the model bench gives 16.12, 15.28 and 16.49 µs (`lock_time_us`, seeds 1 to 3 at both rates).

### Acquisition gears

In gears 1 and 2 the DAC filter is bypassed and a digital proportional term is added to the DAC input: the gear's code is added when both decisions of the pair are 0 and subtracted when both are 1. In gear 3 the filter and the analog kick (setting 2) are switched in.

| gear | proportional term | integral gain a decision | slip steer | ends |
|---|---|---|---|---|
| 1 | GEAR[3:0], 9 codes (about 10 MHz) | 2^GEAR[15:12], 2^9 (1/32 code) | 16 codes | when its mean is ready, on a change of decision |
| 2 | GEAR[7:4], 2 codes (about 2.5 MHz) | half of gear 1 | 4 codes | when its mean is ready, on a change of decision |
| 3 | GEAR[11:8], 0 | gear 1 over 64 (8), or over 128 (4) after a manual start | none | after a quiet lock window, on a change of decision |

A change of decision is a pair whose two decisions differ, or whose first decision differs from the last one of the previous pair.

The bang-bang detector gives no frequency information by itself, so gears 1 and 2 steer the integral directly. Each cycle slip, seen as the fb count running ahead of or behind two edges a logic cycle, moves the integral by the gear's steer toward the slip. A run of 16 cycles of equal decisions with no slip, which means that the proportional term barely holds the error, moves it by half the steer. The smaller step avoids overshoot, because pulling in a large phase error also gives long runs.

Once the phase is held, the mean of the DAC input over a window is the code that puts the oscillator on the channel, because the phase ends the window where it began. Gears 1 and 2 therefore average the DAC input over 64 cycles and load that mean into the integral when they end. A window opens on a change of decision at least 16 cycles into the gear, after 16 calm cycles (no slip, no steer and no run of more than 16 equal decisions), and any slip, steer or long run during the window discards it.

Gear 3 ends at the first change of decision after a lock window (see Lock and loss of lock) that passes and whose sum of 128 decisions lies within ±32. At the 0.2 ps kick of gear 3 a sum of 32 means a frequency error of about 30 kHz in the 3.75 GHz band, which the 0.1 ps kick of tracking holds with margin (58.6 kHz). In the 3.125 GHz band the same gear-3 setting gives 0.13 to 0.15 ps, a sum of 32 means about 18 kHz, and tracking's two kick units there hold 62 to 75 kHz (model bench at ff, tt and ss, clean-clone CI of ae2123f). The mean of a bypassed gear misses by up to about 80 kHz, because the window ends anywhere in the ±20 ps limit cycle of the proportional term. Tracking's kick can't hold that much in either band, and the reset gain would take several microseconds to remove it, so gear 3 removes it at eight times the rate first (four times after a manual start). If no window is quiet, gear 3 ends at the first change of decision after 511 cycles (6.5 µs). After a manual start in gear 3, gear 3 ends after 32 cycles at a change of decision, because the integral there is the one that you wrote.

### Predicted start of gear 1

A count of 128 reference cycles resolves 0.78% of the frequency, about half a bank step, so the search alone leaves the lock point anywhere within about a bank step of mid-scale. Gear 1 therefore starts from the integral that the bracketing pair predicts. With c the kept code's count and d the count of the lower code of the pair less that of the upper one, the start is 128 - E (c - 128) / d codes, where E is the expected step of the band (CAL[6:0] in the 3.75 GHz band, CAL_LOW[6:0] in the 3.125 GHz band). Both c - 128 and d are limited to 7 counts. A pair that is not two neighbouring codes, or whose counts do not fall, leaves the start at mid-scale.

Where the pair's counts differ by only one or two, the prediction still misses by up to half a step. When the mean that ends gear 1 lies more than E/2 from mid-scale, the neighbour toward mid-scale becomes the home code. Gear 1 runs again there from that mean moved by E, and the searched code's mean serves as the neighbour's measured integral in step calibration, so that calibration measures only the other neighbour. The home code moves once at most.

### Filter switch-in

Entering gear 3 from gear 2, the filter stays bypassed for four cycles and the integral holds. The DAC register takes the integral rounded to a whole code one cycle later, so the bypassed output drives v_int from that code for three cycles, which the measured bypassed response needs to settle, and the filter capacitor starts from it and not from a code that carries the proportional term. The first filtered cycle then drives the DAC from the rounded code by the rounding error times CAL[15:8], the filter time constant in logic cycles (56 for the pole of 0.215 to 0.230 MHz that the model bench finds at the three corners). This charges the capacitor to the integral within that cycle, so the loop sees no slow relaxation and its phase stays put. A register value 10% off the pole leaves a tenth of the rounding error, at most 0.05 code, to relax.

### Step calibration

The mean of gear 2 at the searched code b is recorded as its integral. The bank is then stepped to b+1 with the integral raised by the expected step E, the loop resettles in gear 1, whose steer and larger proportional term pull in a step that misses by a whole bank-step mismatch, and the mean of gear 1 is recorded. The same follows for b-1 with the integral lowered by E. A neighbour that the search measured before the home code moved is not measured again. In the 3.75 GHz band E is CAL[6:0], whose reset value of 47 lies within the 43 to 57 codes that one bank step spans near the lock points at the three corners of the model bench. In the 3.125 GHz band, where the open winding compresses the varactors' range, a bank step spans 43 to 56 codes at the model bench's lock points at tt, ss and ff, read on a settled oscillator, and E is CAL_LOW[6:0] with a reset value of 50, the middle of that span. A neighbour is kept when its integral lies nearer 128.0 than that of b by more than E/16, so that a near tie does not cost the far measurement. When b+1 or b-1 is kept, its far neighbour (b+2 or b-2) is measured as well, so that both stored differences belong to the kept code. The loop then returns to the kept code with its recorded integral and runs gear 2 before gear 3. The bank step back costs the phase 60 to 200 ps, which the proportional term of gear 2 pulls in within a few hundred nanoseconds, while the 0.2 ps kick of gear 3 alone would need 2 to 6 µs and leave the integral wound up. Back on b, gear 2 ends with the average of its own mean and the integral recorded for b at the start of calibration. The two means of the same code have independent errors, so the average narrows what gear 3 must remove. A neighbour's integral comes from the coarser mean of gear 1 and is replaced by the mean of gear 2.

A resettle that has not ended after 320 cycles (4.1 µs) is abandoned: that code is never kept, its difference takes the expected value, and because the phase is lost, the return to the kept code starts again from gear 1. At the ends of the bank (codes 0 and 7) the missing difference also takes the expected value. The differences are read as STEP_UP and STEP_DOWN.

## Tracking and drift

In tracking, each decision of 0 adds GAIN[11:0] in units of 2^-14 DAC code and each decision of 1 subtracts it. GAIN and the kick settings are sized in the 3.75 GHz band, where the reset gain of 1 puts the integral zero near 0.03 MHz with the 0.1 ps kick and a DAC step of 1.1 MHz, at least four times below the filter pole at every corner. No tracking setting raises it.

In the 3.125 GHz band K_prop and the DAC step at the lock point are both about 0.55 to 0.6 times those of the 3.75 GHz band (10.0 MHz/V and 0.57 MHz at tt in the model bench), so tracking there takes twice the integral gain and one more kick unit than the setting names: GAIN.kick = 1 drives two units, and the 0.2 ps setting of tracking's first microsecond drives three. The integral zero then stays about where it is in the 3.75 GHz band, and the integral follows up to about 11 kHz/µs at the reset gain, where that band's temperature drift at its lock point reaches 4.3 kHz/µs at tt and 6.7 kHz/µs at ff over the specification's 20 ms ramps (model bench).

When the integer code leaves 16 to 239 in automatic mode, the drift tracker steps the bank by one code and adds the difference scaled for that trigger: below 16 the bank goes up and the integral rises by TRIGGER_LOW, and above 239 the bank goes down and the integral changes by TRIGGER_HIGH, which is negative. Each drift step toggles STATUS[14].

The integral difference of a bank step is the bank's fixed step of 1/f^2 over the tuning slope where the varactors sit, so it belongs to the DAC codes that the step spans and not to the bank. The stored differences span the codes below the kept code (g_d = -STEP_DOWN) and above it (g_u = STEP_UP), and the triggers lie beyond both. With I the kept code's integral at the landing, the logic sets

- TRIGGER_LOW = g_d + (g_u - g_d) (16 - (I - g_d)) / (g_u + g_d),
- TRIGGER_HIGH = -(g_u + (g_u - g_d) (239 - (I + g_u)) / (g_u + g_d)),

each move limited to a quarter of its difference. This carries half the straight-line trend of the two spans from the far end of the nearer one to the trigger, because the model's tuning laws bend back toward the DAC's ends and the whole trend overshoots there (`doc/failures/drift-step-trigger-slope.md`). The ratio (g_u - g_d) / (g_u + g_d) is divided out to 10 bits, one bit a logic cycle, each quotient bit adding each trigger's distance into its product on the cycle after it comes, and the limited moves are registered before they are added, so that the triggers are scaled 15 logic cycles (0.19 µs) after the landing. Until then, or when a difference was not measured, the differences apply unscaled. Both stored differences and both trigger differences stay as they are after a step. The DAC code takes the new integral on the edge after the request and the bank output on the edge after that, because v_int reaches the varactors through their feed resistors in 8 to 13 ns while the bank switches act within a nanosecond. The loop then re-enters the first gear, with the filter bypassed, whose steer and proportional term pull in what the difference still misses, and goes on through gears 2 and 3 as after calibration. In the model such a step, made under an oscillator drift of 4 GHz/s, costs 63 to 164 ps and no cycle slip at the three corners, with the scaled difference 3.8 to 9.2 codes from the law's, and the loop holds lock on the way to the trigger (model bench at tt, ss and ff in the clean-clone CI of 6234abc, and `doc/failures/drift-step-trigger-slope.md`). That drift is twice the specification's 1% over the 20 ms temperature ramp and under half of the 9 to 11 GHz/s that the integral follows at the reset gain. At bank 7 (or 0) no further step is possible in that direction.

## Lock and loss of lock

Lock is judged over windows of 64 logic cycles (128 reference cycles) that start as soon as the filter is switched in for gear 3 and run on through tracking, the first microsecond at the 0.2 ps kick included. A window passes when it holds exactly 128 fb edges and the integral moves by less than 2 DAC codes across it. lock asserts in tracking, at the end of the second of two successive passing windows, when the sum of their 256 decisions, counted as +1 for a 0 and -1 for a 1, lies within ±LOCK[7:0]. Because gear 3 ends after a quiet window, lock can assert at the first window end of tracking, about 0.8 µs after the hand-over.

LOCK[7:0] resets to 128, four times the largest rms sum that the model bench finds in lock. Over 4,096 cycles after each of its six noisy lock runs (both rates, seeds 1 to 3), the rms sum was 32.2 at tt, 30.9 at ss and 23.1 at ff, and the largest sum 124, 84 and 82, so no sum of those runs lies outside the limit (model bench, working tree of 22 December 2026). Over seeds 1 to 8 at the same corners, 8 of 3,024 sums lay outside, at most three window ends in a row (2.5 µs).

While lock is asserted, any of these conditions raises lol and drops lock:

- the fb count minus the reference count, accumulated since lock, reaches ±2,
- more than 4 × LOCK[15:8] equal decisions in a row (1,020 by default, above the 875 decisions in which the reset gain with a DAC step of 1.1 MHz takes over the 58.6 kHz that the 0.1 ps kick holds in the 3.75 GHz band; in the 3.125 GHz band the doubled gain takes over the 71 kHz that the two kick units hold at tt in about 1,010 decisions, with that band's DAC step of 0.57 MHz),
- the integer code at 0 with the bank at 7, or at 255 with the bank at 0 (in manual mode, either rail).

lol clears when lock asserts again or the sequence restarts. With CTRL.auto_relock set, a loss of lock restarts the sequence at the bias step, or at the manual start in manual mode.

## Register map

The register port is synchronous to clk_logic. A write takes effect on the rising edge at which `we` is high. `rdata` is registered, so it shows the register that `addr` selected at the previous rising edge. Unused addresses read 0.

| address | name | bits | field | reset | access | module |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | enable | 1 | read/write | pll_registers |
| | | 1 | rate (0 = 12.5 Gb/s, divide by 20; 1 = 15 Gb/s, divide by 24) | 0 | read/write | pll_registers |
| | | 2 | auto-relock after a loss of lock | 1 | read/write | pll_registers |
| | | 3 | manual mode (band, bank and integral from OVR) | 0 | read/write | pll_registers |
| | | 4 | manual start in gear 3 instead of tracking | 0 | read/write | pll_registers |
| 0x1 | GAIN | 11:0 | tracking integral gain, in 2^-14 code a decision, doubled in the 3.125 GHz band | 1 | read/write | pll_registers |
| | | 13:12 | tracking kick setting (0 off, 1 = 0.1 ps, 2 = 0.2 ps in the 3.75 GHz band; in the 3.125 GHz band one unit more, 1 = 0.13 to 0.15 ps) | 1 | read/write | pll_registers |
| | | 14 | DAC filter bypass in tracking | 0 | read/write | pll_registers |
| 0x2 | LOCK | 7:0 | limit of the decision sum over two lock windows | 128 | read/write | pll_registers |
| | | 15:8 | equal-decision run limit, in units of 4 decisions | 255 | read/write | pll_registers |
| 0x3 | OVR | 0 | manual band | 0 | read/write | pll_registers |
| | | 3:1 | manual bank | 4 | read/write | pll_registers |
| | | 15 | load strobe: writing 1 loads the integral from OVR_INT_HI and OVR_INT_LO | 0 | write, reads 0 | pll_registers |
| 0x4 | OVR_INT_HI | 7:0 | integral preset, integer part | 128 | read/write | pll_registers |
| 0x5 | OVR_INT_LO | 13:0 | integral preset, fraction in units of 2^-14 | 0 | read/write | pll_registers |
| 0x6 | GEAR | 3:0 | gear 1 proportional term, codes | 9 | read/write | pll_registers |
| | | 7:4 | gear 2 proportional term, codes | 2 | read/write | pll_registers |
| | | 11:8 | gear 3 proportional term, codes | 0 | read/write | pll_registers |
| | | 15:12 | gear 1 integral gain exponent e (gains 2^e, 2^(e-1), 2^(e-7)) | 9 | read/write | pll_registers |
| 0x7 | CAL | 6:0 | expected integral step between bank codes in the 3.75 GHz band, codes | 47 | read/write | pll_registers |
| | | 15:8 | DAC filter time constant, logic cycles | 56 | read/write | pll_registers |
| 0x8 | STATUS | 0 | lock | 0 | read only | pll_lock_detector |
| | | 1 | lol | 0 | read only | pll_lock_detector |
| | | 2 | cal_fail | 0 | read only | pll_sequencer |
| | | 3 | range: integer code outside 16 to 239 | 0 | read only | pll_ctrl |
| | | 4 | band | 0 | read only | pll_sequencer |
| | | 7:5 | bank (internal code, a cycle ahead of the output) | 4 | read only | pll_sequencer |
| | | 11:8 | sequencer state (table below) | 2 | read only | pll_sequencer |
| | | 13:12 | gear, 0 to 2 for gears 1 to 3, while the state is gear or step calibration (else 0) | 0 | read only | pll_sequencer |
| | | 14 | toggles at each drift step | 0 | read only | pll_sequencer |
| 0x9 | DAC | 15:0 | integral bits 21:6 (integer code in 15:8) | 0x8000 | read only | pll_sequencer |
| 0xA | STEP_UP | 15:0 | integral difference for a bank step up, signed, 2^-8 code | 0 | read only | pll_drift |
| 0xB | STEP_DOWN | 15:0 | integral difference for a bank step down, signed, 2^-8 code | 0 | read only | pll_drift |
| 0xC | COUNT | 8:0 | fb count of the last bank-search window | 0 | read only | pll_search |
| 0xD | TRIGGER_LOW | 15:0 | integral difference added by a drift step up at the low trigger, signed, 2^-8 code | 0 | read only | pll_drift |
| 0xE | TRIGGER_HIGH | 15:0 | integral difference added by a drift step down at the high trigger, signed, 2^-8 code | 0 | read only | pll_drift |
| 0xF | CAL_LOW | 6:0 | expected integral step between bank codes in the 3.125 GHz band, codes | 50 | read/write | pll_registers |

| state | code |
|---|---|
| idle (enable 0) | 0 |
| tracking | 1 |
| bias | 2 |
| oscillator alive | 3 |
| band | 4 |
| bank | 5 |
| gear | 6 |
| step calibration | 7 |
| failed (cal_fail) | 8 |

The integral preset 128.5 is written as OVR_INT_HI = 0x0080 and OVR_INT_LO = 0x2000. A STEP_UP of 0x3314 reads as +51.08 codes.

## Restarts and manual mode

A CTRL write that changes enable, rate or manual mode restarts the sequence. A write that keeps all three changes only the other fields, so you can set auto-relock or the manual start without disturbing the loop. To restart at the same rate, write enable 0 and then enable 1. With enable 0 the sequencer idles and holds the DAC code.

In manual mode the band, bank and integral come from OVR, OVR_INT_HI and OVR_INT_LO at the restart, the search and step calibration are skipped, and the drift tracker never steps the bank. The loop starts in tracking with the GAIN settings, or in gear 3 when CTRL[4] is set, in which case it hands over to tracking as after calibration. The OVR load strobe reloads the integral at any time, in either mode, and clears the modulator's error.

`mode` is CTRL.rate. At reset the logic starts the sequence at 12.5 Gb/s. To run at 15 Gb/s you write CTRL = 0x0007, which restarts the sequence with the divide ratio of 24.

## Co-simulation wrapper

`pll_ctrl_cosim` wraps `pll_ctrl` for the ngspice `d_cosim` model with one input vector and one output vector. d_cosim lists the most significant bit first. The Icarus shim of ngspice carries at most 32 bits per port, so `rdata` leaves the wrapper one byte at a time, chosen by `read_high`.

| d_cosim input | in_vec bit | signal |
|---|---|---|
| 0 | 26 | clk_logic |
| 1 | 25 | rst_n |
| 2, 3 | 24, 23 | dec_pair[1], dec_pair[0] |
| 4 | 22 | fb |
| 5 | 21 | we |
| 6 | 20 | read_high |
| 7 to 10 | 19:16 | addr[3:0] |
| 11 to 26 | 15:0 | wdata[15:0] |

| d_cosim output | out_vec bit | signal |
|---|---|---|
| 0 | 26 | band |
| 1 to 3 | 25:23 | bank[2:0] |
| 4 | 22 | mode |
| 5 to 12 | 21:14 | dac[7:0] |
| 13 | 13 | dac_bypass |
| 14, 15 | 12:11 | kick[1:0] |
| 16 | 10 | lock |
| 17 | 9 | lol |
| 18 | 8 | cal_fail |
| 19 to 26 | 7:0 | rdata[15:8] when read_high is 1, else rdata[7:0] |

## Presets for the loop bench

`benches/loop_logic.sv` starts the logic from preset codes for the loop bench's transistor decks. It holds the state given by the defines PRESET_RATE, PRESET_GAIN, PRESET_KICK, PRESET_BAND, PRESET_BANK and PRESET_INTEGRAL (the 22-bit integral word) from time zero, through the reset that ngspice delivers, until the reset synchroniser lets go. The operating point therefore sees the preset codes. Manual mode is on and auto-relock is off.

With PRESET_RUNNING set to 1 the host never asserts rst_n: a reset of 1 ps at time zero clears every flop outside the preset, and the preset lets go just after it, so the modulator dithers the DAC from the first logic clock. The settling run of the loop bench starts this way, because the product never holds the DAC at the whole code after a reset.

PRESET_START selects where the loop starts. With 0 (or undefined) it starts in tracking with PRESET_KICK and PRESET_GAIN. With 1 it starts in gear 3 (filter in, kick setting 2, integral gain 4), hands over to tracking at the first change of decision after 32 logic cycles, runs the 0.2 ps kick for 78 cycles and then PRESET_KICK. `benches/logic/preset_tb.sv` checks both in Icarus, and the gear-3 start once more with PRESET_RUNNING, where the DAC must leave the whole code within three logic cycles.

## Writing registers from a bench

A bench plays the register bus from a `d_source` vector file that its deck names (`benches/cosim_dev.vec` for the link bench). Each line holds a time in seconds and 22 states, in the order `we`, `read_high`, `addr[3:0]`, `wdata[15:0]`, most significant bit first. Lines that begin with `*` are comments. Change the bus on the falling edge of clk_logic and hold `we` for exactly one rising edge. In the link bench the falling edges fall at 8.5 ns + k × 12.8 ns.

The loop bench writes its own file of this kind with `host_rows` in `qpll/logic.py`, which adds `rst_n` as the first column because that bench drives reset from the same source.

## Verification

The `logic` bench (`benches/logic.py`) compiles `pll_ctrl` with Verilator and closes its loops around the phase-domain plant of `model/plant.py` with the plant's nominal figures (a model, not the schematic). It also runs Verilator lint, a Yosys synthesis check, the loop bench presets in Icarus and the reset test `benches/logic_reset_tb.sv`, which fails on any unknown output after reset. It prints `failures` (failed checks), `unknown_outputs_after_reset` and its CPU minutes. Its cases are lock from reset at both rates, a channel outside every band, no fb at all, a late oscillator start with slow and cold bands, the worst search residual on both sides, a short bank step that makes calibration keep a neighbour, the oscillator half a bank step below and above its channel at both rates (the ends of the model bench's sweep), forced bank steps up and down in tracking, each checking the difference added against TRIGGER_LOW or TRIGGER_HIGH, those against the rule from STEP_UP, STEP_DOWN and the integral, and the toggle of STATUS[14], the same steps with the plant's law needing each corner's error of the step difference at the trigger as the model bench prints it (`forced_step_up_difference_error_codes` and `forced_step_down_difference_error_codes` at tt, ss and ff), in both directions, a step up with the difference a whole bank step (47 codes) off, which must end locked and not stuck, a step up where the varactors' slope falls by a quarter toward the bottom of the DAC, whose scaled difference must lie nearer the law's than the unscaled one, a 10 ps phase step and a 10 MHz frequency step in lock, lock over four noise seeds, a rate change, and each loss-of-lock rule on the logic alone (a run of equal decisions at two register settings, one and two extra or missing fb edges, and the rail in manual mode).

The table gives the figures of the `logic` bench in the clean-clone CI of 25b74b0, where all 244 checks of the 25 cases passed with `failures = 0` and `unknown_outputs_after_reset = 0`, in 0.15 CPU minutes. They come from the model (RTL in Verilator, nominal plant) and not from the schematic. Note that the nominal plant keeps the figures of the plan, a bank step of 51 codes and a 0.3 MHz pole, so the expected steps and the filter time constant at their reset values (47 and 50 codes and 56 cycles) are 8%, 2% and 35% off there. The lock times include that mismatch.

| case | figure |
|---|---|
| lock from reset, 12.5 and 15 Gb/s | 13.06 and 13.11 µs |
| lock over four noise seeds (0.5 ps detector noise) | 13.04 to 13.94 µs |
| worst search residual above and below (channel 0.74% from the kept code) | 13.08 and 13.06 µs |
| oscillator half a bank step below its channel, 12.5 and 15 Gb/s | 12.54 and 11.78 µs, integral 126.14 |
| oscillator half a bank step above its channel, 12.5 and 15 Gb/s | 12.54 and 12.92 µs, integral 128.34 |
| short bank step, neighbour kept | 16.36 µs, stored steps +20.53 and -50.90 codes against +20.40 and -51.00 |
| oscillator starting 2 µs late, bands 3% low, -40 °C | 14.60 µs |
| channel outside every band | cal_fail at 4.53 µs, no lock |
| no fb | cal_fail at 4.65 µs, no lock |
| forced bank steps in tracking | integral moved by exactly TRIGGER_LOW (+50.977, from STEP_DOWN -50.977) on a step up and by TRIGGER_HIGH (-50.973, from STEP_UP +50.973) on a step down, STATUS[14] toggled; no cycle slip and lock held with the errors of tt, ss and ff (-6.97 to +9.16 codes); a whole bank step (47 codes) off: two cycle slips, lol raised, locked again and held |
| step up with the slope a quarter lower at the bottom of the DAC | TRIGGER_LOW +58.37 codes against -STEP_DOWN +56.49 and the law's +60.79; no cycle slip, lock held |
| 10 ps phase step in lock | back within 0.1 ps (-0.00 ps), lock held |
| 10 MHz frequency step in lock | lol after 3.06 µs |
| equal decisions in lock, run limit 255 and 64 | lol after 512 and 130 cycles, as expected |
