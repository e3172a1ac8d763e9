// PLL control reset and datapath testbench

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD = 12.8;

    localparam logic [3:0] ADDR_CTRL       = 4'h0;
    localparam logic [3:0] ADDR_GAIN       = 4'h1;
    localparam logic [3:0] ADDR_LOCK       = 4'h2;
    localparam logic [3:0] ADDR_OVR        = 4'h3;
    localparam logic [3:0] ADDR_OVR_INT_HI = 4'h4;
    localparam logic [3:0] ADDR_OVR_INT_LO = 4'h5;
    localparam logic [3:0] ADDR_STATUS     = 4'h8;
    localparam logic [3:0] ADDR_DAC        = 4'h9;

    logic        clk_logic;
    logic        rst_n;
    logic [1:0]  dec_pair;
    logic        fb;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;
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

    integer seed = 20;
    integer failures = 0;
    integer checks = 0;
    integer unknown_after_reset = 0;

    integer      codes[0:31];
    logic [34:0] outputs;
    assign outputs = {rdata, band, bank, mode, dac, dac_bypass, kick, lock, lol, cal_fail};

    // run the clock once it leaves X
    logic clock_running = 1'b0;

    always begin
        #(PERIOD / 2);
        if (clock_running) clk_logic = ~clk_logic;
    end

    function automatic integer count_unknown(input logic [34:0] value);
        integer n = 0;
        for (integer i = 0; i < 35; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic check(input string name, input logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("  FAIL %s", name);
        end
    endtask

    task automatic write_reg(input logic [3:0] where, input logic [15:0] value);
        @(negedge clk_logic);
        we    = 1'b1;
        addr  = where;
        wdata = value;
        @(negedge clk_logic);
        we = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] where, output logic [15:0] value);
        @(negedge clk_logic);
        addr = where;
        @(posedge clk_logic);
        #1 value = rdata;
    endtask

    task automatic randomise_inputs();
        dec_pair = $random(seed);
        fb       = $random(seed);
        addr     = $random(seed);
        wdata    = $random(seed);
    endtask

    // Load the integral preset (integer, 14-bit fraction) in manual mode.
    task automatic preset(input logic [7:0] whole, input logic [13:0] fraction,
                          input logic band_code, input logic [2:0] bank_code);
        write_reg(ADDR_OVR_INT_HI, {8'd0, whole});
        write_reg(ADDR_OVR_INT_LO, {2'd0, fraction});
        write_reg(ADDR_OVR, {1'b1, 11'd0, bank_code, band_code});
    endtask

    // Collect the DAC codes of the next n clock edges.
    task automatic collect(input integer n);
        for (integer i = 0; i < n; i++) begin
            @(posedge clk_logic);
            #1 codes[i] = dac;
        end
    endtask

    // Hold decisions for exactly n clock edges, then balance them.
    task automatic hold_decisions(input logic [1:0] value, input integer n);
        @(negedge clk_logic);
        dec_pair = value;
        repeat (n) @(posedge clk_logic);
        @(negedge clk_logic);
        dec_pair = 2'b01;
    endtask

    integer      total;
    integer      toggles;
    integer      highs;
    logic [15:0] first_read;
    logic [15:0] last_read;
    logic [15:0] status;
    logic        reset_ok;

    initial begin
        // start with every input unknown
        clk_logic = 1'bx;
        rst_n     = 1'bx;
        dec_pair  = 2'bxx;
        fb        = 1'bx;
        addr      = 4'bxxxx;
        wdata     = 16'hxxxx;
        we        = 1'bx;
        #30;

        $display("[logic_reset_tb] reset with unknown inputs");
        clk_logic     = 1'b0;
        clock_running = 1'b1;
        repeat (3) @(posedge clk_logic);
        #3 rst_n = 1'b0;
        repeat (4) @(posedge clk_logic);
        #1;
        unknown_after_reset += count_unknown(outputs);
        $display("  unknown output bits while reset is asserted: %0d", count_unknown(outputs));
        reset_ok = (dac == 8'd128) && (band == 1'b0) && (bank == 3'd4) && (mode == 1'b0)
                   && (kick == 2'd0) && (dac_bypass == 1'b1) && (rdata == 16'd0);
        check("reset values", reset_ok);

        $display("[logic_reset_tb] release with random inputs, no writes");
        @(negedge clk_logic);
        we = 1'b0;
        randomise_inputs();
        rst_n = 1'b1;
        for (integer i = 0; i < 24; i++) begin
            @(posedge clk_logic);
            #1 unknown_after_reset += count_unknown(outputs);
            @(negedge clk_logic);
            randomise_inputs();
        end

        $display("[logic_reset_tb] random writes, then reset asserted mid-cycle");
        for (integer round = 0; round < 4; round++) begin
            for (integer i = 0; i < 40; i++) begin
                @(negedge clk_logic);
                randomise_inputs();
                we = $random(seed);
            end
            #($unsigned($random(seed)) % 5 + 1) rst_n = 1'b0;
            #1 unknown_after_reset += count_unknown(outputs);
            reset_ok = (dac == 8'd128) && (band == 1'b0) && (bank == 3'd4) && (mode == 1'b0)
                       && (kick == 2'd0) && (dac_bypass == 1'b1);
            check($sformatf("asynchronous reset, round %0d", round), reset_ok);
            @(negedge clk_logic);
            we = 1'b0;
            rst_n = 1'b1;
            repeat (3) @(posedge clk_logic);
            #1 unknown_after_reset += count_unknown(outputs);
        end

        $display("unknown_outputs_after_reset = %0d", unknown_after_reset);
        if (unknown_after_reset != 0) $fatal(1, "outputs unknown after reset");

        $display("[logic_reset_tb] register reset values");
        read_reg(ADDR_GAIN, first_read);
        read_reg(ADDR_LOCK, last_read);
        $display("  GAIN 0x%04h, LOCK 0x%04h", first_read, last_read);
        check("GAIN resets to gain 1 at kick setting 1", first_read == 16'h1001);
        check("LOCK resets to a sum limit of 128 and a run limit of 255", last_read == 16'hff80);

        $display("[logic_reset_tb] preset 128.5 with balanced decisions");
        we = 1'b0;
        dec_pair = 2'b01;
        write_reg(ADDR_CTRL, 16'h0009);
        preset(8'd128, 14'h2000, 1'b1, 3'd5);
        collect(16);
        total = 0;
        toggles = 0;
        for (integer i = 0; i < 16; i++) begin
            total += codes[i];
            if (i > 0 && codes[i] != codes[i - 1]) toggles++;
        end
        $display("  codes %0d %0d %0d %0d, sum of 16 = %0d, toggles = %0d",
                 codes[0], codes[1], codes[2], codes[3], total, toggles);
        check("128.5 starts at 128", codes[0] == 128 && codes[1] == 129);
        check("128.5 averages 128.5", total == 2056);
        check("128.5 toggles every cycle", toggles == 15);
        check("manual band and bank", band == 1'b1 && bank == 3'd5);

        $display("[logic_reset_tb] preset 100.25");
        dec_pair = 2'b10;
        preset(8'd100, 14'h1000, 1'b1, 3'd5);
        collect(16);
        highs = 0;
        for (integer i = 0; i < 16; i++) if (codes[i] == 101) highs++;
        $display("  codes %0d %0d %0d %0d, 101 seen %0d times in 16",
                 codes[0], codes[1], codes[2], codes[3], highs);
        check("100.25 pattern", codes[0] == 100 && codes[1] == 100 && codes[2] == 100
                                && codes[3] == 101 && highs == 4);

        $display("[logic_reset_tb] integration at the reset gain of 1");
        dec_pair = 2'b01;
        preset(8'd128, 14'h0000, 1'b1, 3'd5);
        read_reg(ADDR_DAC, first_read);
        hold_decisions(2'b00, 64);
        read_reg(ADDR_DAC, last_read);
        $display("  two zeros for 64 edges: DAC register 0x%04h to 0x%04h", first_read, last_read);
        check("zeros raise the code by 2/256 LSB", first_read == 16'h8000 && last_read == 16'h8002);
        check("kick setting 1 drives one unit", kick == 2'd1);
        hold_decisions(2'b11, 128);
        read_reg(ADDR_DAC, last_read);
        $display("  two ones for 128 edges: DAC register 0x%04h", last_read);
        check("ones lower the code by 4/256 LSB", last_read == 16'h7ffe);
        hold_decisions(2'b10, 64);
        read_reg(ADDR_DAC, first_read);
        $display("  one of each for 64 edges: DAC register 0x%04h", first_read);
        check("mixed decisions hold the code", first_read == 16'h7ffe);

        $display("[logic_reset_tb] integration in the 3.125 GHz band at twice the gain");
        preset(8'd128, 14'h0000, 1'b0, 3'd5);
        read_reg(ADDR_DAC, first_read);
        hold_decisions(2'b00, 64);
        read_reg(ADDR_DAC, last_read);
        $display("  two zeros for 64 edges: DAC register 0x%04h to 0x%04h, kick %0d", first_read, last_read, kick);
        check("zeros raise the code by 4/256 LSB", first_read == 16'h8000 && last_read == 16'h8004);
        check("kick setting 1 drives two units", kick == 2'd2);

        $display("[logic_reset_tb] saturation at both ends");
        write_reg(ADDR_GAIN, 16'h1fff);
        dec_pair = 2'b00;
        preset(8'd255, 14'h3000, 1'b1, 3'd5);
        collect(12);
        highs = 0;
        for (integer i = 0; i < 12; i++) if (codes[i] == 255) highs++;
        read_reg(ADDR_DAC, last_read);
        $display("  top: DAC register 0x%04h, code 255 in %0d of 12 edges", last_read, highs);
        check("saturates at full scale", last_read == 16'hffff && highs == 12);
        dec_pair = 2'b11;
        preset(8'd0, 14'h1000, 1'b1, 3'd5);
        collect(12);
        highs = 0;
        for (integer i = 0; i < 12; i++) if (codes[i] == 0) highs++;
        read_reg(ADDR_DAC, last_read);
        $display("  bottom: DAC register 0x%04h, code 0 in %0d of 12 edges", last_read, highs);
        check("saturates at zero", last_read == 16'h0000 && highs == 12);
        read_reg(ADDR_STATUS, status);
        check("range flag below code 16", status[3] == 1'b1);

        $display("[logic_reset_tb] restart, static outputs and status");
        dec_pair = 2'b01;
        write_reg(ADDR_GAIN, 16'h6003);
        preset(8'd140, 14'h0000, 1'b0, 3'd2);
        dec_pair = 2'b00;
        repeat (8) @(posedge clk_logic);
        write_reg(ADDR_CTRL, 16'h000b);
        dec_pair = 2'b01;
        read_reg(ADDR_DAC, last_read);
        $display("  after the rate change: DAC register 0x%04h, mode %b", last_read, mode);
        check("rate change reloads the preset", last_read == 16'h8c00);
        check("mode follows rate", mode == 1'b1);
        check("kick setting 2 drives three units in the 3.125 GHz band, and bypass", kick == 2'd3 && dac_bypass == 1'b1);
        read_reg(ADDR_STATUS, status);
        $display("  STATUS 0x%04h", status);
        check("status fields", status == 16'h0140);
        write_reg(ADDR_CTRL, 16'h0002);
        dec_pair = 2'b00;
        repeat (64) @(posedge clk_logic);
        read_reg(ADDR_DAC, last_read);
        read_reg(ADDR_STATUS, status);
        $display("  disabled: DAC register 0x%04h, STATUS 0x%04h", last_read, status);
        check("disabled loop holds the preset", last_read == 16'h8c00 && status[11:8] == 4'd0);
        check("automatic band and bank", band == 1'b1 && bank == 3'd4);
        check("lock, lol and cal_fail low", {lock, lol, cal_fail} == 3'b000);

        $display("[logic_reset_tb] %0d checks, %0d failures", checks, failures);
        if (failures != 0) $fatal(1, "datapath checks failed");
        $display("[logic_reset_tb] pass");
        $finish;
    end

endmodule
