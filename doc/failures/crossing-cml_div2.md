# cml_div2 converter at slow and cold

At the slow and cold crossing (ss, 1.71 V, -40 °C, high R and C) the `cml_dev` deck found the latches of cml_div2 still dividing with 0.46 V of differential swing, but div2 stayed between 0.63 V and 1.77 V at 3.75 GHz with 0.3 V on the tank, so the division check failed at 3.75 and 4.1 GHz. The first inverters of the CML-to-CMOS converter are self-biased at their threshold, and with slow transistors at -40 °C and 1.71 V their threshold voltages leave almost no overdrive, so the stage gave only 0.65 V of swing from the 0.5 V on its coupling node.

These four devices (XM15 to XM18) are now lvt, the PMOS at the kit's 0.35 µm minimum length for lvt and 1.5 µm wide to keep the threshold near mid-supply. The latches, the clock pairs that load the tank and the later inverters are unchanged. At slow and cold div2 now swings rail to rail and divides from 0.27 to 5.66 GHz at 0.3 V on the tank. At tt the divider draws 1.60 mW in place of 1.54 mW, and its lowest working input moves from 0.40 to 0.56 GHz, far below the 2.85 GHz end of the range.
