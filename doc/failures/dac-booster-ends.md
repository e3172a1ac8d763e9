# DAC bypass values offset by the booster end switches

In the first booster ladder the end switches were 40 um PMOS and 20 um NMOS with uncorrected end resistors. With bypass asserted, code 255 settled 2.9 LSB below its table value and code 0 settled 0.9 LSB above it, because the 0.24 mA booster current dropped about 13 mV across the top switch. The end switches were widened and each end resistor was shortened by its switch resistance. The bypass values now sit within 0.6 LSB of the table at tt.
