* QVCO at one band, bank code and tuning point

* Corner, cells and the values of this run. qvco.py writes params.sp beside the deck
* (header, netlist, load blocks, .param lines, and .ic, .temp or the tank shunts when used).
.include params.sp

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vbn vbp vmid vdd vss bias

* codes and tuning voltages
Vband band 0 {vdd*band}
Vbank2 bank2 0 {vdd*bank2}
Vbank1 bank1 0 {vdd*bank1}
Vbank0 bank0 0 {vdd*bank0}
Vint v_int 0 {v_int}
Vprop v_prop 0 {v_prop}

* oscillator with the divider, its dummy and the output buffers on the tanks
Xosc v_int v_prop i_p i_n q_p q_n div2 ck_i_p ck_i_n ck_q_p ck_q_n vbn vbp band bank2 bank1 bank0 vdd vss oscillator
Cdiv2 div2 0 5f
Cck_i_p ck_i_p 0 100f
Cck_i_n ck_i_n 0 100f
Cck_q_p ck_q_p 0 100f
Cck_q_n ck_q_n 0 100f

* Every run starts from the operating point with one 8 ps impulse into i_p. It is short
* against a cycle and excites I alone, which is an equal sum of the mode in which I leads Q
* and the mode in which it lags, so it favours neither. Without it the tanks start from
* numerical noise, and the start time depends on the solver.
Ikick 0 i_p pulse(0 {kick} 0.1n 2p 2p 6p 1)

.options method=trap
.save v(i_p) v(i_n) v(q_p) v(q_n) v(ck_i_p) v(ck_i_n) v(ck_q_p) v(ck_q_n)
.tran {step} {stop} {start} {step}
.control
run
wrdata oscillator.txt v(i_p) v(i_n) v(q_p) v(q_n) v(ck_i_p) v(ck_i_n) v(ck_q_p) v(ck_q_n)
.endc
.end
