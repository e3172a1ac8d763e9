// PLL control logic

module pll_ctrl (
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

    // register addresses
    localparam logic [3:0] ADDR_CTRL       = 4'h0;
    localparam logic [3:0] ADDR_GAIN       = 4'h1;
    localparam logic [3:0] ADDR_LOCK       = 4'h2;
    localparam logic [3:0] ADDR_OVR        = 4'h3;
    localparam logic [3:0] ADDR_OVR_INT_HI = 4'h4;
    localparam logic [3:0] ADDR_OVR_INT_LO = 4'h5;
    localparam logic [3:0] ADDR_GEAR       = 4'h6;
    localparam logic [3:0] ADDR_CAL        = 4'h7;
    localparam logic [3:0] ADDR_STATUS     = 4'h8;
    localparam logic [3:0] ADDR_DAC        = 4'h9;
    localparam logic [3:0] ADDR_STEP_UP    = 4'hA;
    localparam logic [3:0] ADDR_STEP_DOWN  = 4'hB;
    localparam logic [3:0] ADDR_COUNT      = 4'hC;
    localparam logic [3:0] ADDR_TRIGGER_LOW  = 4'hD;
    localparam logic [3:0] ADDR_TRIGGER_HIGH = 4'hE;
    localparam logic [3:0] ADDR_CAL_LOW      = 4'hF;

    // sequence timing in logic cycles (12.8 ns)
    localparam logic [8:0]  BIAS_CYCLES      = 9'd40;
    localparam logic [8:0]  ALIVE_TIMEOUT    = 9'd313;
    localparam logic [8:0]  SHORT_WINDOW     = 9'd16;
    localparam logic [8:0]  LONG_WINDOW      = 9'd64;
    localparam logic [8:0]  SETTLE_CYCLES    = 9'd4;
    localparam logic [8:0]  MEAN_START       = 9'd16;
    localparam logic [8:0]  GEAR_DWELL       = 9'd32;
    localparam logic [8:0]  CAL_TIMEOUT      = 9'd320;
    localparam logic [8:0]  WIDE_KICK_CYCLES = 9'd78;
    localparam logic [5:0]  CALM_START       = 6'd16;
    localparam logic [5:0]  CRAWL_CYCLES     = 6'd16;
    localparam logic [10:0] CALM_RUN         = 11'd16;

    // decision sum of one lock window (128 decisions) that lets gear 3 hand over
    localparam logic [8:0]  QUIET_SUM        = 9'd32;

    // counts of fb edges
    localparam logic [8:0]  ALIVE_COUNT      = 9'd29;
    localparam logic [8:0]  BAND_COUNT       = 9'd30;
    localparam logic [8:0]  TARGET_COUNT     = 9'd128;
    localparam logic [8:0]  CAL_MISS_LIMIT   = 9'd5;

    // codes
    localparam logic [2:0]  BANK_START       = 3'd4;
    localparam logic [7:0]  DRIFT_LOW        = 8'd16;
    localparam logic [7:0]  DRIFT_HIGH       = 8'd239;
    localparam logic [21:0] MID_SCALE        = {8'd128, 14'd0};
    localparam logic [21:0] STEER_FIRST      = {8'd16, 14'd0};
    localparam logic [21:0] STEER_SECOND     = {8'd4, 14'd0};

    typedef enum logic [3:0] {
        ST_IDLE   = 4'd0,
        ST_TRACK  = 4'd1,
        ST_SETTLE = 4'd2,
        ST_ALIVE  = 4'd3,
        ST_BAND   = 4'd4,
        ST_BANK   = 4'd5,
        ST_GEAR   = 4'd6,
        ST_CAL    = 4'd7,
        ST_FAIL   = 4'd8
    } state_t;

    // step calibration phases
    typedef enum logic [1:0] {
        CAL_UP   = 2'd0,
        CAL_DOWN = 2'd1,
        CAL_FAR  = 2'd2
    } cal_t;

    // release reset on a clock edge
    logic [1:0] rst_sync;
    logic       rst_int_n;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_int_n = rst_sync[1];

    // The fb counter runs on the falling edge of fb. In lock the rising edge of
    // fb sits on a reference edge, and so on a clk_logic edge, where the
    // sampled count would flip between two values; the falling edge lies half
    // a reference period away from both clk_logic edges.
    logic [8:0] fb_binary;
    logic [8:0] fb_gray;

    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= 9'd0;
            fb_gray   <= 9'd0;
        end else begin
            fb_binary <= fb_binary + 9'd1;
            fb_gray   <= (fb_binary + 9'd1) ^ ((fb_binary + 9'd1) >> 1);
        end
    end

    function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
        logic [8:0] binary;
        binary[8] = gray[8];
        for (int i = 7; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    // Bring the Gray count over to clk_logic, and decode it in a third stage so
    // that the decode stays out of the synchroniser and off the window arithmetic.
    logic [8:0] gray_meta;
    logic [8:0] gray_sync;
    logic [8:0] fb_count;
    logic [5:0] fb_count_last;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            gray_meta     <= 9'd0;
            gray_sync     <= 9'd0;
            fb_count      <= 9'd0;
            fb_count_last <= 6'd0;
        end else begin
            gray_meta     <= fb_gray;
            gray_sync     <= gray_meta;
            fb_count      <= gray_to_binary(gray_sync);
            fb_count_last <= fb_count[5:0];
        end
    end

    // hold the register file
    logic        ctrl_enable;
    logic        ctrl_rate;
    logic        ctrl_auto_relock;
    logic        ctrl_manual;
    logic        ctrl_start_gear;
    logic [11:0] gain;
    logic [1:0]  kick_select;
    logic        bypass;
    logic [7:0]  lock_sum_limit;
    logic [7:0]  lol_run_limit;
    logic        ovr_band;
    logic [2:0]  ovr_bank;
    logic [7:0]  ovr_int_hi;
    logic [13:0] ovr_int_lo;
    logic [3:0]  gear_prop [3];
    logic [3:0]  gear_shift;
    logic [6:0]  step_expected;
    logic [6:0]  step_expected_low;
    logic [7:0]  filter_cycles;
    logic signed [9:0] snap_gain;

    logic write_ctrl;
    logic restart;
    logic int_load;

    assign write_ctrl = we && (addr == ADDR_CTRL);

    // Restart only when enable, rate or manual mode changes, so that a write of
    // the other CTRL fields leaves a running loop alone.
    assign restart  = write_ctrl && ((wdata[0] != ctrl_enable) || (wdata[1] != ctrl_rate)
                                     || (wdata[3] != ctrl_manual));
    assign int_load = we && (addr == ADDR_OVR) && wdata[15];

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            ctrl_enable      <= 1'b1;
            ctrl_rate        <= 1'b0;
            ctrl_auto_relock <= 1'b1;
            ctrl_manual      <= 1'b0;
            ctrl_start_gear  <= 1'b0;
            gain             <= 12'd1;   // zero near 0.03 MHz at 1.1 MHz a code and a 0.1 ps kick
            kick_select      <= 2'd1;
            bypass           <= 1'b0;
            lock_sum_limit   <= 8'd128;
            lol_run_limit    <= 8'd255;
            ovr_band         <= 1'b0;
            ovr_bank         <= BANK_START;
            ovr_int_hi       <= 8'd128;
            ovr_int_lo       <= 14'd0;
            gear_prop[0]     <= 4'd9;
            gear_prop[1]     <= 4'd2;
            gear_prop[2]     <= 4'd0;
            gear_shift       <= 4'd9;
            step_expected    <= 7'd47;
            step_expected_low <= 7'd66;
            filter_cycles    <= 8'd56;
            snap_gain        <= 10'sd55;
        end else if (we) begin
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
                    gear_prop[0] <= wdata[3:0];
                    gear_prop[1] <= wdata[7:4];
                    gear_prop[2] <= wdata[11:8];
                    gear_shift   <= wdata[15:12];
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

    // The retimer moves dec_pair[1] only about 3 ns before each clk_logic edge.
    // The integral, the DAC and the run count take the pair as it arrives, each
    // through a last select in front of its flops, and the sequencer takes it
    // from flops a cycle later.
    logic       arriving_up;
    logic       arriving_down;
    logic [1:0] decision;
    logic       decision_last;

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
    logic pair_up;
    logic pair_down;
    logic decision_changed;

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

    // sequencer state
    logic [8:0]  last_count;
    logic [2:0]  last_code;
    logic [1:0]  predicting;
    logic [21:0] prediction_held;
    logic        predict_valid;
    logic [8:0]  predict_count;
    logic signed [9:0] predict_span;
    logic [5:0]  calm;
    logic        wild;
    logic        mean_ready;
    logic        mean_valid;
    logic [21:0] mean;
    logic        gear_done;
    logic        settled;
    state_t      state;
    logic [2:0]  bank_code;
    cal_t        cal_phase;
    logic [1:0]  gear;
    logic        landing;
    logic        homing;
    logic [8:0]  timer;
    logic [8:0]  alive_time;
    logic        counting;
    logic [8:0]  count_start;
    logic [8:0]  window_count;
    logic [8:0]  miss;
    logic [1:0]  search_bit;
    logic        search_last;
    logic [2:0]  search_code;
    logic [2:0]  best_code;
    logic [8:0]  best_miss;
    logic        wide_kick;
    logic [2:0]  home_code;
    logic        kept_up;
    logic [21:0] home_integral;
    logic [21:0] up_integral;
    logic [21:0] down_integral;
    logic [21:0] home_average;
    logic [15:0] step_up;
    logic [15:0] step_down;
    // The sequencer records each difference's two ends, and the difference
    // follows a cycle later, so that no subtraction sits behind its input select.
    logic [15:0] step_up_to;
    logic [15:0] step_up_from;
    logic [15:0] step_down_to;
    logic [15:0] step_down_from;
    logic [15:0] trigger_low;
    logic [15:0] trigger_high;
    logic        scale_request;
    logic        scale_measured;
    logic        rehomed;
    logic        known_up;
    logic        known_down;
    logic [21:0] known_integral;
    logic [15:0] kept_integral;
    logic        step_toggle;
    logic [21:0] acc;
    logic [21:0] integral_gain;
    logic [15:0] expected_step;

    assign window_count  = fb_count - count_start;
    assign home_average  = 22'(({1'b0, mean} + {1'b0, home_integral}) >> 1);
    assign miss          = (window_count >= TARGET_COUNT) ? window_count - TARGET_COUNT
                                                          : TARGET_COUNT - window_count;
    assign expected_step = {1'b0, band ? step_expected : step_expected_low, 8'd0};

    // pick the integral gain of the running step
    // Tracking's first microsecond at the 0.2 ps kick runs at twice GAIN, which
    // keeps the integral zero where GAIN puts it with the 0.1 ps kick. Gear 3
    // runs at twice its manual-start gain in automatic mode, which halves the
    // time that it takes to remove the error of gear 2's mean; a manual start
    // keeps the gain that the loop bench starts from.
    logic [3:0] gear_drop;

    assign gear_drop = (gear == 2'd0) ? 4'd0 : (gear == 2'd1) ? 4'd1 : ctrl_manual ? 4'd7 : 4'd6;

    always_comb begin
        case (state)
            ST_GEAR, ST_CAL: integral_gain = 22'd1 << (gear_shift - gear_drop);
            ST_TRACK:        integral_gain = wide_kick ? {9'd0, gain, 1'b0} : {10'd0, gain};
            default:         integral_gain = 22'd0;
        endcase
    end

    // a 24-bit sum of the integral and a step, held at both rails
    function automatic logic [21:0] saturate(input logic [23:0] sum);
        if (sum[23])      return 22'd0;
        else if (sum[22]) return {22{1'b1}};
        else              return sum[21:0];
    endfunction

    // a signed step difference in 2^-8 codes, widened to the integral's 24-bit sum
    function automatic logic [23:0] widen(input logic [15:0] difference);
        return {{2{difference[15]}}, difference, 6'd0};
    endfunction

    // add or subtract a signed step difference, saturating at both rails
    function automatic logic [21:0] add_step(input logic [21:0] base, input logic [15:0] difference);
        return saturate({2'b00, base} + widen(difference));
    endfunction

    function automatic logic [21:0] sub_step(input logic [21:0] base, input logic [15:0] difference);
        return saturate({2'b00, base} - widen(difference));
    endfunction

    function automatic logic [21:0] distance(input logic [21:0] value);
        return (value >= MID_SCALE) ? value - MID_SCALE : MID_SCALE - value;
    endfunction

    // choose among the home code and its neighbours
    logic [21:0] up_value;
    logic [21:0] down_value;
    logic        up_valid;
    logic        down_valid;
    logic        keep_up;
    logic        keep_down;
    logic        up_bad;
    logic        down_bad;
    logic        cal_done;
    logic [21:0] measured;
    logic [21:0] estimate;

    // A resettle that never holds its phase times out, and its code keeps
    // the expected step instead of a measured one and is never kept.
    logic [21:0] estimate_next;

    assign estimate_next   = (cal_phase == CAL_UP)   ? add_step(home_integral, expected_step)
                           : (cal_phase == CAL_DOWN) ? add_step(home_integral, -expected_step)
                           : kept_up                 ? add_step(up_integral, expected_step)
                           :                           add_step(down_integral, -expected_step);
    assign cal_done        = gear_done || (timer == CAL_TIMEOUT);
    assign measured        = gear_done ? mean : estimate;
    assign up_value        = (cal_phase == CAL_UP) ? measured : up_integral;
    assign down_value      = (cal_phase == CAL_DOWN) ? measured : down_integral;
    assign up_valid        = (home_code != 3'd7);
    assign down_valid      = (home_code != 3'd0);

    // Choose among the neighbours one cycle ahead, once for a resettle that
    // holds and once for one that times out, so that only the choice between
    // the two waits for the hand-over. The integrals, the estimate and the
    // mean stand still for at least a cycle before either can end a step.
    // A neighbour is kept only when it lies nearer mid-scale by a sixteenth of
    // a step, so that a near tie does not cost the far code's measurement.
    logic [21:0] keep_margin;

    assign keep_margin = {4'b0000, expected_step, 2'd0};

    function automatic logic [1:0] choose(input logic [21:0] up, input logic [21:0] down,
                                          input logic up_bad_now, input logic down_bad_now);
        logic up_kept;
        logic down_kept;
        up_kept   = up_valid && !up_bad_now && (distance(up) + keep_margin < distance(home_integral))
                    && (!down_valid || distance(up) <= distance(down));
        down_kept = down_valid && !down_bad_now && !up_kept
                    && (distance(down) + keep_margin < distance(home_integral));
        return {up_kept, down_kept};
    endfunction

    logic [1:0] keep_held;
    logic [1:0] keep_timed_out;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            estimate       <= MID_SCALE;
            keep_held      <= 2'b00;
            keep_timed_out <= 2'b00;
        end else begin
            estimate       <= estimate_next;
            keep_held      <= choose((cal_phase == CAL_UP) ? mean : up_integral,
                                     (cal_phase == CAL_DOWN) ? mean : down_integral,
                                     (cal_phase == CAL_UP) ? 1'b0 : up_bad,
                                     (cal_phase == CAL_DOWN) ? 1'b0 : down_bad);
            keep_timed_out <= choose((cal_phase == CAL_UP) ? estimate : up_integral,
                                     (cal_phase == CAL_DOWN) ? estimate : down_integral,
                                     (cal_phase == CAL_UP) ? 1'b1 : up_bad,
                                     (cal_phase == CAL_DOWN) ? 1'b1 : down_bad);
        end
    end

    assign keep_up   = gear_done ? keep_held[1] : keep_timed_out[1];
    assign keep_down = gear_done ? keep_held[0] : keep_timed_out[0];

    // Predict the integral of the kept code from the search. The channel lies
    // between the bracketing codes where their counts put it, and one bank
    // step moves the integral by the expected step, so gear 1 starts from mid
    // scale less the expected step times the kept code's count excess over the
    // pair's count difference. Both are limited to 7 counts, and a pair that
    // is not two neighbours, or whose counts do not fall, leaves mid scale.
    logic [21:0] prediction;
    logic [2:0]  predict_excess;
    logic [2:0]  predict_divisor;
    logic [8:0]  predict_reciprocal;
    logic signed [9:0] predict_offset;

    assign predict_offset  = $signed({1'b0, predict_count}) - $signed({1'b0, TARGET_COUNT});
    assign predict_divisor = (predict_span > 10'sd7) ? 3'd7 : predict_span[2:0];
    assign predict_excess  = predict_offset[9] ? ((-predict_offset > $signed({7'd0, predict_divisor}))
                                                  ? predict_divisor : 3'(-predict_offset))
                                               : ((predict_offset > $signed({7'd0, predict_divisor}))
                                                  ? predict_divisor : 3'(predict_offset));

    always_comb begin
        case (predict_divisor)
            3'd1:    predict_reciprocal = 9'd256;
            3'd2:    predict_reciprocal = 9'd128;
            3'd3:    predict_reciprocal = 9'd85;
            3'd4:    predict_reciprocal = 9'd64;
            3'd5:    predict_reciprocal = 9'd51;
            3'd6:    predict_reciprocal = 9'd43;
            default: predict_reciprocal = 9'd37;
        endcase
    end

    // The two products take a cycle each: the expected step times the count
    // excess is held with the reciprocal and the direction, and the move
    // follows a cycle later. At most 127 codes times 256, so the move fits 16 bits.
    logic [9:0]  predict_scaled;
    logic [8:0]  predict_scale;
    logic        predict_lower;
    logic        predict_used;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [18:0] predict_move;
    /* verilator lint_on UNUSEDSIGNAL */

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            predict_scaled <= 10'd0;
            predict_scale  <= 9'd0;
            predict_lower  <= 1'b0;
            predict_used   <= 1'b0;
        end else begin
            predict_scaled <= 10'(expected_step[14:8] * predict_excess);
            predict_scale  <= predict_reciprocal;
            predict_lower  <= !predict_offset[9];
            predict_used   <= predict_valid && (predict_span > 10'sd0);
        end
    end

    assign predict_move = 19'(predict_scaled * predict_scale);
    assign prediction   = !predict_used  ? MID_SCALE
                        : predict_lower ? MID_SCALE - {predict_move[15:0], 6'd0}
                        :                 MID_SCALE + {predict_move[15:0], 6'd0};

    // Move the home code when the first mean lies over five eighths of a step
    // from mid-scale. The search's counts resolve about half a bank step, so
    // it often keeps the farther code of the pair.
    logic        rehome_up;
    logic        rehome_down;
    logic [21:0] rehome_reach;

    assign rehome_reach = {1'b0, expected_step, 5'd0} + {3'b000, expected_step, 3'd0};
    assign rehome_down  = (mean > MID_SCALE + rehome_reach) && (bank_code != 3'd0);
    assign rehome_up    = (mean + rehome_reach < MID_SCALE) && (bank_code != 3'd7);

    // hold the prediction a cycle, so that its second product stays off the integral's inputs
    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) prediction_held <= MID_SCALE;
        else            prediction_held <= prediction;
    end

    // request a drift step from the integer code
    logic step_request_up;
    logic step_request_down;

    assign step_request_up   = !ctrl_manual && (acc[21:14] < DRIFT_LOW) && (bank_code != 3'd7);
    assign step_request_down = !ctrl_manual && (acc[21:14] > DRIFT_HIGH) && (bank_code != 3'd0);


    // Hand over at the end of a gear. In automatic mode gear 3 also waits for a
    // lock window whose decision sum shows that its integral has taken up the
    // error of the bypassed gears' mean, up to about 80 kHz, which the 0.1 ps
    // kick of tracking can't hold and the tracking gain takes microseconds to
    // remove. A preset start keeps the plain dwell, because its integral is
    // written and the loop bench starts from it.
    always_comb begin
        case (gear)
            2'd0, 2'd1: gear_done = decision_changed && mean_valid;
            default:    gear_done = decision_changed && (timer >= GEAR_DWELL)
                                    && (ctrl_manual || settled || timer == 9'h1ff);
        endcase
    end

    // average the DAC input over a window of the bypassed gears
    logic        mean_running;
    logic [5:0]  mean_count;
    logic [27:0] mean_sum;
    logic [21:0] dac_target;
    logic [21:0] target_last;
    logic        mean_clear;

    assign mean       = mean_sum[27:6];
    assign mean_clear = !(state == ST_GEAR || state == ST_CAL) || gear == 2'd2 || timer == 9'd0
                        || gear_done || (mean_running && wild);

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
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
    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) mean_valid <= 1'b0;
        else            mean_valid <= mean_ready && !mean_clear;
    end

    // steer the integral by a fixed step on each cycle slip while acquiring
    logic        acquiring;
    logic [5:0]  fb_step;
    logic [3:0]  gear_slip;
    logic [3:0]  gear_slip_next;
    logic        steer_up;
    logic        steer_down;
    logic [5:0]  crawl;
    logic        crawl_up;
    logic        crawl_down;
    logic [21:0] steer;
    logic [21:0] steer_size;
    logic [23:0] steered;
    logic [21:0] acc_steered;

    assign acquiring      = (state == ST_GEAR) || (state == ST_CAL);
    assign fb_step        = fb_count[5:0] - fb_count_last;
    assign gear_slip_next = gear_slip + fb_step[3:0] - 4'd2;
    assign steer          = (gear == 2'd0) ? STEER_FIRST : (gear == 2'd1) ? STEER_SECOND : 22'd0;
    assign crawl_up       = acquiring && (gear == 2'd0) && (crawl == CRAWL_CYCLES) && pair_up;
    assign crawl_down     = acquiring && (gear == 2'd0) && (crawl == CRAWL_CYCLES) && pair_down;
    assign steer_down     = (acquiring && !gear_slip_next[3] && (gear_slip_next != 4'd0)) || crawl_down;
    assign steer_up       = (acquiring && gear_slip_next[3]) || crawl_up;
    assign steer_size     = (crawl_up || crawl_down) ? {1'b0, steer[21:1]} : steer;
    assign steered        = steer_up   ? {2'b00, acc} + {2'b00, steer_size}
                          : steer_down ? {2'b00, acc} - {2'b00, steer_size}
                          :              {2'b00, acc};

    // integrate the arriving pair (8 integer, 14 fractional bits), saturating at both rails
    function automatic logic [21:0] clamp(input logic [23:0] sum);
        if (sum[23])      return 22'd0;
        else if (sum[22]) return {22{1'b1}};
        else              return sum[21:0];
    endfunction

    // Select by AND and OR, so that synthesis keeps an adder for each case
    // instead of sharing one behind a multiplexer of the late pair.
    function automatic logic [22:0] pick(input logic up, input logic down, input logic [22:0] when_up,
                                         input logic [22:0] when_down, input logic [22:0] otherwise);
        return ({23{up}} & when_up) | ({23{down}} & when_down) | ({23{!up && !down}} & otherwise);
    endfunction

    /* verilator lint_off UNUSEDSIGNAL */
    logic [22:0] steered_pick;
    /* verilator lint_on UNUSEDSIGNAL */

    assign steered_pick = pick(arriving_up, arriving_down, {1'b0, clamp(steered + {1'b0, integral_gain, 1'b0})},
                               {1'b0, clamp(steered - {1'b0, integral_gain, 1'b0})}, {1'b0, clamp(steered)});
    assign acc_steered  = steered_pick[21:0];

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n)                                gear_slip <= 4'd0;
        else if (!acquiring || steer_up || steer_down) gear_slip <= 4'd0;
        else                                           gear_slip <= gear_slip_next;
    end

    // A long run of equal decisions without a slip means that the proportional
    // term barely holds the frequency error, so that error gets half a steer.
    // A run also comes from pulling in a large phase error, and a full steer
    // there would overshoot.
    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n)                                                    crawl <= 6'd0;
        else if (!acquiring || decision_changed || steer_up || steer_down) crawl <= 6'd0;
        else                                                               crawl <= crawl + 6'd1;
    end

    // count cycles since the last slip or long run of equal decisions
    assign wild = !acquiring || steer_up || steer_down || (run > CALM_RUN);

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n)         calm <= 6'd0;
        else if (wild)          calm <= 6'd0;
        else if (calm != 6'h3f) calm <= calm + 6'd1;
    end

    // step the sequencer
    logic manual_start;
    logic lock_lost;
    logic relock;
    logic snap;
    logic snapping;
    logic snap_hold;

    assign snapping  = (state == ST_GEAR) && (gear == 2'd2) && snap && (timer <= 9'd2);
    assign snap_hold = snapping && (timer <= 9'd1);

    assign manual_start = restart ? (wdata[0] && wdata[3]) : ctrl_manual;
    assign relock       = lock_lost && ctrl_auto_relock;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            state         <= ST_SETTLE;
            cal_phase     <= CAL_UP;
            gear          <= 2'd0;
            landing       <= 1'b0;
            homing        <= 1'b0;
            snap          <= 1'b0;
            timer         <= 9'd0;
            alive_time    <= 9'd0;
            counting      <= 1'b0;
            count_start   <= 9'd0;
            search_bit    <= 2'd2;
            search_last   <= 1'b0;
            search_code   <= 3'd0;
            best_code     <= BANK_START;
            best_miss     <= 9'h1ff;
            last_count    <= 9'd0;
            last_code     <= BANK_START;
            predicting    <= 2'd0;
            predict_valid <= 1'b0;
            predict_count <= TARGET_COUNT;
            predict_span  <= 10'sd0;
            wide_kick     <= 1'b0;
            band          <= 1'b0;
            bank_code     <= BANK_START;
            acc           <= MID_SCALE;
            cal_fail      <= 1'b0;
            home_code     <= BANK_START;
            kept_up       <= 1'b0;
            up_bad        <= 1'b0;
            down_bad      <= 1'b0;
            home_integral <= MID_SCALE;
            up_integral   <= MID_SCALE;
            down_integral <= MID_SCALE;
            {step_up_to, step_up_from}     <= 32'd0;
            {step_down_to, step_down_from} <= 32'd0;
            scale_request <= 1'b0;
            scale_measured <= 1'b0;
            rehomed       <= 1'b0;
            known_up      <= 1'b0;
            known_down    <= 1'b0;
            known_integral <= MID_SCALE;
            kept_integral <= MID_SCALE[21:6];
            step_toggle   <= 1'b0;
        end else if (restart || relock) begin
            timer     <= 9'd0;
            counting  <= 1'b0;
            wide_kick <= 1'b0;
            snap      <= 1'b0;
            homing    <= 1'b0;
            predicting <= 2'd0;
            cal_fail  <= 1'b0;
            {step_up_to, step_up_from}   <= 32'd0;
            {step_down_to, step_down_from} <= 32'd0;
            scale_request <= 1'b0;
            rehomed   <= 1'b0;
            known_up  <= 1'b0;
            known_down <= 1'b0;
            if (manual_start) begin
                if (restart ? wdata[4] : ctrl_start_gear) state <= ST_GEAR;
                else                                      state <= ST_TRACK;
                gear      <= 2'd2;
                landing   <= 1'b1;
                band      <= ovr_band;
                bank_code <= ovr_bank;
                acc       <= {ovr_int_hi, ovr_int_lo};
            end else begin
                if (restart ? wdata[0] : ctrl_enable) state <= ST_SETTLE;
                else                                  state <= ST_IDLE;
                landing   <= 1'b0;
                band      <= restart ? wdata[1] : ctrl_rate;
                bank_code <= BANK_START;
                acc       <= {ovr_int_hi, ovr_int_lo};
            end
        end else if (int_load) begin
            acc <= {ovr_int_hi, ovr_int_lo};
        end else begin
            if (timer != 9'h1ff) timer <= timer + 9'd1;
            scale_request <= 1'b0;
            if (ctrl_manual) begin
                band      <= ovr_band;
                bank_code <= ovr_bank;
            end

            case (state)
                ST_SETTLE: begin
                    band      <= ctrl_rate;
                    bank_code <= BANK_START;
                    acc       <= MID_SCALE;
                    if (timer == BIAS_CYCLES) begin
                        state       <= ST_ALIVE;
                        timer       <= 9'd0;
                        alive_time  <= 9'd0;
                        count_start <= fb_count;
                    end
                end

                // Count fb until a window reaches 90% of the expected count.
                ST_ALIVE: begin
                    alive_time <= alive_time + 9'd1;
                    if (timer == SHORT_WINDOW - 9'd1) begin
                        timer       <= 9'd0;
                        count_start <= fb_count;
                        if (window_count >= ALIVE_COUNT) begin
                            state <= ST_BAND;
                            band  <= 1'b0;
                        end else if (alive_time >= ALIVE_TIMEOUT) begin
                            state    <= ST_FAIL;
                            cal_fail <= 1'b1;
                        end
                    end
                end

                // Close the winding switch when the open band counts slow.
                ST_BAND: begin
                    if (!counting && timer == SETTLE_CYCLES) begin
                        counting    <= 1'b1;
                        timer       <= 9'd0;
                        count_start <= fb_count;
                    end else if (counting && timer == SHORT_WINDOW - 9'd1) begin
                        band        <= (window_count < BAND_COUNT);
                        state       <= ST_BANK;
                        counting    <= 1'b0;
                        timer       <= 9'd0;
                        search_bit  <= 2'd2;
                        search_last <= 1'b0;
                        search_code <= 3'd0;
                        bank_code   <= 3'd4;
                        best_miss   <= 9'h1ff;
                    end
                end

                // Search the bank from its top bit. A set bank bit lowers the
                // frequency, so a bit stays set while the count is still high.
                ST_BANK: begin
                    if (!counting && timer == SETTLE_CYCLES) begin
                        counting    <= 1'b1;
                        timer       <= 9'd0;
                        count_start <= fb_count;
                    end else if (counting && timer == LONG_WINDOW - 9'd1) begin
                        counting   <= 1'b0;
                        timer      <= 9'd0;
                        last_count <= window_count;
                        last_code  <= bank_code;
                        if (miss < best_miss) begin
                            best_miss <= miss;
                            best_code <= bank_code;
                        end

                        if (search_last) begin
                            // Keep the nearer code of the bracketing pair, and hand
                            // its count and the pair's count difference to the
                            // prediction of its integral.
                            acc        <= MID_SCALE;
                            gear       <= 2'd0;
                            landing    <= 1'b0;
                            state      <= ST_GEAR;
                            predicting <= 2'd3;
                            rehomed    <= 1'b0;
                            known_up   <= 1'b0;
                            known_down <= 1'b0;
                            predict_valid <= (miss < best_miss) || (best_code == last_code);
                            predict_count <= (miss < best_miss) ? window_count : last_count;
                            if (last_code + 3'd1 == bank_code)
                                predict_span <= $signed({1'b0, last_count}) - $signed({1'b0, window_count});
                            else if (bank_code + 3'd1 == last_code)
                                predict_span <= $signed({1'b0, window_count}) - $signed({1'b0, last_count});
                            else
                                predict_span <= 10'sd0;
                            if (miss >= best_miss) bank_code <= best_code;
                            if (((miss < best_miss) ? miss : best_miss) > CAL_MISS_LIMIT) begin
                                state    <= ST_FAIL;
                                cal_fail <= 1'b1;
                            end
                        end else if (search_bit == 2'd0) begin
                            // measure the other code of the bracketing pair
                            search_last <= 1'b1;
                            if (window_count < TARGET_COUNT) bank_code <= search_code;
                            else if (bank_code != 3'd7)      bank_code <= bank_code + 3'd1;
                        end else begin
                            if (window_count >= TARGET_COUNT) search_code <= bank_code;
                            search_bit <= search_bit - 2'd1;
                            bank_code  <= ((window_count >= TARGET_COUNT) ? bank_code : search_code)
                                          | (3'd1 << (search_bit - 2'd1));
                        end
                    end
                end

                // Acquisition gears. The bypassed gears end by loading their mean
                // DAC input, which is the right code once the phase is held.
                // The integral holds while the snap holds, so that the correction
                // multiplied out over the hold belongs to the integral it corrects.
                ST_GEAR: begin
                    if (!snap_hold) acc <= acc_steered;
                    if (predicting != 2'd0) predicting <= predicting - 2'd1;
                    if (predicting == 2'd1) acc <= prediction_held;
                    if (gear_done) begin
                        timer <= 9'd0;
                        if (gear == 2'd0 && !landing && !rehomed && rehome_down) begin
                            // The searched code lies far from mid-scale, so its
                            // neighbour becomes the home code, and the searched code's
                            // mean serves as that neighbour's measured integral.
                            rehomed        <= 1'b1;
                            known_up       <= 1'b1;
                            known_integral <= mean;
                            bank_code      <= bank_code - 3'd1;
                            acc            <= add_step(mean, -expected_step);
                        end else if (gear == 2'd0 && !landing && !rehomed && rehome_up) begin
                            rehomed        <= 1'b1;
                            known_down     <= 1'b1;
                            known_integral <= mean;
                            bank_code      <= bank_code + 3'd1;
                            acc            <= add_step(mean, expected_step);
                        end else if (gear == 2'd0) begin
                            gear <= 2'd1;
                            acc  <= mean;
                        end else if (gear == 2'd2) begin
                            state     <= ST_TRACK;
                            wide_kick <= 1'b1;
                        end else if (landing) begin
                            gear   <= 2'd2;
                            snap   <= 1'b1;
                            homing <= 1'b0;
                            acc    <= homing ? home_average : mean;
                        end else begin
                            // Record the home code and try the code above it. A step
                            // can miss by a whole bank-step mismatch, so each resettle
                            // runs in the first gear.
                            state         <= ST_CAL;
                            gear          <= 2'd0;
                            home_code     <= bank_code;
                            home_integral <= mean;
                            up_bad        <= 1'b0;
                            down_bad      <= 1'b0;
                            up_integral   <= mean;
                            down_integral <= mean;
                            known_up      <= 1'b0;
                            known_down    <= known_down && (bank_code != 3'd7);
                            if (known_down && bank_code != 3'd7) begin
                                // the code below was the searched one
                                down_integral <= known_integral;
                                {step_down_to, step_down_from} <= {known_integral[21:6], mean[21:6]};
                                cal_phase     <= CAL_UP;
                                bank_code     <= bank_code + 3'd1;
                                acc           <= add_step(mean, expected_step);
                            end else if (known_up && bank_code != 3'd0) begin
                                // the code above was the searched one
                                up_integral <= known_integral;
                                {step_up_to, step_up_from} <= {known_integral[21:6], mean[21:6]};
                                cal_phase   <= CAL_DOWN;
                                bank_code   <= bank_code - 3'd1;
                                acc         <= add_step(mean, -expected_step);
                            end else if (bank_code != 3'd7) begin
                                cal_phase <= CAL_UP;
                                bank_code <= bank_code + 3'd1;
                                acc       <= add_step(mean, expected_step);
                            end else begin
                                cal_phase <= CAL_DOWN;
                                bank_code <= bank_code - 3'd1;
                                acc       <= add_step(mean, -expected_step);
                            end
                        end
                    end
                end

                // Resettle after each calibration step and record the mean.
                ST_CAL: begin
                    acc <= acc_steered;
                    if (cal_done) begin
                        timer <= 9'd0;
                        if (cal_phase == CAL_UP) begin
                            up_integral <= measured;
                            up_bad      <= !gear_done;
                            {step_up_to, step_up_from} <= {measured[21:6], home_integral[21:6]};
                        end
                        if (cal_phase == CAL_DOWN) begin
                            down_integral <= measured;
                            down_bad      <= !gear_done;
                            {step_down_to, step_down_from} <= {measured[21:6], home_integral[21:6]};
                        end

                        if (cal_phase == CAL_UP && down_valid && !known_down) begin
                            cal_phase <= CAL_DOWN;
                            bank_code <= home_code - 3'd1;
                            acc       <= add_step(home_integral, -expected_step);
                        end else if (cal_phase == CAL_FAR) begin
                            // land on the kept neighbour with its own two differences
                            state          <= ST_GEAR;
                            gear           <= gear_done ? 2'd1 : 2'd0;
                            landing        <= 1'b1;
                            scale_request  <= 1'b1;
                            scale_measured <= gear_done;
                            kept_integral  <= kept_up ? up_integral[21:6] : down_integral[21:6];
                            if (kept_up) begin
                                bank_code <= home_code + 3'd1;
                                acc       <= up_integral;
                                {step_up_to, step_up_from}   <= {measured[21:6], up_integral[21:6]};
                                {step_down_to, step_down_from} <= {home_integral[21:6], up_integral[21:6]};
                            end else begin
                                bank_code <= home_code - 3'd1;
                                acc       <= down_integral;
                                {step_up_to, step_up_from}   <= {home_integral[21:6], down_integral[21:6]};
                                {step_down_to, step_down_from} <= {measured[21:6], down_integral[21:6]};
                            end
                        end else if (keep_up && home_code != 3'd6) begin
                            cal_phase <= CAL_FAR;
                            kept_up   <= 1'b1;
                            bank_code <= home_code + 3'd2;
                            acc       <= add_step(up_value, expected_step);
                        end else if (keep_down && home_code != 3'd1) begin
                            cal_phase <= CAL_FAR;
                            kept_up   <= 1'b0;
                            bank_code <= home_code - 3'd2;
                            acc       <= add_step(down_value, -expected_step);
                        end else begin
                            // Land without a far measurement. At the end of the
                            // bank the missing difference keeps its expected value.
                            // Every landing runs gear 2, whose proportional term pulls
                            // in the 60 to 200 ps that the bank step costs, and after
                            // a resettle that timed out the phase is lost, so the
                            // landing starts in gear 1. Back on the home code, gear 2
                            // ends with the average of its mean and the home integral,
                            // two means of the same code.
                            state   <= ST_GEAR;
                            landing <= 1'b1;
                            homing  <= !keep_up && !keep_down;
                            gear    <= gear_done ? 2'd1 : 2'd0;
                            scale_request  <= 1'b1;
                            scale_measured <= !keep_up && !keep_down && up_valid && down_valid
                                              && !((cal_phase == CAL_UP) ? !gear_done : up_bad)
                                              && !((cal_phase == CAL_DOWN) ? !gear_done : down_bad);
                            kept_integral  <= keep_up ? up_value[21:6] : keep_down ? down_value[21:6]
                                                                               : home_integral[21:6];
                            if (keep_up) begin
                                bank_code <= home_code + 3'd1;
                                acc       <= up_value;
                                {step_up_to, step_up_from}   <= {expected_step, 16'd0};
                                {step_down_to, step_down_from} <= {home_integral[21:6], up_value[21:6]};
                            end else if (keep_down) begin
                                bank_code <= home_code - 3'd1;
                                acc       <= down_value;
                                {step_up_to, step_up_from}   <= {home_integral[21:6], down_value[21:6]};
                                {step_down_to, step_down_from} <= {16'd0, expected_step};
                            end else begin
                                bank_code <= home_code;
                                acc       <= home_integral;
                                if (!up_valid)   {step_up_to, step_up_from}   <= {expected_step, 16'd0};
                                if (!down_valid) {step_down_to, step_down_from} <= {16'd0, expected_step};
                            end
                        end
                    end
                end

                // Track, and step the bank when the integral nears a rail. The
                // integral difference of a bank step depends on where the
                // varactors sit, so a step up, made near the bottom of the DAC,
                // takes the difference measured between the kept code and the
                // one below it, and a step down the one measured above it, each
                // scaled to the slope at its trigger. The loop lands in the first
                // gear, whose steer and proportional term pull in what the
                // difference still misses without a cycle slip.
                ST_TRACK: begin
                    acc <= acc_steered;
                    if (wide_kick && timer == WIDE_KICK_CYCLES) wide_kick <= 1'b0;
                    if (step_request_up || step_request_down) begin
                        state     <= ST_GEAR;
                        gear      <= 2'd0;
                        landing   <= 1'b1;
                        snap      <= 1'b0;
                        timer     <= 9'd0;
                        wide_kick <= 1'b0;
                    end
                    if (step_request_up || step_request_down) step_toggle <= !step_toggle;
                    if (step_request_up) begin
                        bank_code <= bank_code + 3'd1;
                        acc       <= add_step(acc, trigger_low);
                    end else if (step_request_down) begin
                        bank_code <= bank_code - 3'd1;
                        acc       <= add_step(acc, trigger_high);
                    end
                end

                default: ;
            endcase
        end
    end

    // Each difference a cycle after its ends, and the scaling a cycle after the
    // request, once the differences it reads have followed.
    logic scale_go;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            step_up   <= 16'd0;
            step_down <= 16'd0;
            scale_go  <= 1'b0;
        end else begin
            step_up   <= step_up_to - step_up_from;
            step_down <= step_down_to - step_down_from;
            scale_go  <= scale_request && !(restart || relock);
        end
    end

    // Scale the stored differences to the slope at each trigger. A bank step
    // spans more DAC codes where the varactors' slope is low, and the two
    // stored differences, measured across the codes below and above the kept
    // one, give how the span changes along the DAC. The span at a trigger is
    // the nearer difference moved by their difference times the distance from
    // its far end to the trigger over their sum, half the straight-line trend,
    // because the slope curve bends back toward the DAC's ends. The move is
    // limited to a quarter of the difference, and a difference that was not
    // measured is applied as it stands.
    logic        scale_busy;
    logic        scale_ready;
    logic [3:0]  scale_bits;
    logic [16:0] scale_sum;
    logic signed [16:0] scale_trend;
    logic [16:0] scale_remainder;
    logic [17:0] scale_shifted;
    logic        scale_bit;
    logic        scale_negative;
    logic signed [17:0] reach_low;
    logic signed [17:0] reach_high;
    logic signed [27:0] product_low;
    logic signed [27:0] product_high;
    logic [16:0]        scale_divisor;
    logic               scale_pending;
    logic               scale_quotient;
    logic               scale_apply;
    logic [15:0]        span_low;
    logic [15:0]        span_high;
    logic signed [17:0] move_low;
    logic signed [17:0] move_high;

    assign scale_sum     = {step_up[15], step_up} - {step_down[15], step_down};
    assign scale_trend   = $signed({step_up[15], step_up}) + $signed({step_down[15], step_down});
    assign scale_shifted = {scale_remainder, 1'b0};
    assign scale_bit     = scale_shifted >= {1'b0, scale_divisor};

    // the move of a difference by a product in 2^-18 code, limited to a quarter of the difference
    function automatic logic signed [17:0] limited_move(input logic [13:0] quarter, input logic negative,
                                                        input logic signed [27:0] product);
        logic signed [17:0] move;
        logic signed [17:0] limit;
        move  = 18'((negative ? -product : product) >>> 10);
        limit = $signed({4'b0000, quarter});
        if (move > limit)       move = limit;
        else if (move < -limit) move = -limit;
        return move;
    endfunction

    // Divide the trend by the sum one quotient bit a cycle, and multiply each
    // trigger's reach by the quotient as its bits come, each bit a cycle after
    // the division gives it, so that no multiplier or divider sits between two
    // flops. The limited moves are registered before they are added, so that a
    // trigger's difference is ready 15 logic cycles after the landing's request.

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            scale_busy      <= 1'b0;
            scale_ready     <= 1'b0;
            scale_apply     <= 1'b0;
            scale_pending   <= 1'b0;
            scale_quotient  <= 1'b0;
            scale_bits      <= 4'd0;
            scale_remainder <= 17'd0;
            scale_divisor   <= 17'd0;
            scale_negative  <= 1'b0;
            reach_low       <= 18'sd0;
            reach_high      <= 18'sd0;
            product_low     <= 28'sd0;
            product_high    <= 28'sd0;
            span_low        <= 16'd0;
            span_high       <= 16'd0;
            move_low        <= 18'sd0;
            move_high       <= 18'sd0;
            trigger_low     <= 16'd0;
            trigger_high    <= 16'd0;
        end else if (restart || relock) begin
            scale_busy    <= 1'b0;
            scale_ready   <= 1'b0;
            scale_apply   <= 1'b0;
            scale_pending <= 1'b0;
            trigger_low   <= 16'd0;
            trigger_high  <= 16'd0;
        end else if (scale_go) begin
            // the unscaled differences stand until the products are ready
            trigger_low     <= -step_down;
            trigger_high    <= -step_up;
            span_low        <= -step_down;
            span_high       <= step_up;
            scale_busy      <= scale_measured && !step_up[15] && step_down[15] && (step_up != 16'd0);
            scale_ready     <= 1'b0;
            scale_apply     <= 1'b0;
            scale_pending   <= 1'b0;
            scale_bits      <= 4'd0;
            scale_divisor   <= scale_sum;
            scale_negative  <= scale_trend[16];
            scale_remainder <= scale_trend[16] ? 17'(-scale_trend) : 17'(scale_trend);
            reach_low       <= $signed({2'b00, DRIFT_LOW, 8'd0}) - $signed({2'b00, kept_integral})
                               - $signed({{2{step_down[15]}}, step_down});
            reach_high      <= $signed({2'b00, DRIFT_HIGH, 8'd0}) - $signed({2'b00, kept_integral})
                               - $signed({{2{step_up[15]}}, step_up});
            product_low     <= 28'sd0;
            product_high    <= 28'sd0;
        end else begin
            if (scale_busy) begin
                // 10 quotient bits of the trend over the sum, most significant first
                scale_remainder <= scale_bit ? 17'(scale_shifted - {1'b0, scale_divisor}) : scale_shifted[16:0];
                scale_quotient  <= scale_bit;
                scale_pending   <= 1'b1;
                scale_bits      <= scale_bits + 4'd1;
                if (scale_bits == 4'd9) scale_busy <= 1'b0;
            end else begin
                scale_pending <= 1'b0;
            end
            if (scale_pending) begin
                product_low  <= (product_low <<< 1) + (scale_quotient ? 28'(reach_low) : 28'sd0);
                product_high <= (product_high <<< 1) + (scale_quotient ? 28'(reach_high) : 28'sd0);
                if (!scale_busy) scale_ready <= 1'b1;
            end
            if (scale_ready) begin
                scale_ready <= 1'b0;
                scale_apply <= 1'b1;
                move_low    <= limited_move(span_low[15:2], scale_negative, product_low);
                move_high   <= limited_move(span_high[15:2], scale_negative, product_high);
            end
            if (scale_apply) begin
                scale_apply  <= 1'b0;
                trigger_low  <= 16'($signed({2'b00, span_low}) + move_low);
                trigger_high <= 16'(-($signed({2'b00, span_high}) + move_high));
            end
        end
    end

    // The bank leaves a cycle late, together with the DAC code that the same
    // edge computes from the new integral, so that a compensated step never
    // shows the new bank with the old code.
    //
    // A drift step holds the bank one cycle more, so that the new DAC code
    // leads it by a logic cycle (12.8 ns): v_int reaches the varactors through
    // their feed resistors in 8 to 13 ns at the three corners of the model
    // bench, while the bank switches act within a nanosecond, so the two halves
    // of the step then reach the tank together instead of 8 to 13 ns apart.
    logic drift_hold;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) drift_hold <= 1'b0;
        else            drift_hold <= (state == ST_TRACK) && (step_request_up || step_request_down);
    end

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n)       bank <= BANK_START;
        else if (!drift_hold) bank <= bank_code;
    end

    // drive the loop settings of each step
    logic       gear_bypass;
    logic [3:0] prop_code;

    // After the second gear the DAC filter stays bypassed for two cycles, so
    // that its capacitor starts from the rounded integral and not from a code
    // with the proportional term. The first filtered cycle then drives the
    // capacitor from the rounded code with the rounding error times the filter
    // time constant, which charges it to the integral in one cycle instead of
    // a slow relaxation that would cost phase.
    assign gear_bypass = (gear != 2'd2) || snap_hold;
    assign prop_code   = gear_prop[gear];
    assign mode        = ctrl_rate;

    always_comb begin
        case (state)
            ST_GEAR, ST_CAL: begin
                dac_bypass = gear_bypass;
                kick       = gear_bypass ? 2'd0 : 2'd2;
            end
            ST_TRACK: begin
                dac_bypass = bypass;
                kick       = wide_kick ? 2'd2 : kick_select;
            end
            ST_IDLE, ST_FAIL: begin
                dac_bypass = bypass;
                kick       = 2'd0;
            end
            default: begin
                dac_bypass = 1'b1;
                kick       = 2'd0;
            end
        endcase
    end

    // add the digital proportional term and truncate to the DAC
    logic        prop_allowed;
    logic [13:0] ds_error;
    logic [13:0] ds_carry;
    logic [21:0] target_hold;
    logic [21:0] target_up;
    logic [21:0] target_down;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [22:0] target_pick;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [22:0] ds_sum;

    logic signed [14:0] snap_fraction;
    logic signed [23:0] snap_product;
    logic signed [23:0] snap_lead;

    assign snap_fraction = {acc[13], acc[13:0]};
    assign snap_lead     = (snapping && !snap_hold) ? snap_product : 24'sd0;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) snap_product <= 24'sd0;
        else            snap_product <= 24'(snap_fraction) * 24'(snap_gain);
    end

    assign prop_allowed = (state == ST_GEAR || state == ST_CAL) && !snapping;
    assign ds_carry     = snapping ? 14'h2000 : ds_error;
    assign target_hold  = clamp({2'b00, acc} + snap_lead);
    assign target_up    = clamp({2'b00, acc} + {6'd0, prop_code, 14'd0});
    assign target_down  = clamp({2'b00, acc} - {6'd0, prop_code, 14'd0});
    assign target_pick  = pick(prop_allowed && arriving_up, prop_allowed && arriving_down, {1'b0, target_up},
                               {1'b0, target_down}, {1'b0, target_hold});
    assign dac_target   = target_pick[21:0];
    assign ds_sum       = pick(prop_allowed && arriving_up, prop_allowed && arriving_down,
                               {1'b0, target_up} + {9'd0, ds_carry}, {1'b0, target_down} + {9'd0, ds_carry},
                               {1'b0, target_hold} + {9'd0, ds_carry});

    // the DAC input of the cycle before, for the mean of the bypassed gears
    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) target_last <= MID_SCALE;
        else            target_last <= dac_target;
    end

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            ds_error <= 14'd0;
            dac      <= 8'd128;
        end else if (restart || int_load || relock) begin
            ds_error <= 14'd0;
        end else begin
            ds_error <= ds_sum[13:0];
            dac      <= ds_sum[22] ? 8'd255 : ds_sum[21:14];
        end
    end

    // judge lock over two windows of 128 reference cycles
    logic        judging;
    logic [5:0]  window_timer;
    logic [8:0]  lock_count_start;
    logic [21:0] lock_acc_start;
    logic [8:0]  window_sum;
    logic [8:0]  pair_sum;
    logic        last_pass;
    logic [8:0]  last_sum;
    logic [8:0]  lock_count;
    logic [21:0] acc_move;
    logic        window_pass;
    logic [9:0]  both_sums;
    logic [9:0]  two_sums;
    logic        sum_inside;
    logic [8:0]  closing_sum;
    logic        window_quiet;

    // Windows already run in gear 3, whose loop differs from tracking only in
    // its integral gain, but lock asserts in tracking only.
    assign judging     = (state == ST_TRACK) || ((state == ST_GEAR) && (gear == 2'd2) && !snapping);
    assign pair_sum    = pair_up ? 9'd2 : pair_down ? -9'd2 : 9'd0;
    assign lock_count  = fb_count - lock_count_start;
    assign acc_move    = (acc >= lock_acc_start) ? acc - lock_acc_start : lock_acc_start - acc;
    assign window_pass = (lock_count == TARGET_COUNT) && (acc_move < {8'd2, 14'd0});
    assign two_sums    = both_sums + {pair_sum[8], pair_sum};
    assign closing_sum = window_sum + pair_sum;
    assign window_quiet = window_pass && ($signed(closing_sum) <= $signed(QUIET_SUM))
                          && ($signed(closing_sum) >= -$signed(QUIET_SUM));
    assign sum_inside  = ($signed(two_sums) <= $signed({2'b00, lock_sum_limit}))
                         && ($signed(two_sums) >= -$signed({2'b00, lock_sum_limit}));

    // watch for loss of lock
    logic [5:0]  slip;
    logic [5:0]  slip_next;
    logic        rail;

    assign slip_next = slip + fb_step - 6'd2;
    assign rail      = ((acc[21:14] == 8'd0) && (bank_code == 3'd7 || ctrl_manual))
                       || ((acc[21:14] == 8'd255) && (bank_code == 3'd0 || ctrl_manual));
    assign lock_lost = lock && (((slip_next[5] ? -slip_next : slip_next) >= 6'd2)
                                || (run > {1'b0, lol_run_limit, 2'b00}) || rail);

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            window_timer     <= 6'd0;
            lock_count_start <= 9'd0;
            lock_acc_start   <= MID_SCALE;
            window_sum       <= 9'd0;
            last_pass        <= 1'b0;
            settled          <= 1'b0;
            last_sum         <= 9'd0;
            both_sums        <= 10'd0;
            lock             <= 1'b0;
            lol              <= 1'b0;
            slip             <= 6'd0;
        end else if (restart) begin
            window_timer <= 6'd0;
            last_pass    <= 1'b0;
            settled      <= 1'b0;
            lock         <= 1'b0;
            lol          <= 1'b0;
        end else begin
            // accumulate fb against the reference since lock
            slip <= lock ? slip_next : 6'd0;

            if (lock_lost) begin
                lock <= 1'b0;
                lol  <= 1'b1;
            end

            // both_sums keeps window_sum plus last_sum, so that the lock test
            // adds only the newest pair
            if (!judging || lock_lost) begin
                window_timer     <= 6'd0;
                last_pass        <= 1'b0;
                settled          <= 1'b0;
                window_sum       <= 9'd0;
                both_sums        <= {last_sum[8], last_sum};
                lock_count_start <= fb_count;
                lock_acc_start   <= acc;
            end else if (window_timer == 6'd63) begin
                window_timer     <= 6'd0;
                window_sum       <= 9'd0;
                lock_count_start <= fb_count;
                lock_acc_start   <= acc;
                last_pass        <= window_pass;
                settled          <= window_quiet;
                last_sum         <= closing_sum;
                both_sums        <= {window_sum[8], window_sum} + {pair_sum[8], pair_sum};
                if (window_pass && last_pass && sum_inside && state == ST_TRACK) begin
                    lock <= 1'b1;
                    lol  <= 1'b0;
                end
            end else begin
                window_timer <= window_timer + 6'd1;
                window_sum   <= window_sum + pair_sum;
                both_sums    <= both_sums + {pair_sum[8], pair_sum};
            end
        end
    end

    // return the addressed register
    logic out_of_range;

    assign out_of_range = (acc[21:14] < DRIFT_LOW) || (acc[21:14] > DRIFT_HIGH);

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) begin
            rdata <= 16'd0;
        end else begin
            case (addr)
                ADDR_CTRL:       rdata <= {11'd0, ctrl_start_gear, ctrl_manual, ctrl_auto_relock,
                                           ctrl_rate, ctrl_enable};
                ADDR_GAIN:       rdata <= {1'b0, bypass, kick_select, gain};
                ADDR_LOCK:       rdata <= {lol_run_limit, lock_sum_limit};
                ADDR_OVR:        rdata <= {12'd0, ovr_bank, ovr_band};
                ADDR_OVR_INT_HI: rdata <= {8'd0, ovr_int_hi};
                ADDR_OVR_INT_LO: rdata <= {2'd0, ovr_int_lo};
                ADDR_GEAR:       rdata <= {gear_shift, gear_prop[2], gear_prop[1], gear_prop[0]};
                ADDR_CAL:        rdata <= {filter_cycles, 1'b0, step_expected};
                ADDR_STATUS:     rdata <= {1'b0, step_toggle, acquiring ? gear : 2'd0, state, bank_code, band,
                                           out_of_range,
                                           cal_fail, lol, lock};
                ADDR_DAC:        rdata <= acc[21:6];
                ADDR_STEP_UP:    rdata <= step_up;
                ADDR_STEP_DOWN:  rdata <= step_down;
                ADDR_COUNT:      rdata <= {7'd0, last_count};
                ADDR_TRIGGER_LOW:  rdata <= trigger_low;
                ADDR_TRIGGER_HIGH: rdata <= trigger_high;
                ADDR_CAL_LOW:      rdata <= {9'd0, step_expected_low};
                default:         rdata <= 16'd0;
            endcase
        end
    end

endmodule
