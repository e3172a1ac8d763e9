# Settling run driven off lock by the v_prop rest voltage at ss and ff

At ss and ff the settling run moved steadily away from lock with every decision the same (at ff fb ended 323 ps ahead, at ss 315 ps behind), and the ten-cycle run at ss started 300 ps from the lock point. The behavioural oscillator took its proportional term as K_prop (v_prop - 0.9 V), and the oscillator copies were measured with v_prop at 0.9 V. But the injector's leak ties v_prop to vmid, which the bias sets at half the supply with two equal resistors: 0.855 V at ss (1.71 V) and 0.945 V at ff (1.89 V). The settling run's v_prop sat 39 mV low at ss and 43 mV high at ff, a frequency error of about 0.75 MHz that the kick and the integral path do not pull in within 380 cycles. The transistor runs started v_prop at 0.9 V too, so the open-loop run measured the frequency while v_prop was still relaxing.

Fix: the bench takes the rest voltage of v_prop as half the corner's supply. The oscillator copies run there (and 0.2 V above it for K_prop), the tuning fit, the preset, the behavioural proportional term and the `.ic` of every loop deck use it.
