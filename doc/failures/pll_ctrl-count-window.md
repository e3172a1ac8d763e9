# pll_ctrl count windows one cycle long

The first closed-loop runs at 15 Gb/s kept bank 5, 72 MHz below the channel, although bank 4 lay 28 MHz below it. Every count read about two edges high (129 for an expected 127.0), so bank 4 looked fast and bank 5 looked close. The window ended on the edge after the timer reached its length, so a 64-cycle count spanned 65 cycles, and the 16-cycle alive and band counts spanned 17.

Fix: each window now ends on the edge at which the timer holds its length less one. The bench's two search-residual cases check that the kept code lies within half a bank step and one count of the channel.
