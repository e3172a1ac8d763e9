// PLL control constants

package pll_ctrl_pkg;

    // register addresses
    localparam logic [3:0] ADDR_CTRL         = 4'h0;
    localparam logic [3:0] ADDR_GAIN         = 4'h1;
    localparam logic [3:0] ADDR_LOCK         = 4'h2;
    localparam logic [3:0] ADDR_OVR          = 4'h3;
    localparam logic [3:0] ADDR_OVR_INT_HI   = 4'h4;
    localparam logic [3:0] ADDR_OVR_INT_LO   = 4'h5;
    localparam logic [3:0] ADDR_GEAR         = 4'h6;
    localparam logic [3:0] ADDR_CAL          = 4'h7;
    localparam logic [3:0] ADDR_STATUS       = 4'h8;
    localparam logic [3:0] ADDR_DAC          = 4'h9;
    localparam logic [3:0] ADDR_STEP_UP      = 4'hA;
    localparam logic [3:0] ADDR_STEP_DOWN    = 4'hB;
    localparam logic [3:0] ADDR_COUNT        = 4'hC;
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
    // cycles that the DAC filter stays bypassed on entering gear 3: the bypassed output
    // takes about three logic cycles to settle on the cores' v_int ports, and the DAC code
    // reaches its register one cycle after the bypass
    localparam logic [8:0]  SNAP_HOLD        = 9'd4;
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

    // what the search writes into the sequencer
    typedef struct packed {
        state_t     state;
        logic       timer_clear;
        logic       band_write;
        logic       band;
        logic       bank_write;
        logic [2:0] bank;
        logic       acc_mid;
        logic       fail;
        logic       done;
    } search_write_t;

    // the means and choices that acquisition and calibration hand the sequencer
    typedef struct packed {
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
    } choice_t;

    // what a step calibration's end writes into the sequencer
    typedef struct packed {
        logic        lands;
        logic [1:0]  gear;
        logic        scale_measured;
        logic [15:0] kept_integral;
        logic        homing_write;
        logic        homing;
        logic        phase_write;
        cal_t        cal_phase;
        logic        kept_up_write;
        logic        kept_up;
        logic [2:0]  bank;
        logic [21:0] acc;
        logic        up_pair_write;
        logic [31:0] up_pair;
        logic        down_pair_write;
        logic [31:0] down_pair;
    } step_write_t;

    // hold a 24-bit sum of the integral at both rails
    function automatic logic [21:0] saturate(input logic [23:0] sum);
        if (sum[23])      return 22'd0;
        else if (sum[22]) return {22{1'b1}};
        else              return sum[21:0];
    endfunction

    // add a signed step difference in 2^-8 codes, saturating at both rails
    function automatic logic [21:0] add_step(input logic [21:0] base, input logic [15:0] difference);
        return saturate({2'b00, base} + {{2{difference[15]}}, difference, 6'd0});
    endfunction

    function automatic logic [21:0] distance(input logic [21:0] value);
        return (value >= MID_SCALE) ? value - MID_SCALE : MID_SCALE - value;
    endfunction

    // Select by AND and OR, so that synthesis keeps an adder for each case
    // instead of sharing one behind a multiplexer of the late pair.
    function automatic logic [22:0] pick(input logic up, input logic down, input logic [22:0] when_up,
                                         input logic [22:0] when_down, input logic [22:0] otherwise);
        return ({23{up}} & when_up) | ({23{down}} & when_down) | ({23{!up && !down}} & otherwise);
    endfunction

    // the same for one choice of two
    function automatic logic [21:0] either(input logic first, input logic [21:0] when_first,
                                           input logic [21:0] otherwise);
        return ({22{first}} & when_first) | ({22{!first}} & otherwise);
    endfunction

endpackage
