// Acquisition means and step calibration choices

module pll_calibration
    import pll_ctrl_pkg::*;
(
    input  logic        clk_logic,
    input  logic        rst_int_n,
    input  state_t      state,
    input  logic [1:0]  gear,
    input  logic [8:0]  timer,
    input  logic [1:0]  predicting,
    input  logic        ctrl_manual,
    input  logic        decision_changed,
    input  logic        settled,
    input  logic [5:0]  calm,
    input  logic        wild,
    input  logic [21:0] target_last,
    input  logic [15:0] expected_step,
    input  logic [2:0]  bank_code,
    input  cal_t        cal_phase,
    input  logic [2:0]  home_code,
    input  logic        kept_up,
    input  logic        up_bad,
    input  logic        down_bad,
    input  logic [21:0] home_integral,
    input  logic [21:0] up_integral,
    input  logic [21:0] down_integral,
    input  logic        predict_valid,
    input  logic [8:0]  predict_count,
    input  logic signed [9:0] predict_span,

    output choice_t     choice
);

    logic        gear_done;
    logic [21:0] mean;
    logic [21:0] home_average;
    logic        cal_done;
    logic [21:0] measured;
    logic [21:0] up_value;
    logic [21:0] down_value;
    logic        up_valid;
    logic        down_valid;
    logic        keep_up;
    logic        keep_down;
    logic        rehome_up;
    logic        rehome_down;
    logic [21:0] prediction_held;
    logic        acquiring;

    assign choice = {gear_done, mean, home_average, cal_done, measured, up_value, down_value, up_valid, down_valid,
                     keep_up, keep_down, rehome_up, rehome_down, prediction_held};

    assign acquiring = (state == ST_GEAR) || (state == ST_CAL);

    // Hand over at the end of a gear. In automatic mode gear 3 also waits for a
    // lock window whose decision sum shows that its integral has taken up the
    // error of the bypassed gears' mean, up to about 80 kHz, which the 0.1 ps
    // kick of tracking can't hold and the tracking gain takes microseconds to
    // remove. A preset start keeps the plain dwell, because its integral is
    // written and the loop bench starts from it.
    logic mean_valid;

    always_comb begin
        case (gear)
            2'd0, 2'd1: gear_done = decision_changed && mean_valid;
            default:    gear_done = decision_changed && (timer >= GEAR_DWELL)
                                    && (ctrl_manual || settled || timer == 9'h1ff);
        endcase
    end

    // average the DAC input over a window of the bypassed gears
    logic        mean_running;
    logic        mean_ready;
    logic [5:0]  mean_count;
    logic [27:0] mean_sum;
    logic        mean_clear;
    logic        mean_clock;

    assign mean         = mean_sum[27:6];
    assign home_average = 22'(({1'b0, mean} + {1'b0, home_integral}) >> 1);
    assign mean_clear   = !acquiring || gear == 2'd2 || timer == 9'd0 || gear_done || (mean_running && wild);

    // Outside acquisition the mean only clears, so its clock stops once it has.
    pll_clock_gate mean_gate (.clk(clk_logic), .rst_n(rst_int_n),
                              .enable(acquiring || mean_running || mean_ready || mean_valid),
                              .gated(mean_clock));

    always_ff @(posedge mean_clock or negedge rst_int_n) begin
        if (!rst_int_n) begin
            mean_running <= 1'b0;
            mean_ready   <= 1'b0;
            mean_count   <= 6'd0;
            mean_sum     <= 28'd0;
        end else if (mean_clear) begin
            mean_running <= 1'b0;
            mean_ready   <= 1'b0;
        end else if (!mean_running && !mean_ready && timer >= MEAN_START && calm >= CALM_START
                     && decision_changed) begin
            mean_running <= 1'b1;
            mean_count   <= 6'd0;
            mean_sum     <= {6'd0, target_last};
        end else if (mean_running) begin
            mean_count <= mean_count + 6'd1;
            mean_sum   <= mean_sum + {6'd0, target_last};
            if (mean_count == 6'd62) begin
                mean_running <= 1'b0;
                mean_ready   <= 1'b1;
            end
        end
    end

    // The mean serves a gear's end one cycle after its last sample, so that
    // the choice among the neighbours has already seen it.
    always_ff @(posedge mean_clock or negedge rst_int_n) begin
        if (!rst_int_n) mean_valid <= 1'b0;
        else            mean_valid <= mean_ready && !mean_clear;
    end

    // A resettle that never holds its phase times out, and its code keeps
    // the expected step instead of a measured one and is never kept.
    logic [21:0] estimate;
    logic [21:0] estimate_next;

    assign estimate_next = (cal_phase == CAL_UP)   ? add_step(home_integral, expected_step)
                         : (cal_phase == CAL_DOWN) ? add_step(home_integral, -expected_step)
                         : kept_up                 ? add_step(up_integral, expected_step)
                         :                           add_step(down_integral, -expected_step);
    assign cal_done      = gear_done || (timer == CAL_TIMEOUT);
    assign measured      = gear_done ? mean : estimate;
    assign up_value      = (cal_phase == CAL_UP) ? measured : up_integral;
    assign down_value    = (cal_phase == CAL_DOWN) ? measured : down_integral;
    assign up_valid      = (home_code != 3'd7);
    assign down_valid    = (home_code != 3'd0);

    // Choose among the neighbours one cycle ahead, once for a resettle that
    // holds and once for one that times out, so that only the choice between
    // the two waits for the hand-over. The integrals, the estimate and the
    // mean stand still for at least a cycle before either can end a step.
    // A neighbour is kept only when it lies nearer mid-scale by a sixteenth of
    // a step, so that a near tie does not cost the far code's measurement.
    logic [21:0] keep_margin;

    assign keep_margin = {4'b0000, expected_step, 2'd0};

    // Each candidate's distance from mid-scale is taken before the phase picks
    // the candidates, so that the phase's wide fan-out does not wait in front
    // of the subtractors.
    logic [21:0] mean_distance, estimate_distance, up_distance, down_distance, home_distance;

    assign mean_distance     = distance(mean);
    assign estimate_distance = distance(estimate);
    assign up_distance       = distance(up_integral);
    assign down_distance     = distance(down_integral);
    assign home_distance     = distance(home_integral);

    function automatic logic [1:0] choose(input logic [21:0] up, input logic [21:0] down,
                                          input logic up_bad_now, input logic down_bad_now);
        logic up_kept;
        logic down_kept;
        up_kept   = up_valid && !up_bad_now && (up + keep_margin < home_distance)
                    && (!down_valid || up <= down);
        down_kept = down_valid && !down_bad_now && !up_kept && (down + keep_margin < home_distance);
        return {up_kept, down_kept};
    endfunction

    // The choices are read only in calibration, a cycle after acquisition has begun.
    logic [1:0] keep_held;
    logic [1:0] keep_timed_out;
    logic       choice_clock;

    pll_clock_gate choice_gate (.clk(clk_logic), .rst_n(rst_int_n), .enable(acquiring), .gated(choice_clock));

    always_ff @(posedge choice_clock or negedge rst_int_n) begin
        if (!rst_int_n) begin
            estimate       <= MID_SCALE;
            keep_held      <= 2'b00;
            keep_timed_out <= 2'b00;
        end else begin
            estimate       <= estimate_next;
            keep_held      <= choose(either(cal_phase == CAL_UP, mean_distance, up_distance),
                                     either(cal_phase == CAL_DOWN, mean_distance, down_distance),
                                     (cal_phase == CAL_UP) ? 1'b0 : up_bad,
                                     (cal_phase == CAL_DOWN) ? 1'b0 : down_bad);
            keep_timed_out <= choose(either(cal_phase == CAL_UP, estimate_distance, up_distance),
                                     either(cal_phase == CAL_DOWN, estimate_distance, down_distance),
                                     (cal_phase == CAL_UP) ? 1'b1 : up_bad,
                                     (cal_phase == CAL_DOWN) ? 1'b1 : down_bad);
        end
    end

    assign keep_up   = gear_done ? keep_held[1] : keep_timed_out[1];
    assign keep_down = gear_done ? keep_held[0] : keep_timed_out[0];

    // Move the home code when the first mean lies over half a step from
    // mid-scale. The search's counts resolve about half a bank step, so it
    // often keeps the farther code of the pair, and a home code that stays
    // there costs the step calibration a third resettle.
    logic [21:0] rehome_reach;

    assign rehome_reach = {1'b0, expected_step, 5'd0};
    assign rehome_down  = (mean > MID_SCALE + rehome_reach) && (bank_code != 3'd0);
    assign rehome_up    = (mean + rehome_reach < MID_SCALE) && (bank_code != 3'd7);

    pll_prediction predictor (.clk_logic, .rst_int_n, .predicting, .expected_codes(expected_step[14:8]),
                              .predict_valid, .predict_count, .predict_span, .prediction_held);

endmodule
