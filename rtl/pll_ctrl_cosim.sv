// PLL control co-simulation wrapper

`timescale 1ps / 1ps

module pll_ctrl_cosim (
    input  logic [26:0] in_vec,
    output logic [26:0] out_vec
);

    logic [15:0] rdata;
    logic        band;
    logic [2:0]  bank;
    logic        mode;
    logic [7:0]  dac;
    logic        dac_bypass;
    logic [1:0]  kick;
    logic        lock;
    logic        lol;
    logic        cal_fail;
    logic        read_high;

    assign read_high = in_vec[20];

    pll_ctrl logic_core (
        .clk_logic  (in_vec[26]),
        .rst_n      (in_vec[25]),
        .dec_pair   (in_vec[24:23]),
        .fb         (in_vec[22]),
        .we         (in_vec[21]),
        .addr       (in_vec[19:16]),
        .wdata      (in_vec[15:0]),
        .rdata      (rdata),
        .band       (band),
        .bank       (bank),
        .mode       (mode),
        .dac        (dac),
        .dac_bypass (dac_bypass),
        .kick       (kick),
        .lock       (lock),
        .lol        (lol),
        .cal_fail   (cal_fail)
    );

    // The ngspice Icarus shim carries at most 32 bits a port, so rdata
    // leaves one byte at a time, chosen by read_high.
    assign out_vec = {band, bank, mode, dac, dac_bypass, kick, lock, lol, cal_fail,
                      read_high ? rdata[15:8] : rdata[7:0]};

endmodule
