# Control registers

The control logic `pll_ctrl` holds a small register file on a port that is synchronous to clk_logic (78.125 MHz). A write takes effect on the rising edge of clk_logic at which `we` is high. `rdata` is registered, so it shows the register that `addr` selected at the previous rising edge. Unused addresses read 0.

## Register map

| address | name | bits | field | reset | access |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | enable | 1 | read/write |
| | | 1 | rate (0 = 12.5 Gb/s, divide by 20; 1 = 15 Gb/s, divide by 24) | 0 | read/write |
| | | 2 | auto-relock (no effect yet) | 1 | read/write |
| | | 3 | manual mode (band and bank from OVR) | 0 | read/write |
| 0x1 | GAIN | 11:0 | tracking integral gain, in 2^-14 DAC LSB per decision | 2 | read/write |
| | | 13:12 | kick select | 1 | read/write |
| | | 14 | DAC filter bypass | 0 | read/write |
| 0x2 | LOCK | 7:0 | lock window sum limit (not used yet) | 16 | read/write |
| | | 15:8 | equal-decision run limit in units of 4 decisions (not used yet) | 128 | read/write |
| 0x3 | OVR | 0 | manual band | 0 | read/write |
| | | 3:1 | manual bank | 4 | read/write |
| | | 15 | load strobe: writing 1 loads the accumulator from OVR_INT_HI and OVR_INT_LO | 0 | write, reads 0 |
| 0x4 | OVR_INT_HI | 7:0 | integral preset, integer part | 128 | read/write |
| 0x5 | OVR_INT_LO | 13:0 | integral preset, fraction in units of 2^-14 | 0 | read/write |
| 0x8 | STATUS | 0 | lock (held at 0) | 0 | read only |
| | | 1 | lol (held at 0) | 0 | read only |
| | | 2 | cal_fail (held at 0) | 0 | read only |
| | | 3 | range: integer code outside 16 to 239 | 0 | read only |
| | | 4 | band | 0 | read only |
| | | 7:5 | bank | 4 | read only |
| | | 9:8 | sequencer state (0 idle, 1 tracking) | 1 | read only |
| 0x9 | DAC | 15:0 | accumulator bits 21:6 (integer code in 15:8) | 0x8000 | read only |
| 0xA | STEP | 15:0 | recorded bank-step differences (reads 0 until the tracker lands) | 0 | read only |

The integral preset 128.5 is written as OVR_INT_HI = 0x0080 and OVR_INT_LO = 0x2000.

## Operation

After reset the loop is enabled at 12.5 Gb/s. The accumulator starts at 128.0 and integrates from the first clk_logic edge after the reset synchroniser releases, which is two edges after `rst_n` rises. `rst_n` asserts asynchronously.

Each rising edge in the tracking state adds the gain for every decision of `dec_pair` that is 0 and subtracts it for every decision that is 1, because a 1 means the divided oscillator leads and the frequency must fall. The accumulator holds 8 integer and 14 fractional bits and saturates at 0 and at 255 + 16383/16384. The reset gain of 2 moves the frequency by about 135 Hz per decision at 1.1 MHz per DAC LSB.

A first-order error-feedback modulator adds the 14 fractional bits to its held error on each edge and sends the integer part to `dac[7:0]`, saturated at 255. A preset of 128.5 with balanced decisions gives 128 and 129 on alternate cycles, and 100.25 gives 100, 100, 100, 101.

A CTRL write that changes enable or rate restarts the sequence. The accumulator is reloaded from the preset, the modulator error is cleared, and the sequencer enters tracking (enable 1) or idle (enable 0). A CTRL write that keeps enable and rate changes only the other fields, so you can toggle manual mode without disturbing the loop. To restart at the same rate, write enable 0 and then enable 1.

In manual mode `band` and `bank` follow OVR on every edge. In automatic mode this version has no band search yet, so each restart sets `band` to the rate and `bank` to 4. `mode` is CTRL.rate, and `kick` and `dac_bypass` come straight from GAIN. `lock`, `lol` and `cal_fail` are held at 0, and `fb` is not used yet.

## Co-simulation wrapper

`pll_ctrl_cosim` wraps `pll_ctrl` for the ngspice `d_cosim` model with one input vector and one output vector. d_cosim lists the most significant bit first. The Icarus shim of ngspice carries at most 32 bits per port, so `rdata` leaves the wrapper one byte at a time, chosen by `read_high`.

| d_cosim input | in_vec bit | signal |
|---|---|---|
| 0 | 26 | clk_logic |
| 1 | 25 | rst_n |
| 2, 3 | 24, 23 | dec_pair[1], dec_pair[0] |
| 4 | 22 | fb |
| 5 | 21 | we |
| 6 | 20 | read_high |
| 7 to 10 | 19:16 | addr[3:0] |
| 11 to 26 | 15:0 | wdata[15:0] |

| d_cosim output | out_vec bit | signal |
|---|---|---|
| 0 | 26 | band |
| 1 to 3 | 25:23 | bank[2:0] |
| 4 | 22 | mode |
| 5 to 12 | 21:14 | dac[7:0] |
| 13 | 13 | dac_bypass |
| 14, 15 | 12:11 | kick[1:0] |
| 16 | 10 | lock |
| 17 | 9 | lol |
| 18 | 8 | cal_fail |
| 19 to 26 | 7:0 | rdata[15:8] when read_high is 1, else rdata[7:0] |

## Writing registers from a bench

A bench plays the register bus from a `d_source` vector file that its deck names (`benches/cosim_dev.vec` for the link bench). Each line holds a time in seconds and 22 states, in the order `we`, `read_high`, `addr[3:0]`, `wdata[15:0]`, most significant bit first. Lines that begin with `*` are comments. Change the bus on the falling edge of clk_logic and hold `we` for exactly one rising edge. In the link bench the falling edges fall at 8.5 ns + k × 12.8 ns.

The loop bench writes its own file of this kind with `host_rows` in `qpll/logic.py`, which adds `rst_n` as the first column because that bench drives reset from the same source.
