* Loaded oscillator and feedback divider at one control point
.include params.sp

* supplies and settings
Vdd vdd 0 {vdd}
Vss vss 0 0
Vband band 0 {vdd*band}
Vmode mode 0 {vdd*mode}
Vbank2 bank2 0 {vdd*bit(bank,2)}
Vbank1 bank1 0 {vdd*bit(bank,1)}
Vbank0 bank0 0 {vdd*bit(bank,0)}
Xbias vbn vbp vmid vdd vss bias

* control voltages
Vint vi 0 {v_int}
Vprop vp 0 {v_prop}

* oscillator with the divider chain, loaded as in the loop
Xchain vi vp i_p i_n q_p q_n fb fb_b div2 ck_i_p ck_i_n ck_q_p ck_q_n
+ vbn vbp band mode bank2 bank1 bank0 vdd vss oscillator_chain
Cload_fb fb 0 15f
Cload_fb_b fb_b 0 15f
Cload_i_p ck_i_p 0 100f
Cload_i_n ck_i_n 0 100f
Cload_q_p ck_q_p 0 100f
Cload_q_n ck_q_n 0 100f

.options method=trap klu
.tran {first_step} {stop} {window_start} {max_step}
.control
run
set filetype=binary
write oscillator.raw
.endc
.end
