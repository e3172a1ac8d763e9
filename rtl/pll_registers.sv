// Register block

module pll_registers
    import pll_ctrl_pkg::*;
(
    input  logic        clk_logic,
    input  logic        rst_int_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // readback
    input  logic [15:0] status,
    input  logic [15:0] integral_code,
    input  logic [15:0] step_up,
    input  logic [15:0] step_down,
    input  logic [8:0]  last_count,
    input  logic [15:0] trigger_low,
    input  logic [15:0] trigger_high,

    // settings
    output logic        ctrl_enable,
    output logic        ctrl_rate,
    output logic        ctrl_auto_relock,
    output logic        ctrl_manual,
    output logic        ctrl_start_gear,
    output logic [11:0] gain,
    output logic [1:0]  kick_select,
    output logic        bypass,
    output logic [7:0]  lock_sum_limit,
    output logic [7:0]  lol_run_limit,
    output logic        ovr_band,
    output logic [2:0]  ovr_bank,
    output logic [7:0]  ovr_int_hi,
    output logic [13:0] ovr_int_lo,
    output logic [3:0]  gear_prop_first,
    output logic [3:0]  gear_prop_second,
    output logic [3:0]  gear_prop_third,
    output logic [3:0]  gear_shift,
    output logic [6:0]  step_expected,
    output logic [6:0]  step_expected_low,
    output logic signed [9:0] snap_gain,
    output logic        restart,
    output logic        int_load
);

    logic [7:0] filter_cycles;
    logic       write_ctrl;
    logic       write_clock;

    assign write_ctrl = we && (addr == ADDR_CTRL);

    // Restart only when enable, rate or manual mode changes, so that a write of
    // the other CTRL fields leaves a running loop alone.
    assign restart  = write_ctrl && ((wdata[0] != ctrl_enable) || (wdata[1] != ctrl_rate)
                                     || (wdata[3] != ctrl_manual));
    assign int_load = we && (addr == ADDR_OVR) && wdata[15];

    // clock the settings on writes only
    pll_clock_gate write_gate (.clk(clk_logic), .rst_n(rst_int_n), .enable(we), .gated(write_clock));

    always_ff @(posedge write_clock or negedge rst_int_n) begin
        if (!rst_int_n) begin
            ctrl_enable       <= 1'b1;
            ctrl_rate         <= 1'b0;
            ctrl_auto_relock  <= 1'b1;
            ctrl_manual       <= 1'b0;
            ctrl_start_gear   <= 1'b0;
            gain              <= 12'd1;   // zero near 0.03 MHz at 1.1 MHz a code and a 0.1 ps kick
            kick_select       <= 2'd1;
            bypass            <= 1'b0;
            lock_sum_limit    <= 8'd128;
            lol_run_limit     <= 8'd255;
            ovr_band          <= 1'b0;
            ovr_bank          <= BANK_START;
            ovr_int_hi        <= 8'd128;
            ovr_int_lo        <= 14'd0;
            gear_prop_first   <= 4'd9;
            gear_prop_second  <= 4'd2;
            gear_prop_third   <= 4'd0;
            gear_shift        <= 4'd9;
            step_expected     <= 7'd47;
            step_expected_low <= 7'd50;
            filter_cycles     <= 8'd56;
            snap_gain         <= 10'sd55;
        end else begin
            case (addr)
                ADDR_CTRL: begin
                    ctrl_enable      <= wdata[0];
                    ctrl_rate        <= wdata[1];
                    ctrl_auto_relock <= wdata[2];
                    ctrl_manual      <= wdata[3];
                    ctrl_start_gear  <= wdata[4];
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
                ADDR_GEAR: begin
                    gear_prop_first  <= wdata[3:0];
                    gear_prop_second <= wdata[7:4];
                    gear_prop_third  <= wdata[11:8];
                    gear_shift       <= wdata[15:12];
                end
                ADDR_CAL: begin
                    step_expected <= wdata[6:0];
                    filter_cycles <= wdata[15:8];
                    snap_gain     <= $signed({2'b00, wdata[15:8]}) - 10'sd1;
                end
                ADDR_CAL_LOW: step_expected_low <= wdata[6:0];
                default: ;
            endcase
        end
    end

    // return the addressed register
    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            rdata <= 16'd0;
        end else begin
            case (addr)
                ADDR_CTRL:         rdata <= {11'd0, ctrl_start_gear, ctrl_manual, ctrl_auto_relock,
                                             ctrl_rate, ctrl_enable};
                ADDR_GAIN:         rdata <= {1'b0, bypass, kick_select, gain};
                ADDR_LOCK:         rdata <= {lol_run_limit, lock_sum_limit};
                ADDR_OVR:          rdata <= {12'd0, ovr_bank, ovr_band};
                ADDR_OVR_INT_HI:   rdata <= {8'd0, ovr_int_hi};
                ADDR_OVR_INT_LO:   rdata <= {2'd0, ovr_int_lo};
                ADDR_GEAR:         rdata <= {gear_shift, gear_prop_third, gear_prop_second, gear_prop_first};
                ADDR_CAL:          rdata <= {filter_cycles, 1'b0, step_expected};
                ADDR_STATUS:       rdata <= status;
                ADDR_DAC:          rdata <= integral_code;
                ADDR_STEP_UP:      rdata <= step_up;
                ADDR_STEP_DOWN:    rdata <= step_down;
                ADDR_COUNT:        rdata <= {7'd0, last_count};
                ADDR_TRIGGER_LOW:  rdata <= trigger_low;
                ADDR_TRIGGER_HIGH: rdata <= trigger_high;
                ADDR_CAL_LOW:      rdata <= {9'd0, step_expected_low};
                default:           rdata <= 16'd0;
            endcase
        end
    end

endmodule
