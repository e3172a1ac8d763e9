# Ten-cycle run placed one oscillator cycle off at ss

At ss the ten-cycle run closed its loop 304 ps from the lock point, though the reference was placed to put fb 40 ps behind it. The placement took the first fb edge after start-up in the open-loop run and moved it by the frequency change of the refined preset. But where fb falls after the oscillator's start is not a smooth function of the preset: at ss the open-loop deck and the deck at the refined preset (v_int 30 mV lower) put fb 307 ps apart at 19 ns, one oscillator cycle (267 ps) more than the frequency change explains. Starting the tank at a larger amplitude did not change that. Moving only the reference source by 2 ns moved fb by 7.6 ps and by 2.5 ns not at all.

Fix: after the open-loop run, a probe runs the deck at the refined preset up to its first fb edge after start-up (about 27 ns), and the reference is placed from that edge. The ten-cycle run and its twin also now count for the rows only if the loop closes within 80 ps of the lock point (twice the 40 ps that the placement aims at); otherwise `count_right` and `sign_right` print 0 with the reason.
