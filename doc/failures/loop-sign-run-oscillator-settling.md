# Ten-cycle sign run confounded by the oscillator's start

The ten-cycle run first judged the sign of the correction against the straight-line trend of four open-loop cycles. At tt every decision was 0 (fb behind the lock point) and v_prop rose 5.5 mV above vmid as it should, yet the phase moved 10.5 ps further from lock in 15 cycles and the bench read the correction as the wrong sign. At ff the phase moved 19.6 ps the same way. The oscillator was still settling from its start in those cycles: its coupled varactor groups recharge through their bias resistors with a time constant of some tens of nanoseconds, and the tanks' common mode couples through them onto v_int, a node behind 0.47 Mohm (v_int fell 3.6 mV at tt and rose 9.5 mV at ff). That drift is curved and several times the kick, so a few cycles of trend do not hold it.

Fix: the run now has a twin. Both decks are the same netlist, preset, reference placement and time step, and differ only in the register write that turns the kick on after the second measured reference edge; in the twin the kick stays off. The oscillator's own settling is then the same in both, and the difference between the two at the last cycle is the correction alone (`qpll/measure.py`, `correction`, with tests of a curved drift, both signs, a kick of known size and runs that part too early). The two runs also check each other: they must agree within 0.5 ps up to the closing edge, or the bench fails.

The first version of the twin run wrote the kick one logic cycle earlier than meant (the register takes effect at the next logic clock edge after the write, so a write placed T_LOGIC before the closing edge closed the loop two reference cycles early). The write now comes just after the closing edge.
