# prop_inj top plate settled in about 1 ns

The first prop_inj used minimum regular-threshold transmission gates (0.42 um) to connect the top plate to vmid and to v_prop. At mid-rail the NMOS had about 0.2 V of overdrive once its body effect was counted, and the held-decision run at tt showed the top node settling with a time constant near 1 ns, so the packet depended on how long ph2 lasted. The gates are now a 1.5 um low-threshold NMOS beside a 1.5 um PMOS, and the top node settles in under 0.2 ns at tt and about 0.5 ns at ss.
