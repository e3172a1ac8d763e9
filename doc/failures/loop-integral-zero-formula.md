# Integral zero printed with an extra factor

The loop bench printed the integral zero as the frequency step a decision over the oscillator frequency, times the reference frequency, over the kick, which carries one factor of the reference frequency too many: at tt it printed a zero of 18 THz and a pole-to-zero ratio of 0. The zero is where the integral's phase slope after n decisions (n times the step over the oscillator frequency) meets the kick's (kick times the reference frequency), at the step over the kick times the oscillator frequency. `integral_zero` in `benches/loop.py` now computes that, and a test checks it against the nominal loop (165 Hz a decision against 0.1 ps gives 0.07 MHz).
