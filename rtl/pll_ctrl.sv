// PLL control logic

module pll_ctrl (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic [1:0]  dec_pair,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        fb,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        band,
    output logic [2:0]  bank,
    output logic        mode,
    output logic [7:0]  dac,
    output logic        dac_bypass,
    output logic [1:0]  kick,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    // name the register addresses
    localparam logic [3:0] ADDR_CTRL       = 4'h0;
    localparam logic [3:0] ADDR_GAIN       = 4'h1;
    localparam logic [3:0] ADDR_LOCK       = 4'h2;
    localparam logic [3:0] ADDR_OVR        = 4'h3;
    localparam logic [3:0] ADDR_OVR_INT_HI = 4'h4;
    localparam logic [3:0] ADDR_OVR_INT_LO = 4'h5;
    localparam logic [3:0] ADDR_STATUS     = 4'h8;
    localparam logic [3:0] ADDR_DAC        = 4'h9;
    localparam logic [3:0] ADDR_STEP       = 4'hA;

    localparam logic [2:0] BANK_START = 3'd4;

    typedef enum logic [1:0] {
        ST_IDLE  = 2'd0,
        ST_TRACK = 2'd1
    } state_t;

    // release reset on a clock edge
    logic [1:0] rst_sync;
    logic       rst_int_n;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_int_n = rst_sync[1];

    // hold the register file
    logic        ctrl_enable;
    logic        ctrl_rate;
    logic        ctrl_auto_relock;
    logic        ctrl_manual;
    logic [11:0] gain;
    logic [1:0]  kick_select;
    logic        bypass;
    logic [7:0]  lock_sum_limit;
    logic [7:0]  lol_run_limit;
    logic        ovr_band;
    logic [2:0]  ovr_bank;
    logic [7:0]  ovr_int_hi;
    logic [13:0] ovr_int_lo;

    logic write_ctrl;
    logic restart;
    logic int_load;

    assign write_ctrl = we && (addr == ADDR_CTRL);

    // Restart only when enable or rate changes, so that a write of the other
    // CTRL fields leaves a running loop alone.
    assign restart  = write_ctrl && ((wdata[0] != ctrl_enable) || (wdata[1] != ctrl_rate));
    assign int_load = we && (addr == ADDR_OVR) && wdata[15];

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            ctrl_enable      <= 1'b1;
            ctrl_rate        <= 1'b0;
            ctrl_auto_relock <= 1'b1;
            ctrl_manual      <= 1'b0;
            gain             <= 12'd2;   // zero near 0.077 MHz at 1.1 MHz a code, a quarter of the 0.36 MHz pole at most
            kick_select      <= 2'd1;
            bypass           <= 1'b0;
            lock_sum_limit   <= 8'd16;
            lol_run_limit    <= 8'd128;
            ovr_band         <= 1'b0;
            ovr_bank         <= BANK_START;
            ovr_int_hi       <= 8'd128;
            ovr_int_lo       <= 14'd0;
        end else if (we) begin
            case (addr)
                ADDR_CTRL: begin
                    ctrl_enable      <= wdata[0];
                    ctrl_rate        <= wdata[1];
                    ctrl_auto_relock <= wdata[2];
                    ctrl_manual      <= wdata[3];
                end
                ADDR_GAIN: begin
                    gain        <= wdata[11:0];
                    kick_select <= wdata[13:12];
                    bypass      <= wdata[14];
                end
                ADDR_LOCK: begin
                    lock_sum_limit <= wdata[7:0];
                    lol_run_limit  <= wdata[15:8];
                end
                ADDR_OVR: begin
                    ovr_band <= wdata[0];
                    ovr_bank <= wdata[3:1];
                end
                ADDR_OVR_INT_HI: ovr_int_hi <= wdata[7:0];
                ADDR_OVR_INT_LO: ovr_int_lo <= wdata[13:0];
                default: ;
            endcase
        end
    end

    // step the sequencer
    state_t state;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n)                state <= ST_TRACK;
        else if (restart && wdata[0])  state <= ST_TRACK;
        else if (restart && !wdata[0]) state <= ST_IDLE;
    end

    // select band and bank
    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            band <= 1'b0;
            bank <= BANK_START;
        end else if (restart) begin
            band <= wdata[3] ? ovr_band : wdata[1];
            bank <= wdata[3] ? ovr_bank : BANK_START;
        end else if (ctrl_manual) begin
            band <= ovr_band;
            bank <= ovr_bank;
        end
    end

    // integrate the decisions (8 integer, 14 fractional bits)
    logic [21:0] acc;
    logic [22:0] acc_up;
    logic [22:0] acc_down;
    logic [1:0]  ones;

    assign ones     = {1'b0, dec_pair[0]} + {1'b0, dec_pair[1]};
    assign acc_up   = {1'b0, acc} + {10'd0, gain, 1'b0};
    assign acc_down = {1'b0, acc} - {10'd0, gain, 1'b0};

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            acc <= {8'd128, 14'd0};
        end else if (restart || int_load) begin
            acc <= {ovr_int_hi, ovr_int_lo};
        end else if (state == ST_TRACK) begin
            // Two zeros raise the frequency, two ones lower it.
            case (ones)
                2'd0:    acc <= acc_up[22] ? {22{1'b1}} : acc_up[21:0];
                2'd2:    acc <= acc_down[22] ? 22'd0 : acc_down[21:0];
                default: ;
            endcase
        end
    end

    // truncate to the DAC by first-order error feedback
    logic [13:0] ds_error;
    logic [22:0] ds_sum;

    assign ds_sum = {1'b0, acc} + {9'd0, ds_error};

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            ds_error <= 14'd0;
            dac      <= 8'd128;
        end else if (restart || int_load) begin
            ds_error <= 14'd0;
        end else begin
            ds_error <= ds_sum[13:0];
            dac      <= ds_sum[22] ? 8'd255 : ds_sum[21:14];
        end
    end

    // drive the static outputs
    assign mode       = ctrl_rate;
    assign kick       = kick_select;
    assign dac_bypass = bypass;

    // Lock detection, loss of lock and calibration are not yet present, so
    // their outputs stay low.
    assign lock     = 1'b0;
    assign lol      = 1'b0;
    assign cal_fail = 1'b0;

    // flag an integer code outside the drift window
    logic out_of_range;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) out_of_range <= 1'b0;
        else            out_of_range <= (acc[21:14] < 8'd16) || (acc[21:14] > 8'd239);
    end

    // return the addressed register
    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            rdata <= 16'd0;
        end else begin
            case (addr)
                ADDR_CTRL:       rdata <= {12'd0, ctrl_manual, ctrl_auto_relock, ctrl_rate, ctrl_enable};
                ADDR_GAIN:       rdata <= {1'b0, bypass, kick_select, gain};
                ADDR_LOCK:       rdata <= {lol_run_limit, lock_sum_limit};
                ADDR_OVR:        rdata <= {12'd0, ovr_bank, ovr_band};
                ADDR_OVR_INT_HI: rdata <= {8'd0, ovr_int_hi};
                ADDR_OVR_INT_LO: rdata <= {2'd0, ovr_int_lo};
                ADDR_STATUS:     rdata <= {6'd0, state, bank, band, out_of_range, cal_fail, lol, lock};
                ADDR_DAC:        rdata <= acc[21:6];
                ADDR_STEP:       rdata <= 16'd0;
                default:         rdata <= 16'd0;
            endcase
        end
    end

endmodule
