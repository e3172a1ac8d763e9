# bbpd decisions at slow and cold

At the slow and cold crossing (ss, 1.71 V, -40 °C, high R and C) the `bbpd_dev` deck reports two failures. The balance search still converges, with the comparator outputs splitting 340 to 360 ps after the reference edge near the balance point (about 230 ps at tt). In the two runs that place fb 1 ps either side of that point after a cycle 5 ps on the other side, dec does not cross dec_b at all in the decision cycle, so the detector keeps the previous decision where it must change it. The retime flop's regeneration measure fails in the same run, because the master outputs had not grown between its two sample times (the log of their ratio is undefined), so the flop's time constant and its 2 ns resolution figure are missing at this crossing.

In the same runs the deck passes at the other three crossings. A reduced copy of the deck's decision runs, with fb placed 1, 3 and 6 ps from the 44.4 ps balance point after a cycle 5 ps on the other side, shows that the comparator keeps the decision of its previous cycle when that decision was 1. outn falls in every case and outp stays above 1.32 V, so dec stays high even with fb 6 ps late, while after a decision of 0 the detector returns to 1 as it should. The detector therefore carries a memory of its last decision worth more than 6 ps of fb timing at this crossing. The cause has not been found yet. The kickback onto fb, which depends on dec already at tt (39 mV with dec low, 245 mV with dec high), is the first suspect. No change has been made to bbpd or retime, and the case is listed in `doc/crossings.md`.
