// Loop bench logic with a preset state
`timescale 1ps / 1ps

module loop_logic (
    input  logic [26:0] in_vec,
    output logic [26:0] out_vec
);

    pll_ctrl_cosim cosim (.in_vec(in_vec), .out_vec(out_vec));

    // Hold the preset state from time zero instead of writing it over the
    // register port: the writes take about 90 ns, and the DAC filter would move
    // by a good part of a code in that time. The operating point then sees the
    // preset code too. Release it only after rst_n rises as ngspice delivers it,
    // because that first value arrives after time zero and would reset it.
    initial begin
        force cosim.logic_core.rst_sync         = 2'b11;
        force cosim.logic_core.ctrl_enable      = 1'b1;
        force cosim.logic_core.ctrl_rate        = `PRESET_RATE;
        force cosim.logic_core.ctrl_manual      = 1'b1;
        force cosim.logic_core.ctrl_auto_relock = 1'b0;
        force cosim.logic_core.gain             = `PRESET_GAIN;
        force cosim.logic_core.kick_select      = `PRESET_KICK;
        force cosim.logic_core.bypass           = 1'b0;
        force cosim.logic_core.ovr_band         = `PRESET_BAND;
        force cosim.logic_core.ovr_bank         = `PRESET_BANK;
        force cosim.logic_core.band             = `PRESET_BAND;
        force cosim.logic_core.bank             = `PRESET_BANK;
        force cosim.logic_core.ovr_int_hi       = `PRESET_INTEGRAL >> 14;
        force cosim.logic_core.ovr_int_lo       = `PRESET_INTEGRAL & 14'h3fff;
        force cosim.logic_core.acc              = `PRESET_INTEGRAL;
        force cosim.logic_core.ds_error         = 14'd0;
        force cosim.logic_core.dac              = `PRESET_INTEGRAL >> 14;
        @(posedge in_vec[25]);
        #1;
        release cosim.logic_core.rst_sync;
        release cosim.logic_core.ctrl_enable;
        release cosim.logic_core.ctrl_rate;
        release cosim.logic_core.ctrl_manual;
        release cosim.logic_core.ctrl_auto_relock;
        release cosim.logic_core.gain;
        release cosim.logic_core.kick_select;
        release cosim.logic_core.bypass;
        release cosim.logic_core.ovr_band;
        release cosim.logic_core.ovr_bank;
        release cosim.logic_core.band;
        release cosim.logic_core.bank;
        release cosim.logic_core.ovr_int_hi;
        release cosim.logic_core.ovr_int_lo;
        release cosim.logic_core.acc;
        release cosim.logic_core.ds_error;
        release cosim.logic_core.dac;
    end

endmodule
