# bbpd decisions at slow and cold

At the slow and cold crossing (ss, 1.71 V, -40 °C, high R and C) the `bbpd_dev` deck reports two failures. The balance search still converges, with the comparator outputs splitting 340 to 360 ps after the reference edge near the balance point (about 230 ps at tt). In the two runs that place fb 1 ps either side of that point after a cycle 5 ps on the other side, dec does not cross dec_b at all in the decision cycle, so the detector keeps the previous decision where it must change it. The retime flop's regeneration measure fails in the same run, because the master outputs had not grown between its two sample times (the log of their ratio is undefined), so the flop's time constant and its 2 ns resolution figure are missing at this crossing.

In the same runs the deck passes at the other three crossings. The cause has not been found yet. The SR latch and the path from the comparator outputs to dec are the first places to look, since the comparator itself still resolves. No change has been made to bbpd or retime, and the case is listed in `doc/crossings.md`.
