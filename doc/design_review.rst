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
     - 8-bit two-level string DAC (about 1 MHz a code), 14 fractional bits, integral gain at reset of 2 units of 2^-14 code a decision (about 135 Hz at 1.1 MHz a code) for a zero near 0.07 MHz. No tracking gain may put the zero above a quarter of the pole, and there is no gain boost in tracking. The first reset value of 3 put the zero at 0.10 to 0.12 MHz with the kick measured at tt, above a quarter of the 0.36 MHz pole, so it became 2.
     - The ``loop`` bench prints the DAC LSB, the measured RC pole, the zero and their ratio (``pole_to_zero``) at each corner. The model's critical phase amplitude is still to come.
   * - 2
     - The delta-sigma phase error was understated about 900 times. One 2.64 MHz code held for a 12.8 ns logic period is 9 ps, and after a 1 MHz pole it leaves 0.22 ps rms.
     - major
     - The 1 MHz code and a 0.3 MHz pole leave about 3 ps before the RC and below 0.05 ps rms after it.
     - The modulator's line in the model's jitter table, still to come. The settling run simulates the modulator on transistors.
   * - 3
     - A 4-trial search ends up to one bank step low and one count in 128 adds 0.78%. At 15 Gb/s the integral then sits at code 7 of 63, the step calibration rails the DAC, and with one more count no code locks.
     - blocker
     - An integral range of at least 4.5 bank steps, the band decided by its own short count, a fourth count that keeps the nearer bracketing code, the final code chosen among b-1, b and b+1 by the integral nearest mid-scale, and ``cal_fail`` only beyond half the largest step plus two counts.
     - Still to come: the range in bank steps from the ``qvco`` bench, logic bench cases at the worst residual on both sides, and the ``lock_time`` row.
   * - 4
     - A drift step of the bank during tracking moves the frequency by 67.5 MHz at once while its compensation reaches the varactor through the RC, so nanoseconds of phase pile up against a 10 ps limit. A difference measured at another code and temperature is off by several codes.
     - blocker
     - A range that meets 0.375 R >= D + 0.5 s at every corner, so that no lock point reaches a trigger during the ramps. The tracker stays as the fallback: one step on one edge with the RC bypassed, then the last acquisition gears.
     - Still to come: bank steps counted in each model ramp (must be zero), the ``ramp_*`` rows, a forced step in the model and in the logic bench.
   * - 5
     - A digital proportional term of 4 codes moves the phase 18 to 36 ps a cycle, so acquisition ends in a limit cycle of up to 110 ps, and the 0.1 ps kick then needs up to 1,100 decisions. Reset to lock reaches 23.5 us.
     - major
     - Three acquisition gears handed over on a change of decision, RC and kick switched in before the last gear, a 0.2 ps kick for the first microsecond of tracking.
     - Still to come: the ``lock_time`` row at every corner.
   * - 6
     - A transistor settling run of a 10 ps step plus the 256-decision lock window is 2.3 us with 550 to 650 devices, over 60 CPU minutes a corner. A preset code is off by up to half a code and trap at 50 steps a cycle runs the tank 0.13% slow.
     - blocker
     - Two runs. The settling run has a behavioural oscillator and dividers fitted at the same corner, every other block as transistors and the logic through d_cosim. The ten-cycle run has every block as transistors and starts in lock, with its integral preset from an open-loop run of the same netlist at the same time step. It judges the sign of the correction against a twin run of the same deck with the kick left off, so that the oscillator's own settling after its start does not count as correction.
     - The ``loop`` bench (``lock_typical_settling``, ``lock_typical_count``, ``lock_typical_sign``). The comparison with the model (``model_agreement``) is still to come.
   * - 7
     - If the oscillator never starts, a counter in the fb domain never closes its window and the sequencer waits forever. A late start at slow and cold flips the band decision.
     - major
     - An oscillator-alive check with a 4 us time-out to ``cal_fail``, and a free-running Gray counter in the fb domain sampled by ``clk_logic`` at each window edge.
     - Still to come: logic bench cases with a late start and with no fb.
   * - 8
     - Loss of lock on 64 equal decisions fires during the 100-decision correction of a 10 ps step and after every gear change.
     - major
     - Loss of lock from the window count, and from a run of equal decisions longer than a register (default 512).
     - Still to come: a logic bench case with a 10 ps step in tracking, and the model's lock-time run.
   * - 9
     - Trap at 50 steps a cycle reads the tank 0.13% low, a tenth of the 1.5% margin.
     - minor
     - Band edges at 200 steps a cycle (0.008%), and presets from runs of the same netlist at the same step.
     - The ``loop`` bench takes its preset from an open-loop run at the step of the ten-cycle run. The band edges of the ``qvco`` bench are still to come.
   * - 10
     - The MIM capacitance moves -13.5% and +14.7% between its corners once the edge term is counted, not +-11.5%.
     - minor
     - Each band spans its channel +-8.7% at typical, with the bank LSB near 1.5%.
     - Still to come: the ``band_margin_*`` rows at every corner and both temperatures.
   * - 11
     - A dummy divider without its tail current does not load the Q tank like the divider loads the I tank over the cycle.
     - minor
     - ``div_dummy`` copies the clock pairs of ``cml_div2`` with their tail current, and the power table carries it (35.2 mW of 40).
     - The ``power`` row of the ``loop`` bench. The ``iq`` rows, which fail when the loads differ, are still to come.
   * - 12
     - CI came to 35 minutes before the loop run grew, and cocotb on Icarus steps a 40 ms ramp too slowly.
     - minor
     - The two-run loop bench, and the model's ramps stepped once a logic cycle.
     - CI time is printed at the end of ``.ci/run``. The model is still to come.

Second review
-------------

A second reading of the plan and the specification, with no simulation, gave three more cases. The parts that they concern are not built yet, so each rule below goes into that part's description and the case stands in ``signoff/pending`` until its test exists.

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
     - Not built yet: the lock detector, and a 10 MHz step case in the logic bench.
   * - 14
     - The budgeted 0.6 ps rms of oscillator jitter is a random walk of about 0.33 ps a reference cycle. The kicks cancel most of it, but the sum of 256 decisions then has a standard deviation near 45, so only about 28% of windows fall within +-16 and about a third of starts miss 20 us. The noiseless transistor run and a noiseless model both pass.
     - major
     - The sum limit is set from the estimated noise (about +-150 for a 256-decision window), and the model's lock-time run injects oscillator noise over several fixed seeds and reports the worst.
     - Not built yet: the lock detector and the model's lock-time run.
   * - 15
     - The search ends at bank 3 with the integral 0.6 step from mid-scale. Calibration measures 3 to 4 and 3 to 2 and keeps 4. Later drift calls for 5, a step that was never measured, so the tracker would apply a difference from another step.
     - major
     - When calibration keeps b-1 or b+1, it also measures that code's other neighbour before tracking, and stores both differences relative to the kept code. The logic bench forces steps in both directions.
     - Not built yet: step calibration, drift tracking and their logic bench cases.
