// PLL control logic

module pll_ctrl
    import pll_ctrl_pkg::*;
(
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic [1:0]  dec_pair,
    input  logic        fb,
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

    // release reset on a clock edge
    logic [1:0] rst_sync;
    logic       rst_int_n;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_int_n = rst_sync[1];

    // The retimer moves dec_pair[1] only about 3 ns before each clk_logic edge.
    // The integral, the DAC and the run count take the pair as it arrives, each
    // through a last select in front of its flops, and the sequencer takes it
    // from flops a cycle later.
    logic       arriving_up;
    logic       arriving_down;
    logic [1:0] decision;
    logic       decision_last;
    logic       pair_up;
    logic       pair_down;
    logic       decision_changed;

    assign arriving_up   = (dec_pair == 2'b00);
    assign arriving_down = (dec_pair == 2'b11);

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            decision      <= 2'b11;
            decision_last <= 1'b1;
        end else begin
            decision      <= dec_pair;
            decision_last <= decision[0];
        end
    end

    // decode the captured pair
    assign pair_up          = (decision == 2'b00);
    assign pair_down        = (decision == 2'b11);
    assign decision_changed = (decision[1] != decision[0]) || (decision[1] != decision_last);

    // count equal decisions in a row
    logic [10:0] run;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n)                      run <= 11'd0;
        else if (dec_pair[1] != dec_pair[0]) run <= 11'd1;
        else if (dec_pair[1] != decision[0]) run <= 11'd2;
        else if (run < 11'h7fe)              run <= run + 11'd2;
    end

    // settings
    logic        ctrl_enable, ctrl_rate, ctrl_auto_relock, ctrl_manual, ctrl_start_gear, bypass;
    logic        ovr_band, restart, int_load;
    logic [11:0] gain;
    logic [1:0]  kick_select;
    logic [7:0]  lock_sum_limit, lol_run_limit, ovr_int_hi;
    logic [2:0]  ovr_bank;
    logic [13:0] ovr_int_lo;
    logic [3:0]  gear_prop_first, gear_prop_second, gear_prop_third, gear_shift;
    logic [6:0]  step_expected, step_expected_low;
    logic signed [9:0] snap_gain;

    // sequence
    state_t        state;
    cal_t          cal_phase;
    search_write_t search_write;
    choice_t       choice;
    logic [1:0]    gear, predicting;
    logic [8:0]    timer, fb_count, last_count, predict_count;
    logic [5:0]    fb_step, calm;
    logic [2:0]    bank_code, home_code;
    logic [21:0]   acc, acc_steered, target_last, home_integral, up_integral, down_integral;
    logic [15:0]   expected_step, kept_integral, step_up, step_down, trigger_low, trigger_high;
    logic [15:0]   step_up_to, step_up_from, step_down_to, step_down_from, status;
    logic          snap, snapping, snap_hold, wide_kick, wild, settled, lock_lost, relock, step_toggle;
    logic          kept_up, up_bad, down_bad, scale_request, scale_measured, predict_valid;
    logic          step_request_up, step_request_down, acquiring, out_of_range;
    logic signed [9:0] predict_span;

    assign relock        = lock_lost && ctrl_auto_relock;
    assign mode          = ctrl_rate;
    assign expected_step = {1'b0, band ? step_expected : step_expected_low, 8'd0};
    assign acquiring     = (state == ST_GEAR) || (state == ST_CAL);
    assign out_of_range  = (acc[21:14] < DRIFT_LOW) || (acc[21:14] > DRIFT_HIGH);
    assign status        = {1'b0, step_toggle, acquiring ? gear : 2'd0, state, bank_code, band, out_of_range,
                            cal_fail, lol, lock};

    pll_registers registers (
        .clk_logic, .rst_int_n, .addr, .wdata, .we, .rdata, .status, .integral_code(acc[21:6]), .step_up,
        .step_down, .last_count, .trigger_low, .trigger_high, .ctrl_enable, .ctrl_rate, .ctrl_auto_relock,
        .ctrl_manual, .ctrl_start_gear, .gain, .kick_select, .bypass, .lock_sum_limit, .lol_run_limit, .ovr_band,
        .ovr_bank, .ovr_int_hi, .ovr_int_lo, .gear_prop_first, .gear_prop_second, .gear_prop_third, .gear_shift,
        .step_expected, .step_expected_low, .snap_gain, .restart, .int_load
    );

    pll_fb_counter fb_counter (.clk_logic, .rst_n, .rst_int_n, .fb, .fb_count, .fb_step);

    pll_search search (
        .clk_logic, .rst_int_n, .restart, .relock, .int_load, .ctrl_rate, .state, .timer, .bank_code, .fb_count,
        .search_write, .last_count, .predict_valid, .predict_count, .predict_span
    );

    pll_sequencer sequencer (
        .clk_logic, .rst_int_n, .restart, .relock, .int_load, .ctrl_written(wdata[4:0]), .ctrl_enable, .ctrl_rate,
        .ctrl_manual, .ctrl_start_gear, .ovr_band, .ovr_bank, .ovr_integral({ovr_int_hi, ovr_int_lo}),
        .expected_step, .acc_steered, .step_request_up, .step_request_down, .trigger_low, .trigger_high,
        .search_write, .choice, .state, .gear, .timer, .predicting, .snap, .snapping, .snap_hold, .wide_kick, .band,
        .bank_code, .acc, .cal_fail, .step_toggle, .cal_phase, .home_code, .kept_up, .up_bad, .down_bad,
        .home_integral, .up_integral, .down_integral, .step_up_to, .step_up_from, .step_down_to, .step_down_from,
        .scale_request, .scale_measured, .kept_integral
    );

    pll_calibration calibration (
        .clk_logic, .rst_int_n, .state, .gear, .timer, .predicting, .ctrl_manual, .decision_changed, .settled,
        .calm, .wild, .target_last, .expected_step, .bank_code, .cal_phase, .home_code, .kept_up, .up_bad,
        .down_bad, .home_integral, .up_integral, .down_integral, .predict_valid, .predict_count, .predict_span,
        .choice
    );

    pll_integral integral (
        .clk_logic, .rst_int_n, .restart, .relock, .int_load, .state, .gear, .snap, .snapping, .snap_hold,
        .wide_kick, .band, .acc, .arriving_up, .arriving_down, .pair_up, .pair_down, .decision_changed, .run,
        .fb_step(fb_step[3:0]), .ctrl_manual, .gain, .gear_shift, .gear_prop_first, .gear_prop_second,
        .gear_prop_third, .snap_gain, .kick_select, .bypass, .acc_steered, .calm, .wild, .target_last, .dac, .dac_bypass, .kick
    );

    pll_drift drift (
        .clk_logic, .rst_int_n, .restart, .relock, .ctrl_manual, .state, .dac_code(acc[21:14]), .bank_code, .step_up_to,
        .step_up_from, .step_down_to, .step_down_from, .scale_request, .scale_measured, .kept_integral,
        .step_request_up, .step_request_down, .step_up, .step_down, .trigger_low, .trigger_high, .bank
    );

    pll_lock_detector lock_detector (
        .clk_logic, .rst_int_n, .restart, .state, .gear, .snapping, .pair_up, .pair_down, .run, .fb_count, .fb_step,
        .acc, .bank_code, .ctrl_manual, .lock_sum_limit, .lol_run_limit, .lock, .lol, .lock_lost, .settled
    );

endmodule
