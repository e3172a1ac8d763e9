* Oscillator frequency at one v_prop

* The spur bench writes params.sp beside the deck: the corner, the cells and
* the value of every parameter below.
.include params.sp

* supplies and codes
Vdd vdd 0 {vsup}
Vss vss 0 0
Vband band 0 {band_level}
Vbank2 bank2 0 {bank2_level}
Vbank1 bank1 0 {bank1_level}
Vbank0 bank0 0 {bank0_level}
Xbias vbn vbp vmid vdd vss bias

* control voltages
Vint v_int 0 {v_int}
Vprop v_prop 0 {v_prop}

* oscillator with its divider and output buffers, loaded as in the loop
Xoscillator v_int v_prop i_p i_n q_p q_n div2 ck_i_p ck_i_n ck_q_p ck_q_n vbn vbp band bank2 bank1 bank0 vdd vss oscillator
Cload_div2 div2 0 5f
Cload_ip ck_i_p 0 100f
Cload_in ck_i_n 0 100f
Cload_qp ck_q_p 0 100f
Cload_qn ck_q_n 0 100f

.ic v(i_p)={tank+0.05} v(i_n)={tank-0.05}
.options method=trap klu
.tran {first_step} {stop} 0 {max_step}

.control
run
wrdata oscillator.txt v(i_p) v(i_n)
.endc
.end
