# Ten-cycle sign run confounded by the oscillator's start

The ten-cycle run judges the sign of the correction against the straight-line trend of four open-loop cycles. At tt every decision was 0 (fb behind the lock point) and v_prop rose 5.5 mV above vmid as it should, yet the phase moved 10.5 ps further from lock in 15 cycles and the bench read the correction as the wrong sign. At ff the phase moved 19.6 ps the same way. The oscillator was still settling from its start in those cycles: its coupled varactor groups recharge through their bias resistors with a time constant of some tens of nanoseconds, and the tanks' common mode couples through them onto v_int, a node behind 0.47 Mohm (v_int fell 3.6 mV at tt and rose 9.5 mV at ff). That drift is curved and several times the kick, so four cycles of trend do not hold it.

Not fixed yet. The run must either start the oscillator, its varactor groups and v_int from the open-loop run's final state, or open later, once the oscillator has settled, and judge the sign against an open-loop twin.
