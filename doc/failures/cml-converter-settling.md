# div2 edges drifted after start-up

The CML-to-CMOS converter in cml_div2 biases each inverter through a feedback resistor. With 260 kohm the coupling nodes moved from 0.88 V to 0.72 V over about 10 ns after the divider started, so div2 periods timed from 6 ns read 0.5% short at tt and 0.9% long at ss with high resistor and capacitor values, both at 4.1 GHz. At 4.35 GHz the error passed the 2% limit of the division check at that corner, although the latches were still dividing at 5 GHz. The resistor is now 88 kohm. The coupling nodes then settle within the first div2 cycle, and the measured ratio reads 2.000 at every corner.
