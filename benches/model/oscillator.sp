* model bench: loaded oscillator tuning, proportional gain, bank step and impulse sensitivity
* corner.inc holds the corner's header and cells, oscillator.inc the inputs of this run:
* .temp, band, mode, bank bits (b2 b1 b0, then u2 u1 u0 for the step), v_prop rest, time step,
* nominal period, kick current and count (kicks = 0 leaves the kicks out), prop_step, free-running settle time, v_int edge, stop

.include corner.inc
.include oscillator.inc

* segment times
.param spacing=3.382 half=8n t_kick={settle} t_square={t_kick+(kicks>0)*(kicks*spacing+12)*period}
.param t_ramp={t_square+(kicks>0)*3*half}
.param t_top={t_ramp+9n} t_bottom={t_ramp+20n} t_ramp_end={t_ramp+22n} t_bank={t_ramp+24n}

* supplies and logic levels
Vdd vdd 0 {vdd}
Vss vss 0 0
Vband band 0 {band*vdd}
Vmode mode 0 {mode*vdd}
Vbank2 bank2 0 PWL(0 {b2*vdd} {t_bank} {b2*vdd} {t_bank+0.1n} {u2*vdd})
Vbank1 bank1 0 PWL(0 {b1*vdd} {t_bank} {b1*vdd} {t_bank+0.1n} {u1*vdd})
Vbank0 bank0 0 PWL(0 {b0*vdd} {t_bank} {b0*vdd} {t_bank+0.1n} {u0*vdd})

* bias of its own
Xbias vbn vbp vmid vdd vss bias

* control voltages: v_prop toggled by prop_step for three halves of 8 ns, each read over a whole reference
* period once it settles, then v_int driven to each rail and back, so that the varactors, which follow it
* with a lag of some nanoseconds, see all of 0.3 to 1.5 V
Vint v_int 0 PWL(0 0.9 {t_ramp} 0.9 {t_ramp+edge} {vdd} {t_top} {vdd} {t_top+edge} 0 {t_bottom} 0
+ {t_bottom+edge} 0.9)
Vprop v_prop 0 PWL(0 {rest} {t_square} {rest}
+ {t_square+50p} {rest+prop_step} {t_square+half} {rest+prop_step}
+ {t_square+half+50p} {rest-prop_step} {t_square+2*half} {rest-prop_step}
+ {t_square+2*half+50p} {rest+prop_step} {t_square+3*half} {rest+prop_step}
+ {t_square+3*half+50p} {rest})

* oscillator with its dividers and buffers, loaded as in the loop
Xchain v_int v_prop i_p i_n q_p q_n fb fb_b div2 ck_i_p ck_i_n ck_q_p ck_q_n vbn vbp band mode bank2 bank1 bank0
+ vdd vss oscillator_chain
Cload_fb fb 0 15f
Cload_fb_b fb_b 0 15f
Cload_i_p ck_i_p 0 100f
Cload_i_n ck_i_n 0 100f
Cload_q_p ck_q_p 0 100f
Cload_q_n ck_q_n 0 100f

* small charge kicks into i_p after eight free cycles, alternately positive and negative so that a
* drift of the oscillator can't pass for the mean sensitivity; the spacing walks the phase round the cycle
Vshape_up shape_up 0 PULSE(0 1 {t_kick+8*period+(kicks==0)} 20p 20p 10p {2*spacing*period} {kicks/2})
Vshape_down shape_down 0 PULSE(0 1 {t_kick+(8+spacing)*period+(kicks==0)} 20p 20p 10p {2*spacing*period} {kicks/2})
Rshape_up shape_up 0 1k
Rshape_down shape_down 0 1k
Bkick 0 i_p I={kick_current}*(v(shape_up)-v(shape_down))

.ic v(i_p)=1.45 v(i_n)=0.95
.options method=trap klu
.tran {step} {stop} 0 {step}

.control
run
wrdata oscillator.txt v(i_p) v(i_n) v(q_p) v(q_n) v(fb) v(fb_b) v(xchain.xfeedback.ck) v(div2) v(v_int) v(v_prop)
wrdata oscillator_core.txt v(i_p) v(i_n) v(q_p) v(q_n)
+ v(xchain.xoscillator.xqvco.g_i_p) v(xchain.xoscillator.xqvco.g_i_n) v(xchain.xoscillator.xqvco.g_q_p)
+ v(xchain.xoscillator.xqvco.g_q_n) v(xchain.xoscillator.xqvco.sw_i_a) v(xchain.xoscillator.xqvco.sw_i_b)
+ v(xchain.xoscillator.xqvco.sw_q_a) v(xchain.xoscillator.xqvco.sw_q_b) v(xchain.xoscillator.xqvco.ct_i)
+ v(xchain.xoscillator.xqvco.ct_q) v(xchain.xoscillator.xqvco.gt_i) v(xchain.xoscillator.xqvco.gt_q)
+ v(xchain.xoscillator.xqvco.s_i_p) v(xchain.xoscillator.xqvco.s_i_n) v(xchain.xoscillator.xqvco.s_q_p)
+ v(xchain.xoscillator.xqvco.s_q_n) v(xchain.xoscillator.xqvco.st_i) v(xchain.xoscillator.xqvco.st_q)
+ v(vbp) v(xchain.xoscillator.band_k) v(xchain.xoscillator.bank_2) v(xchain.xoscillator.bank_1)
+ v(xchain.xoscillator.bank_0)
.endc
.end
