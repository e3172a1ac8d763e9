// Integral path and DAC modulator

module pll_integral
    import pll_ctrl_pkg::*;
(
    input  logic        clk_logic,
    input  logic        rst_int_n,
    input  logic        restart,
    input  logic        relock,
    input  logic        int_load,
    input  state_t      state,
    input  logic [1:0]  gear,
    input  logic        snap,
    input  logic        snapping,
    input  logic        snap_hold,
    input  logic        wide_kick,
    input  logic        band,
    input  logic [21:0] acc,
    input  logic        arriving_up,
    input  logic        arriving_down,
    input  logic        pair_up,
    input  logic        pair_down,
    input  logic        decision_changed,
    input  logic [10:0] run,
    input  logic [3:0]  fb_step,
    input  logic        ctrl_manual,
    input  logic [11:0] gain,
    input  logic [3:0]  gear_shift,
    input  logic [3:0]  gear_prop_first,
    input  logic [3:0]  gear_prop_second,
    input  logic [3:0]  gear_prop_third,
    input  logic signed [9:0] snap_gain,
    input  logic [1:0]  kick_select,
    input  logic        bypass,
    output logic [21:0] acc_steered,
    output logic [5:0]  calm,
    output logic        wild,
    output logic [21:0] target_last,
    output logic [7:0]  dac,
    output logic        dac_bypass,
    output logic [1:0]  kick
);

    logic acquiring;

    assign acquiring = (state == ST_GEAR) || (state == ST_CAL);

    // pick the integral gain of the running step
    // Tracking's first microsecond at the 0.2 ps kick runs at twice GAIN, which
    // keeps the integral zero where GAIN puts it with the 0.1 ps kick. Gear 3
    // runs at twice its manual-start gain in automatic mode, which halves the
    // time that it takes to remove the error of gear 2's mean; a manual start
    // keeps the gain that the loop bench starts from.
    logic [3:0]  gear_drop;
    logic [21:0] integral_gain;

    assign gear_drop = (gear == 2'd0) ? 4'd0 : (gear == 2'd1) ? 4'd1 : ctrl_manual ? 4'd7 : 4'd6;

    // scale tracking to the band
    // GAIN and the kick settings are sized in the 3.75 GHz band. In the
    // 3.125 GHz band K_prop and the DAC step are both about half as large,
    // so tracking there takes twice the integral gain and one more kick
    // unit. The integral zero stays where it is in the other band, and the
    // integral can follow that band's steeper temperature drift.
    logic [1:0]  track_kick;
    logic [21:0] track_gain;

    assign track_kick = wide_kick ? 2'd2 : kick_select;
    assign track_gain = {10'd0, gain} << ({1'b0, wide_kick} + {1'b0, !band});

    always_comb begin
        case (state)
            ST_GEAR, ST_CAL: integral_gain = 22'd1 << (gear_shift - gear_drop);
            ST_TRACK:        integral_gain = track_gain;
            default:         integral_gain = 22'd0;
        endcase
    end

    // steer the integral by a fixed step on each cycle slip while acquiring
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

    assign gear_slip_next = gear_slip + fb_step - 4'd2;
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
    /* verilator lint_off UNUSEDSIGNAL */
    logic [22:0] steered_pick;
    /* verilator lint_on UNUSEDSIGNAL */

    assign steered_pick = pick(arriving_up, arriving_down, {1'b0, saturate(steered + {1'b0, integral_gain, 1'b0})},
                               {1'b0, saturate(steered - {1'b0, integral_gain, 1'b0})}, {1'b0, saturate(steered)});
    assign acc_steered  = steered_pick[21:0];

    // The slip, crawl and calm counts clear on the first cycle out of
    // acquisition and then stand, so their clock stops a cycle later.
    logic was_acquiring;
    logic count_clock;

    always_ff @(posedge clk_logic or negedge rst_int_n) begin
        if (!rst_int_n) was_acquiring <= 1'b0;
        else            was_acquiring <= acquiring;
    end

    pll_clock_gate count_gate (.clk(clk_logic), .rst_n(rst_int_n),
                               .enable(acquiring || was_acquiring), .gated(count_clock));

    always_ff @(posedge count_clock or negedge rst_int_n) begin
        if (!rst_int_n)                                gear_slip <= 4'd0;
        else if (!acquiring || steer_up || steer_down) gear_slip <= 4'd0;
        else                                           gear_slip <= gear_slip_next;
    end

    // A long run of equal decisions without a slip means that the proportional
    // term barely holds the frequency error, so that error gets half a steer.
    // A run also comes from pulling in a large phase error, and a full steer
    // there would overshoot.
    always_ff @(posedge count_clock or negedge rst_int_n) begin
        if (!rst_int_n)                                                    crawl <= 6'd0;
        else if (!acquiring || decision_changed || steer_up || steer_down) crawl <= 6'd0;
        else                                                               crawl <= crawl + 6'd1;
    end

    // count cycles since the last slip or long run of equal decisions
    assign wild = !acquiring || steer_up || steer_down || (run > CALM_RUN);

    always_ff @(posedge count_clock or negedge rst_int_n) begin
        if (!rst_int_n)         calm <= 6'd0;
        else if (wild)          calm <= 6'd0;
        else if (calm != 6'h3f) calm <= calm + 6'd1;
    end

    // drive the loop settings of each step
    // After the second gear the DAC filter stays bypassed for SNAP_HOLD cycles,
    // the last three of them at the rounded integral, so that its capacitor
    // starts from that code and not from one with the proportional term, whose
    // bypassed output still settles. The first filtered cycle then drives the
    // capacitor from the rounded code with the rounding error times the filter
    // time constant, which charges it to the integral in one cycle instead of
    // a slow relaxation that would cost phase.
    logic       gear_bypass;
    logic [3:0] prop_code;

    assign gear_bypass = (gear != 2'd2) || snap_hold;
    assign prop_code   = (gear == 2'd0) ? gear_prop_first : (gear == 2'd1) ? gear_prop_second : gear_prop_third;

    always_comb begin
        case (state)
            ST_GEAR, ST_CAL: begin
                dac_bypass = gear_bypass;
                kick       = gear_bypass ? 2'd0 : 2'd2;
            end
            ST_TRACK: begin
                dac_bypass = bypass;
                kick       = (band || track_kick == 2'd0 || track_kick == 2'd3) ? track_kick : track_kick + 2'd1;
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

    // multiply the fraction for the snap while the last gear starts
    logic signed [14:0] snap_fraction;
    logic signed [23:0] snap_product;
    logic signed [23:0] snap_lead;
    logic               snap_enable;
    logic               snap_clock;

    assign snap_fraction = {acc[13], acc[13:0]};
    assign snap_lead     = (snapping && !snap_hold) ? snap_product : 24'sd0;

    assign snap_enable = (state == ST_GEAR) && snap;

    pll_clock_gate snap_gate (.clk(clk_logic), .rst_n(rst_int_n), .enable(snap_enable), .gated(snap_clock));

    always_ff @(posedge snap_clock or negedge rst_int_n) begin
        if (!rst_int_n) snap_product <= 24'sd0;
        else            snap_product <= 24'(snap_fraction) * 24'(snap_gain);
    end

    // add the digital proportional term and truncate to the DAC
    logic        prop_allowed;
    logic [13:0] ds_error;
    logic [13:0] ds_carry;
    logic [21:0] target_hold;
    logic [21:0] target_up;
    logic [21:0] target_down;
    logic [21:0] dac_target;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [22:0] target_pick;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [22:0] ds_sum;

    assign prop_allowed = acquiring && !snapping;
    assign ds_carry     = snapping ? 14'h2000 : ds_error;
    assign target_hold  = saturate({2'b00, acc} + snap_lead);
    assign target_up    = saturate({2'b00, acc} + {6'd0, prop_code, 14'd0});
    assign target_down  = saturate({2'b00, acc} - {6'd0, prop_code, 14'd0});
    assign target_pick  = pick(prop_allowed && arriving_up, prop_allowed && arriving_down, {1'b0, target_up},
                               {1'b0, target_down}, {1'b0, target_hold});
    assign dac_target   = target_pick[21:0];
    assign ds_sum       = pick(prop_allowed && arriving_up, prop_allowed && arriving_down,
                               {1'b0, target_up} + {9'd0, ds_carry}, {1'b0, target_down} + {9'd0, ds_carry},
                               {1'b0, target_hold} + {9'd0, ds_carry});

    // The mean of the bypassed gears reads the DAC input of the cycle before,
    // and only while acquiring.
    logic target_clock;

    pll_clock_gate target_gate (.clk(clk_logic), .rst_n(rst_int_n), .enable(acquiring), .gated(target_clock));

    always_ff @(posedge target_clock or negedge rst_int_n) begin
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

endmodule
