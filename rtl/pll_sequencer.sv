// Sequencer

module pll_sequencer
    import pll_ctrl_pkg::*;
(
    input  logic        clk_logic,
    input  logic        rst_int_n,
    input  logic        restart,
    input  logic        relock,
    input  logic        int_load,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [4:0]  ctrl_written,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        ctrl_enable,
    input  logic        ctrl_rate,
    input  logic        ctrl_manual,
    input  logic        ctrl_start_gear,
    input  logic        ovr_band,
    input  logic [2:0]  ovr_bank,
    input  logic [21:0] ovr_integral,
    input  logic [15:0] expected_step,
    input  logic [21:0] acc_steered,
    input  logic        step_request_up,
    input  logic        step_request_down,
    input  logic [15:0] trigger_low,
    input  logic [15:0] trigger_high,

    input  search_write_t search_write,
    input  choice_t     choice,

    output state_t      state,
    output logic [1:0]  gear,
    output logic [8:0]  timer,
    output logic [1:0]  predicting,
    output logic        snap,
    output logic        snapping,
    output logic        snap_hold,
    output logic        wide_kick,
    output logic        band,
    output logic [2:0]  bank_code,
    output logic [21:0] acc,
    output logic        cal_fail,
    output logic        step_toggle,
    output cal_t        cal_phase,
    output logic [2:0]  home_code,
    output logic        kept_up,
    output logic        up_bad,
    output logic        down_bad,
    output logic [21:0] home_integral,
    output logic [21:0] up_integral,
    output logic [21:0] down_integral,
    output logic [15:0] step_up_to,
    output logic [15:0] step_up_from,
    output logic [15:0] step_down_to,
    output logic [15:0] step_down_from,
    output logic        scale_request,
    output logic        scale_measured,
    output logic [15:0] kept_integral
);

    logic        landing, homing, rehomed, known_up, known_down, manual_start;
    logic [21:0] known_integral;

    assign snapping     = (state == ST_GEAR) && (gear == 2'd2) && snap && (timer <= SNAP_HOLD);
    assign snap_hold    = snapping && (timer < SNAP_HOLD);
    assign manual_start = restart ? (ctrl_written[0] && ctrl_written[3]) : ctrl_manual;

    // end a calibration resettle
    step_write_t step_write;

    pll_cal_step cal_step (.choice, .cal_phase, .home_code, .home_integral, .up_integral, .down_integral, .kept_up,
                           .up_bad, .down_bad, .known_down, .expected_step, .step_write);

    // next state
    state_t      state_next;
    cal_t        cal_phase_next;
    logic [1:0]  gear_next, predicting_next;
    logic [8:0]  timer_next;
    logic [2:0]  bank_code_next, home_code_next;
    logic [21:0] acc_next, home_integral_next, up_integral_next, down_integral_next, known_integral_next;
    logic [15:0] kept_integral_next;
    logic [31:0] step_up_pair, step_down_pair;
    logic landing_next, homing_next, snap_next, wide_kick_next, band_next, cal_fail_next, kept_up_next;
    logic up_bad_next, down_bad_next, scale_request_next, scale_measured_next, rehomed_next;
    logic known_up_next, known_down_next, step_toggle_next;

    // The mean a step either way, both summed while the mean stands still, so
    // that the direction, itself a comparison of the mean, does not wait in
    // front of an adder.
    logic [21:0] mean_up, mean_down;

    assign mean_up   = add_step(choice.mean, expected_step);
    assign mean_down = add_step(choice.mean, -expected_step);

    always_comb begin
        {state_next, cal_phase_next, gear_next, predicting_next, bank_code_next, home_code_next} =
            {state, cal_phase, gear, predicting, bank_code, home_code};
        {landing_next, homing_next, snap_next, wide_kick_next, band_next, cal_fail_next, kept_up_next} =
            {landing, homing, snap, wide_kick, band, cal_fail, kept_up};
        {up_bad_next, down_bad_next, scale_request_next, scale_measured_next, rehomed_next} =
            {up_bad, down_bad, scale_request, scale_measured, rehomed};
        {known_up_next, known_down_next, step_toggle_next} = {known_up, known_down, step_toggle};
        {home_integral_next, up_integral_next, down_integral_next, known_integral_next, kept_integral_next} =
            {home_integral, up_integral, down_integral, known_integral, kept_integral};
        step_up_pair   = {step_up_to, step_up_from};
        step_down_pair = {step_down_to, step_down_from};
        timer_next     = timer;
        acc_next       = acc;

        if (restart || relock) begin
            {timer_next, wide_kick_next, snap_next, homing_next, predicting_next, cal_fail_next} = '0;
            {step_up_pair, step_down_pair, scale_request_next, rehomed_next, known_up_next, known_down_next} = '0;
            acc_next = ovr_integral;
            if (manual_start) begin
                if (restart ? ctrl_written[4] : ctrl_start_gear) state_next = ST_GEAR;
                else                                              state_next = ST_TRACK;
                gear_next      = 2'd2;
                landing_next   = 1'b1;
                band_next      = ovr_band;
                bank_code_next = ovr_bank;
            end else begin
                if (restart ? ctrl_written[0] : ctrl_enable) state_next = ST_SETTLE;
                else                                          state_next = ST_IDLE;
                landing_next   = 1'b0;
                band_next      = restart ? ctrl_written[1] : ctrl_rate;
                bank_code_next = BANK_START;
            end
        end else if (int_load) begin
            acc_next = ovr_integral;
        end else begin
            if (timer != 9'h1ff) timer_next = timer + 9'd1;
            scale_request_next = 1'b0;
            if (ctrl_manual) begin
                band_next      = ovr_band;
                bank_code_next = ovr_bank;
            end

            case (state)
                ST_SETTLE, ST_ALIVE, ST_BAND, ST_BANK: begin
                    state_next = search_write.state;
                    if (search_write.timer_clear) timer_next = 9'd0;
                    if (search_write.band_write) band_next = search_write.band;
                    if (search_write.bank_write) bank_code_next = search_write.bank;
                    if (search_write.acc_mid) acc_next = MID_SCALE;
                    if (search_write.fail) cal_fail_next = 1'b1;
                    if (search_write.done) begin
                        {gear_next, landing_next, rehomed_next, known_up_next, known_down_next} = '0;
                        predicting_next = 2'd3;
                    end
                end

                // Acquisition gears. The bypassed gears end by loading their choice.mean
                // DAC input, which is the right code once the phase is held.
                // The integral holds while the snap holds, so that the correction
                // multiplied out over the hold belongs to the integral it corrects.
                ST_GEAR: begin
                    if (!snap_hold) acc_next = acc_steered;
                    if (predicting != 2'd0) predicting_next = predicting - 2'd1;
                    if (predicting == 2'd1) acc_next = choice.prediction_held;
                    if (choice.gear_done) begin
                        timer_next = 9'd0;
                        if (gear == 2'd0 && !landing && !rehomed && (choice.rehome_down || choice.rehome_up)) begin
                            // The searched code lies far from mid-scale, so its
                            // neighbour becomes the home code, and the searched code's
                            // choice.mean serves as that neighbour's choice.measured integral.
                            rehomed_next        = 1'b1;
                            known_up_next       = known_up || choice.rehome_down;
                            known_down_next     = known_down || !choice.rehome_down;
                            known_integral_next = choice.mean;
                            bank_code_next      = choice.rehome_down ? bank_code - 3'd1 : bank_code + 3'd1;
                            acc_next            = either(choice.rehome_down, mean_down, mean_up);
                        end else if (gear == 2'd0) begin
                            gear_next = 2'd1;
                            acc_next  = choice.mean;
                        end else if (gear == 2'd2) begin
                            state_next     = ST_TRACK;
                            wide_kick_next = 1'b1;
                        end else if (landing) begin
                            gear_next   = 2'd2;
                            snap_next   = 1'b1;
                            homing_next = 1'b0;
                            acc_next    = homing ? choice.home_average : choice.mean;
                        end else begin
                            // Record the home code and try the code above it. A step
                            // can miss by a whole bank-step mismatch, so each resettle
                            // runs in the first gear.
                            state_next         = ST_CAL;
                            gear_next          = 2'd0;
                            home_code_next     = bank_code;
                            home_integral_next = choice.mean;
                            {up_bad_next, down_bad_next, known_up_next} = '0;
                            up_integral_next   = choice.mean;
                            down_integral_next = choice.mean;
                            known_down_next    = known_down && (bank_code != 3'd7);
                            if (known_down && bank_code != 3'd7) begin
                                // the code below was the searched one
                                down_integral_next = known_integral;
                                step_down_pair     = {known_integral[21:6], choice.mean[21:6]};
                                cal_phase_next     = CAL_UP;
                            end else if (known_up && bank_code != 3'd0) begin
                                // the code above was the searched one
                                up_integral_next = known_integral;
                                step_up_pair     = {known_integral[21:6], choice.mean[21:6]};
                                cal_phase_next   = CAL_DOWN;
                            end else if (bank_code != 3'd7) begin
                                cal_phase_next = CAL_UP;
                            end else begin
                                cal_phase_next = CAL_DOWN;
                            end
                            bank_code_next = (cal_phase_next == CAL_UP) ? bank_code + 3'd1 : bank_code - 3'd1;
                            acc_next       = either(cal_phase_next == CAL_UP, mean_up, mean_down);
                        end
                    end
                end

                // Resettle after each calibration step and record the mean.
                ST_CAL: begin
                    acc_next = acc_steered;
                    if (choice.cal_done) begin
                        timer_next     = 9'd0;
                        bank_code_next = step_write.bank;
                        acc_next       = step_write.acc;
                        if (cal_phase == CAL_UP) {up_integral_next, up_bad_next} = {choice.measured, !choice.gear_done};
                        if (cal_phase == CAL_DOWN)
                            {down_integral_next, down_bad_next} = {choice.measured, !choice.gear_done};
                        if (step_write.phase_write) cal_phase_next = step_write.cal_phase;
                        if (step_write.kept_up_write) kept_up_next = step_write.kept_up;
                        if (step_write.homing_write) homing_next = step_write.homing;
                        if (step_write.up_pair_write) step_up_pair = step_write.up_pair;
                        if (step_write.down_pair_write) step_down_pair = step_write.down_pair;
                        if (step_write.lands) begin
                            {state_next, landing_next, scale_request_next} = {ST_GEAR, 1'b1, 1'b1};
                            {gear_next, scale_measured_next} = {step_write.gear, step_write.scale_measured};
                            kept_integral_next = step_write.kept_integral;
                        end
                    end
                end

                // Track, and step the bank when the integral nears a rail. The
                // integral difference of a bank step depends on where the
                // varactors sit, so a step up, made near the bottom of the DAC,
                // takes the difference choice.measured between the kept code and the
                // one below it, and a step down the one choice.measured above it, each
                // scaled to the slope at its trigger. The loop lands in the first
                // gear, whose steer and proportional term pull in what the
                // difference still misses without a cycle slip.
                ST_TRACK: begin
                    acc_next = acc_steered;
                    if (wide_kick && timer == WIDE_KICK_CYCLES) wide_kick_next = 1'b0;
                    if (step_request_up || step_request_down) begin
                        {state_next, gear_next, landing_next, snap_next} = {ST_GEAR, 2'd0, 1'b1, 1'b0};
                        {timer_next, wide_kick_next} = '0;
                        step_toggle_next = !step_toggle;
                        bank_code_next   = step_request_up ? bank_code + 3'd1 : bank_code - 3'd1;
                        acc_next         = add_step(acc, step_request_up ? trigger_low : trigger_high);
                    end
                end

                default: ;
            endcase
        end
    end

    // The integral and the timer move in tracking; the rest only in the sequence.
    logic sequence_enable;
    logic sequence_clock;

    assign sequence_enable = restart || relock || scale_request
                             || (ctrl_manual && (band != ovr_band || bank_code != ovr_bank))
                             || !(state == ST_TRACK || state == ST_IDLE || state == ST_FAIL)
                             || (state == ST_TRACK && (wide_kick || step_request_up || step_request_down));

    pll_clock_gate sequence_gate (.clk(clk_logic), .rst_n(rst_int_n),
                                  .enable(sequence_enable), .gated(sequence_clock));

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) {acc, timer} <= {MID_SCALE, 9'd0};
        else            {acc, timer} <= {acc_next, timer_next};
    end

    always_ff @(posedge sequence_clock or negedge rst_int_n) begin
        if (!rst_int_n) begin
            {state, cal_phase, gear, predicting, bank_code, home_code} <= {ST_SETTLE, CAL_UP, 2'd0, 2'd0,
                                                                          BANK_START, BANK_START};
            {landing, homing, snap, wide_kick, band, cal_fail, kept_up} <= '0;
            {up_bad, down_bad, scale_request, scale_measured, rehomed} <= '0;
            {known_up, known_down, step_toggle} <= '0;
            {home_integral, up_integral, down_integral, known_integral} <= {4{MID_SCALE}};
            kept_integral <= MID_SCALE[21:6];
            {step_up_to, step_up_from, step_down_to, step_down_from} <= '0;
        end else begin
            {state, cal_phase, gear, predicting, bank_code, home_code} <= {state_next, cal_phase_next, gear_next,
                                                                          predicting_next, bank_code_next,
                                                                          home_code_next};
            {landing, homing, snap, wide_kick, band, cal_fail, kept_up} <= {landing_next, homing_next, snap_next,
                                                                           wide_kick_next, band_next,
                                                                           cal_fail_next, kept_up_next};
            {up_bad, down_bad, scale_request, scale_measured, rehomed} <= {up_bad_next, down_bad_next,
                                                                           scale_request_next,
                                                                           scale_measured_next, rehomed_next};
            {known_up, known_down, step_toggle} <= {known_up_next, known_down_next, step_toggle_next};
            {home_integral, up_integral, down_integral, known_integral} <= {home_integral_next, up_integral_next,
                                                                            down_integral_next,
                                                                            known_integral_next};
            kept_integral <= kept_integral_next;
            {step_up_to, step_up_from, step_down_to, step_down_from} <= {step_up_pair, step_down_pair};
        end
    end

`ifndef SYNTHESIS
    // check that the gated registers hold whenever their clock stops
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge clk_logic) begin
        if (rst_int_n && !sequence_enable
            && ({state_next, cal_phase_next, gear_next, predicting_next, bank_code_next, home_code_next, landing_next,
                 homing_next, snap_next, wide_kick_next, band_next, cal_fail_next, kept_up_next, up_bad_next,
                 down_bad_next, scale_request_next, scale_measured_next, rehomed_next, known_up_next,
                 known_down_next, step_toggle_next, home_integral_next, up_integral_next, down_integral_next,
                 known_integral_next, kept_integral_next, step_up_pair, step_down_pair}
                != {state, cal_phase, gear, predicting, bank_code, home_code, landing, homing, snap, wide_kick, band,
                    cal_fail, kept_up, up_bad, down_bad, scale_request, scale_measured, rehomed, known_up,
                    known_down, step_toggle, home_integral, up_integral, down_integral, known_integral,
                    kept_integral, step_up_to, step_up_from, step_down_to, step_down_from}))
            $error("pll_sequencer: a gated register would change with its clock stopped");
    end
    /* verilator lint_on SYNCASYNCNET */
`endif

endmodule
