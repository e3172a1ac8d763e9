Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the specification and the plan. Each finding below is a case that they worked through by hand and showed to fail. The fix is now part of the design, and the last column names the test or run that covers it, or says that it is still to come (those items are listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 6-bit DAC over 2.5 bank steps (2.64 MHz a code) with 10 fractional bits puts the integral zero at 1.09 MHz, above the RC pole. Tracking rings with a damping of 0.2 to 0.3 and runs away for phase excursions above about 4 ps.
     - blocker
     - 8-bit two-level string DAC (about 1 MHz a code), 14 fractional bits, integral gain at reset of 2 units of 2^-14 code a decision (about 135 Hz at 1.1 MHz a code) for a zero near 0.07 MHz. No tracking gain may put the zero above a quarter of the pole, and there is no gain boost in tracking. The first reset value of 3 put the zero at 0.10 to 0.12 MHz with the kick measured at tt, above a quarter of the 0.36 MHz pole, so it became 2. With the whole packet read by the loop bench, 2 still left the pole only 3.70 to 3.94 times above the zero at tt, so it is now 1 (case 25).
     - The ``loop`` and ``model`` benches print the DAC LSB, the measured RC pole, the zero and their ratio (``pole_to_zero``) at each corner, and the ``model`` bench prints the loop's critical phase amplitude (``critical_phase_ps``).
   * - 2
     - The delta-sigma phase error was understated about 900 times. One 2.64 MHz code held for a 12.8 ns logic period is 9 ps, and after a 1 MHz pole it leaves 0.22 ps rms.
     - major
     - The 1 MHz code and a 0.3 MHz pole leave about 3 ps before the RC and below 0.05 ps rms after it.
     - The DAC and modulator line of the ``model`` bench's jitter estimate and of ``doc/plots/phase_noise.png``. The settling run simulates the modulator on transistors.
   * - 3
     - A 4-trial search ends up to one bank step low and one count in 128 adds 0.78%. At 15 Gb/s the integral then sits at code 7 of 63, the step calibration rails the DAC, and with one more count no code locks.
     - blocker
     - An integral range of at least 4.5 bank steps, the band decided by its own short count, a fourth count that keeps the nearer bracketing code, the final code chosen among b-1, b and b+1 by the integral nearest mid-scale, and ``cal_fail`` only beyond half the largest step plus two counts.
     - The range in bank steps (``range_bank_steps``) printed by the ``qvco`` bench at every corner and temperature end, the ``logic`` bench cases "worst search residual above" and "worst search residual below", and the ``lock_time`` row of the ``model`` bench.
   * - 4
     - A drift step of the bank during tracking moves the frequency by 67.5 MHz at once while its compensation reaches the varactor through the RC, so nanoseconds of phase pile up against a 10 ps limit. A difference measured at another code and temperature is off by several codes.
     - blocker
     - A range that meets 0.375 R >= D + 0.5 s at every corner, so that no lock point reaches a trigger during the ramps. The tracker stays as the fallback: one step on one edge with the RC bypassed, then the last acquisition gears.
     - ``ramp_bank_steps`` of the ``model`` bench (must be 0), the ``ramp_*`` rows, ``range_rule_margin`` of the ``qvco`` bench, the model's forced step (``forced_step_phase_hit_ps``), and the ``logic`` bench cases "forced bank step up" and "forced bank step down".
   * - 5
     - A digital proportional term of 4 codes moves the phase 18 to 36 ps a cycle, so acquisition ends in a limit cycle of up to 110 ps, and the 0.1 ps kick then needs up to 1,100 decisions. Reset to lock reaches 23.5 us.
     - major
     - Three acquisition gears handed over on a change of decision, RC and kick switched in before the last gear, a 0.2 ps kick for the first microsecond of tracking.
     - The ``lock_time`` row of the ``model`` bench at every corner, band search included.
   * - 6
     - A transistor settling run of a 10 ps step plus the 256-decision lock window is 2.3 us with 550 to 650 devices, over 60 CPU minutes a corner. A preset code is off by up to half a code and trap at 50 steps a cycle runs the tank 0.13% slow.
     - blocker
     - Two runs. The settling run has a behavioural oscillator and dividers fitted at the same corner, every other block as transistors and the logic through d_cosim. The ten-cycle run has every block as transistors and starts near the lock point, within 3 to 17 ps of it, with both tanks started running. It judges the sign of the correction against a twin run of the same deck with the kick left off, so that the oscillator's own settling after its start does not count as correction.
     - The ``loop`` bench (``lock_typical_*`` and ``lock_*`` rows, and ``model_agreement``, the comparison with the model over the first 100 decisions).
   * - 7
     - If the oscillator never starts, a counter in the fb domain never closes its window and the sequencer waits forever. A late start at slow and cold flips the band decision.
     - major
     - An oscillator-alive check with a 4 us time-out to ``cal_fail``, and a free-running Gray counter in the fb domain sampled by ``clk_logic`` at each window edge.
     - The ``logic`` bench cases "no fb" and "late start, slow and cold".
   * - 8
     - Loss of lock on 64 equal decisions fires during the 100-decision correction of a 10 ps step and after every gear change.
     - major
     - Loss of lock from the window count, and from a run of equal decisions longer than a register (default 512).
     - The ``logic`` bench cases "10 ps phase step" and "loss-of-lock rules", and the model's lock-time runs, which count any loss of lock.
   * - 9
     - Trap at 50 steps a cycle reads the tank 0.13% low, a tenth of the 1.5% margin.
     - minor
     - Band edges at 200 steps a cycle (0.008%), and presets from runs of the same netlist at the same step.
     - The ``qvco`` bench measures the band edges at 200 steps a cycle. The ``loop`` bench places the ten-cycle run from a run of the loop deck itself at its own step.
   * - 10
     - The MIM capacitance moves -13.5% and +14.7% between its corners once the edge term is counted, not +-11.5%.
     - minor
     - Each band spans its channel +-8.7% at typical, with the bank LSB near 1.5%.
     - The ``band_margin_*`` rows of the ``qvco`` bench at every corner and both temperature ends.
   * - 11
     - A dummy divider without its tail current does not load the Q tank like the divider loads the I tank over the cycle.
     - minor
     - ``div_dummy`` copies the clock pairs of ``cml_div2`` with their tail current, and the power table carries it (35.2 mW of 40).
     - The ``power`` row of the ``loop`` bench, and the ``iq`` rows of the 20-sample mismatch run at ss.
   * - 12
     - CI came to 35 minutes before the loop run grew, and cocotb on Icarus steps a 40 ms ramp too slowly.
     - minor
     - The two-run loop bench, and the model's ramps stepped once a logic cycle.
     - CI time is printed at the end of ``.ci/run``, and every bench prints the CPU minutes of its simulations. The model runs the RTL compiled by Verilator through a small C++ library called with ctypes, because cocotb on the same Verilator model stepped 3,300 logic cycles a second against the 52,000 that the ramps need (``doc/failures/pll_ctrl-harness-speed.md``).

Second review
-------------

A second reading of the plan and the specification, with no simulation, gave three more cases. Each rule below is now part of the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With lock asserted at 3.75 GHz, a supply step moves the oscillator 10 MHz. The kick holds only 58.6 kHz, so the loop slips one fb cycle every 375 reference cycles. A 128-cycle window is off by 0 or 1 count, runs of equal decisions stay near 188 (below 512), and the DAC stays off its rails, so loss of lock never fires. The blind range is about 4 to 29 MHz.
     - major
     - While locked, the free-running fb count is compared with the reference count accumulated since lock, and a difference of two raises loss of lock.
     - The ``logic`` bench case "10 MHz frequency step", in which loss of lock must fire, and "loss-of-lock rules".
   * - 14
     - The budgeted 0.6 ps rms of oscillator jitter is a random walk of about 0.33 ps a reference cycle. The kicks cancel most of it, but the sum of 256 decisions then has a standard deviation near 45, so only about 28% of windows fall within +-16 and about a third of starts miss 20 us. The noiseless transistor run and a noiseless model both pass.
     - major
     - The sum limit is set from the estimated noise (about +-150 for a 256-decision window), and the model's lock-time run injects oscillator noise over several fixed seeds and reports the worst.
     - The LOCK register's reset sum limit, the ``logic`` bench case "noise seeds", and the ``lock_time`` row, the worst of both rates and several noise seeds in the ``model`` bench.
   * - 15
     - The search ends at bank 3 with the integral 0.6 step from mid-scale. Calibration measures 3 to 4 and 3 to 2 and keeps 4. Later drift calls for 5, a step that was never measured, so the tracker would apply a difference from another step.
     - major
     - When calibration keeps b-1 or b+1, it also measures that code's other neighbour before tracking, and stores both differences relative to the kept code. The logic bench forces steps in both directions.
     - The ``logic`` bench cases "kept neighbour", "forced bank step up" and "forced bank step down", and the logic fault ``tests/faults/logic_drift_difference_swap.patch``, which the bench catches.

Review of the first loop
------------------------

The first loop that locked at typical was reviewed by reading its netlists, benches, logs and failure notes and by a whole sign-off run on a clean clone. It gave seven more cases. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The proportional kick was the product of a 1 um MIM packet, a res_high_po leak and the varactor gain, so at the 0.1 ps setting it measured 0.047 ps at ff, 0.082 ps at tt and 0.173 ps at ss. At ff the integral zero then sat above a quarter of the pole and a 10 ps step took 210 decisions.
     - major
     - ``prop_inj`` leaks v_prop through a switched capacitor that is reset to vmid once a reference cycle, and every capacitor of the packet path is the same 1 um MIM unit, so the kick is a ratio of unit counts and only the varactor gain and the supply remain.
     - ``kick_ps`` of the ``spur`` bench and of the ``loop`` bench, and ``pole_to_zero`` of the ``loop`` and ``model`` benches, at every corner.
   * - 17
     - The settled verdict only asked that every error stay within +-2 ps of the mean of the last cycles, so a steady walk of 0.015 ps a cycle with every decision equal read as settled.
     - blocker
     - Over a hold of at least 128 cycles the verdict also needs a fitted drift below 0.5 ps, both decision values and a decision sum within the lock detector's limit scaled to the hold.
     - ``tests/test_measure.py``, whose walk of 0.015 ps a cycle with equal decisions must read as not settled.
   * - 18
     - The settling run took its proportional gain from a 0.2 V secant at v_int 0.9 V while the loop locked near 1.22 V, so the ten-cycle correction a packet was 1.09 to 1.55 times the settling run's kick.
     - major
     - K_prop from +-25 mV on v_prop at the preset's v_int, and the ten-cycle run fails its sign row when its correction a packet and the settling run's kick differ by more than 0.8 to 1.25.
     - The ``lock_sign`` and ``lock_typical_sign`` rows of the ``loop`` bench.
   * - 19
     - The ten-cycle run aimed 40 ps from the lock point and accepted 80 ps, fb was always late, so every decision was 0 and a broken negative packet would still pass. Started from rest, its tanks moved v_int by 3 to 22 mV as their varactor groups settled.
     - major
     - Both tanks start running from ``.ic`` values of the bench's own oscillator copy, the run must close 3 to 17 ps from the lock point, and fb is late at one corner and early at another.
     - The ``lock_count`` and ``lock_sign`` rows, which count only a run that closes within 3 to 17 ps.
   * - 20
     - Both bands sat 2.4 to 3.2% low with 10 fF of wire, so the 3.75 GHz band topped out only 3.8% above its channel at ff and -40 C before any extraction.
     - major
     - Both bands re-centred with an allowance of 5% of each tank's capacitance on every tank node in ``top/qvco.sp``, until the drawn core replaces it.
     - The ``band_margin_*`` rows of the ``qvco`` bench at every corner and both temperature ends, and later the drawn core's own row.
   * - 21
     - The loop bench kept bank 2 whenever the channel lay inside 0.3 to 1.5 V, so it locked at DAC code 196 at tt and 215 at ss, near the drift trigger, where the tuning slope sags.
     - major
     - The bench takes the bank that calibration keeps, with the integral within codes 64 to 191 and nearest mid-scale.
     - The ``loop`` bench prints the bank and the preset code at every corner.
   * - 22
     - The loop bench cost 37 to 41 CPU minutes a corner, which with the benches still to come would put the whole sign-off near 300 CPU minutes.
     - major
     - A settling hold of 128 cycles with the stricter verdict, a start that hands over from the last acquisition gear, tanks started running, and every bench printing its CPU minutes from ``getrusage``.
     - ``cpu_minutes`` of every bench, and the CI time recorded in the README.

Review of the drawn core
------------------------

The landing with the drawn QVCO core was reviewed by reading its netlists, benches, logs and failure notes, by short reruns of the I/Q deck and of the coils alone, and by a whole sign-off run on a clean clone. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Shorting the third winding (k2 = 0.673, Q 11) dropped the drain winding's Q from 9.4 to 4.0, so the 3.75 GHz band's tank kept about a third of its parallel resistance. At ss and 125 C the clock outputs of the 20 mismatch samples reached 0.137 to 0.517 V differential peak, and in one sample cml_div2 toggled every 1.6 to 2.7 ns instead of every 0.27 ns. The start-up row counted 0.1 V as started and the I/Q rows judged only ratios.
     - blocker
     - k2 of 0.46, which keeps the shorted drain winding's Q at 7.2, k3 of 0.45 and an open switched winding that resonates near 5 GHz with the switch, which together give the 1.2 band ratio, k1 of 0.9 for the gate drive, 270 and 180 head units a core in the two bands, and an iq_buf tail that tracks its load resistors (``doc/failures/qvco-high-band-tank.md``, ``doc/failures/iq_buf-tail-reference.md``). A loop gain of 2 with the tank's own loss across each tank is not reached at every corner and stays open.
     - The ``clock_swing`` row of the ``qvco`` bench at every corner and both temperature ends, the ``clock_swing_mismatch`` and ``divider_follows`` rows of the ``iq`` bench, and the ``qvco`` bench's start with the tank's own loss across each tank (``shunt_start_12g5`` and ``shunt_start_15g``, open as ``review_loop_gain_2``).
   * - 24
     - The model's forced bank step cost 14,072 ps and two cycle slips at ss and 173 ps at tt in the clean-clone CI of b4c7316, and 26,382 ps and four slips at ss and 9,447 ps and one slip at tt in that of 60d852e. The drift tracker added, at a trigger near one end of the DAC, the difference measured near the other side of the lock point, where the tuning slope differs by up to 40%; the model's bank law scaled the frequency instead of adding a fixed capacitance, and its varactors followed v_int at once.
     - blocker
     - Each step adds the difference measured on its own side of the kept code, lands in the first gear, and holds the bank output a logic cycle behind the DAC code to match the varactors' feed; the model's bank adds a fixed rise of 1/f^2 and its varactors see v_int through the fitted feed lags (``doc/failures/drift-step-difference.md``). The ramp's 10 ps is not reached and stays open.
     - ``drift_step_slips`` of the ``model`` bench at tt, ss and ff, for a step up and a step down, with each step's hit printed beside it (``forced_step_up_phase_hit_ps``, ``forced_step_down_phase_hit_ps``, open as ``review_drift_step_10ps``); the logic bench's forced steps with each corner's error of the difference in both directions and one a whole bank step off; the planted bug ``tests/faults/logic_drift_difference_swap.patch``.
   * - 25
     - The loop bench fitted each packet over four reference cycles, while the packet's tail decays by about 0.7 a cycle, so it read 75% of the kick (0.073 ps for the 0.1 ps setting, against 0.090 to 0.103 ps in the ``spur`` bench). With the whole packet the integral zero still sat less than a quarter of the DAC pole below it at tt (3.70 to 3.94).
     - major
     - The bench fits the whole packet: the shares of the first cycles, a tail that decays by a fitted ratio, summed to its end (``measure.kick_packet``). The tracking integral gain resets to 1 instead of 2 (``doc/failures/loop-kick-whole-packet.md``, ``doc/failures/tracking-gain-one.md``).
     - The unit test of ``kick_packet`` on a synthetic packet whose tail decays by 0.7, which must come back within 5%; ``kick_ps`` and ``pole_to_zero`` of the ``loop`` and ``model`` benches at tt, ss and ff.
   * - 26
     - The model parted from the settling run by 40% of the step at ff: that run ended its hold with a decision sum of -52 of 128 with no noise, started with the DAC held at its whole code for three logic cycles, which the product never does, and the bench handed the model neither the modulated mean of the DAC nor the whole packet. The feed resistors behind v_int explain at most 0.24 ps.
     - major
     - The settling run releases the logic's reset before the step, so that the modulator runs from the first clock; the bench measures the DAC's modulated mean at the preset code (``dac_mean.sp``) and the proportional path's rest level (``prop_rest.sp``), and hands the model the modulated mean, the start offset and the whole packet (``doc/failures/loop-model-agreement.md``).
     - ``model_agreement`` of the ``loop`` bench at tt, ss and ff; the logic bench's preset run with the modulator running, which checks that the DAC leaves the whole code within three cycles.
   * - 27
     - The settled verdict took the lock detector's 150 per 256 as 75 per 128, more than three times the noise spread, so a loop that still pumped its integral passed; the ten-cycle pair started while v_int still moved, and in one CI run the ff twin walked from 6 to 88 ps in 14 cycles while ``lock_count`` passed.
     - major
     - A settled decision sum within ±16 per 128 in the noiseless settling run; the lock detector's default limit set to 128 per 256, four times the largest rms sum of the model's noisy locked runs; the ten-cycle pair started with the v_int network running beside the DAC under the modulator; a pair counted only where its twin walks less than 1 ps a reference cycle (``doc/failures/loop-settled-verdict-walk.md``, ``doc/failures/loop-ten-cycle-twin-walk.md``).
     - The unit tests of the verdict, among them a loop that still pumps (sum -52 of 128), which must read as not settled; ``lock_sum_rms`` and ``lock_sum_peak`` of the ``model`` bench; the twin's walk printed by the ``loop`` bench at every corner.

Review of the re-balanced coils, the drift step and the loop figures
--------------------------------------------------------------------

Three faults of that review bear on lock from reset and the drift step. The rows below give what was built for them; the others (the twin's walk, the coils and the start margin, the oscillator's noise and the CPU bound) are answered elsewhere or stand open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - ``lock_time`` was judged with the oscillator at the corner's own channel, while a bank step is 40 to 57 MHz wide, so where the channel falls inside it differs from die to die and with the temperature at reset. The model's sweep of ±40 MHz locked in 24.8 to 27.2 µs at tt and ss with the oscillator 30 MHz low at 12.5 Gb/s; gear 1 always started from mid-scale, and the step calibration and the landing took 4.1 to 5.1 µs.
     - blocker
     - Gear 1 starts from the integral that the search's bracketing counts predict; when the first mean lies more than five eighths of a step from mid-scale the neighbour toward mid-scale becomes the home code, and the searched code's mean serves as that neighbour's measurement; lock from reset is judged over nine offsets across one bank step, both rates and three seeds (``doc/failures/pll_ctrl-lock-off-channel.md``, the time budget in ``doc/registers.md``). The aim of 15 µs is not reached.
     - ``lock_time_any_channel`` on ``model.lock_time_worst_us`` at tt, ss and ff (17.65, 18.47 and 17.51 µs in the clean-clone CI of 6234abc); the logic bench's locks from half a bank step below and above the channel at both rates.
   * - 29
     - The step up at ss missed the law by 11.2 codes, because the difference measured about the kept code was applied at the DAC's end, where the tuning slope differs by about 20%; even an exact difference lands in gear 1, whose limit cycle costs about 30 ps, and no status showed a step.
     - major
     - The stored differences are scaled to the slope at each trigger (half the straight-line trend of the two spans, each move limited to a quarter of its difference), divided out bit by bit with each stage registered, and STATUS[14] toggles at each drift step; the calibration stays at start-up, inside the worst lock time (``doc/failures/drift-step-trigger-slope.md``, ``doc/failures/pll_ctrl-trigger-scaling-timing.md``).
     - ``drift_step_slips`` of the ``model`` bench at tt, ss and ff with each step's hit printed (63 to 164 ps in the clean-clone CI of 6234abc; the ramp's 10 ps stays open as ``review_drift_step_10ps``); the ramps started from the sweep's lock furthest from mid-scale, with ``ramp_bank_steps`` printed; the logic bench's scaled step and its STATUS flag checks.
   * - 30
     - Open items and documents misstated the runs that they named: CPU figures from other runs, open items that had already left the list, and the QVCO's 18.1 mW credited to a bench that prints no power.
     - minor
     - The reasons in ``signoff/pending`` and the README's results now name the clean-clone CI that gave each figure. The ``qvco`` bench still prints no supply power, so ``qvco_power`` keeps its figure from an operating point outside CI and says so.
     - The README's results paragraph and ``signoff/pending`` at the clean-clone CI of 6234abc.
   * - 31
     - At 12.5 Gb/s the tracking integral follows at most 5.5 kHz/µs at GAIN 1, slower than the 3.125 GHz band drifts over the ramps at ff (6.7 kHz/µs).
     - major
     - That band tracks at twice the gain and one more kick unit.
     - ``ramp_*`` of the ``model`` bench, worst of both rates.
   * - 32
     - The model took the bypassed DAC as settled; its measured output lags, so gear 3 opened the filter up to 1.7 codes off and lock took 28 µs.
     - major
     - Gear 3 holds the bypass four cycles.
     - ``lock_time*`` of the ``model`` bench.
   * - 33
     - The 3.125 GHz band was read on an unsettled oscillator; settled, its bank step is 43 to 56 codes against CAL_LOW's 66, and lock at 12.5 Gb/s took 21.35 µs.
     - major
     - CAL_LOW resets to 50, and the home code moves beyond half a step.
     - ``lock_time_any_channel`` of the ``model`` bench.
