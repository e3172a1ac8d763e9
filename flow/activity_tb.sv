// Switching activity of pll_ctrl in tracking

`timescale 1ns / 1ps

module activity_tb;

    localparam real LOGIC_PERIOD = 12.8;
    localparam real FB_PERIOD = 6.4;
    localparam integer SETTLE_CYCLES = 100;
    localparam integer DUMP_CYCLES = 400;

    localparam logic [3:0] ADDR_CTRL       = 4'h0;
    localparam logic [3:0] ADDR_OVR        = 4'h3;
    localparam logic [3:0] ADDR_OVR_INT_HI = 4'h4;

    logic        clk_logic = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  dec_pair = 2'b01;
    logic [3:0]  addr = ADDR_CTRL;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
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

    pll_ctrl dut (.*);

    // reference-rate clocks, fb in lock
    always #(LOGIC_PERIOD / 2) clk_logic = ~clk_logic;
    always #(FB_PERIOD / 2) fb = ~fb;

    // Decisions of a locked bang-bang loop: each one independent and equally
    // likely, changing halfway between clk_logic edges as the retimer does.
    integer seed = 7;

    always @(posedge clk_logic) begin
        #(LOGIC_PERIOD / 2);
        dec_pair = {$urandom(seed) % 2 == 1, $urandom(seed) % 2 == 1};
    end

    task automatic write_reg(input logic [3:0] where, input logic [15:0] value);
        @(negedge clk_logic);
        we    = 1'b1;
        addr  = where;
        wdata = value;
        @(negedge clk_logic);
        we = 1'b0;
    endtask

    // enter tracking in manual mode at bank 3 and mid-scale, as after calibration
    initial begin
        repeat (3) @(negedge clk_logic);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_logic);
        write_reg(ADDR_OVR, {12'd0, 3'd3, 1'b1});
        write_reg(ADDR_OVR_INT_HI, 16'd128);
        write_reg(ADDR_CTRL, 16'b0_1111);
        addr = 4'h8;
        repeat (SETTLE_CYCLES) @(negedge clk_logic);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        repeat (DUMP_CYCLES) @(negedge clk_logic);
        $display("activity: state %0d, bank %0d, dac %0d over %0d cycles", rdata[11:8], bank, dac, DUMP_CYCLES);
        $finish;
    end

endmodule
