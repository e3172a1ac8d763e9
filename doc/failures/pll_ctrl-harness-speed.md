# pll_ctrl harness too slow through cocotb

The model runs two 20 ms temperature ramps, about 3.1 million logic cycles, with `pll_ctrl` in the loop. With cocotb 2.1 on Verilator 5.046, one logic cycle (the plant stepped in Python, fb toggled two or three times with a Timer each, one clk_logic edge) ran at 3,300 logic cycles a CPU second, so the ramps alone would take about 16 CPU minutes against a model budget of 8 for the whole bench. Each Timer and each handle access goes through the simulator interface.

Fix: `model/rtl.py` compiles `pll_ctrl` with Verilator into a shared library together with a small C++ shim (`model/pll_shim.cpp`) and calls it through ctypes, one call a logic cycle. The same closed loop runs at 52,000 logic cycles a CPU second, with the plant in Python taking about half of that time. The library is built under `build/rtl/`, in a folder named by a hash of the sources, for the generic processor of the compiler (no host-specific target flags).
