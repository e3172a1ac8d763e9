# prop_inj share switch leaves charge on v_prop

With the switched leak the first version held v_prop on about 80 fF and shared it through an lvt NMOS and a standard PMOS of equal width. At mid-rail the NMOS channel holds several times the charge of the PMOS, so each opening of the share switch left about 0.2 fC on v_prop. The even part of v_prop (the mean of both decisions) then stepped by 2.35 mV between ph1 and ph2, and its peak from the mean was 2.95 mV at tt (spur bench, held decisions).

First fix: half-size dummy transistors with drain and source on v_prop, driven by the opposite phases, take the charge back. The step between the phases fell to 0.3 mV, but a spike of about 100 ps remained at each rising edge of ref, 5.5 mV on v_prop and 2.6 mV at the varactor feed at ss. The NMOS dummy ran on ph2_b, which leads ph2 by an inverter, so it turned on before the main NMOS turned off and both moved v_prop the same way.

Second fix: the NMOS dummy runs on its own inverter of ph2, so it turns on just after the main NMOS turns off. The peak at the varactor feed fell to 0.69 mV at tt, 1.16 mV at ss and 0.61 mV at ff (`spur` bench, schematic, with the final leak of 18 units). A spike of 2.4 to 2.8 mV remains on v_prop itself for under 100 ps. The 11 kohm feed of the varactors filters it, so the spur bench reports the ripple at the varactor feed beside the one at v_prop.
