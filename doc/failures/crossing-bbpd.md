# bbpd decisions at slow and cold

At the slow and cold crossing (ss, 1.71 V, -40 °C, high R and C) the `bbpd_dev` deck reports two failures. The balance search still converges, with the comparator outputs splitting 340 to 360 ps after the reference edge near the balance point (about 230 ps at tt). In the two runs that place fb 1 ps either side of that point after a cycle 5 ps on the other side, dec stays high through both cycles and never crosses dec_b in the decision cycle, so each run holds one wrong decision (the second cycle with fb late, or the first cycle with fb 5 ps late). The retime flop's regeneration measure fails in the same run, because the master outputs had not grown between its two sample times (the log of their ratio is undefined), so the flop's time constant and its 2 ns resolution figure are missing at this crossing.

In the same runs the deck passes at the other three crossings. A reduced copy of the deck, with the same netlist and only the decision runs (fb 1, 3 and 6 ps either side of a 44.4 ps balance point, after a cycle 5 ps on the other side), decided correctly in all six cases at this crossing, with dec changing in the decision cycle. The failure therefore depends on something in the deck's own sequence that the reduced copy leaves out, for example the balance point carried over from the search, which is taken at the first reference edge while the decisions are judged at the second. The cause has not been found yet. No change has been made to bbpd or retime, and the case is listed in `doc/crossings.md`.
