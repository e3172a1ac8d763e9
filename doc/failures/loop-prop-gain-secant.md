# Proportional gain fitted away from the lock point

The settling run took K_prop from a 0.2 V secant on v_prop at v_int = 0.9 V, while the loop locked near 1.22 V. The varactor's tanh-shaped C(V) makes the gain depend on both voltages, and the ten-cycle transistor run then corrected 1.09 to 1.55 times more phase per packet than the settling run's kick.

Fix: two copies of the oscillator run at the preset's v_int with v_prop 25 mV either side of its rest (half the supply), both started from the same running state, and K_prop is their frequency difference over 50 mV. The bench also compares the ten-cycle run's correction per packet with the kick that the settling run measured at the same setting, and prints `sign_right = 0` with the ratio when it lies outside 0.8 to 1.25.
