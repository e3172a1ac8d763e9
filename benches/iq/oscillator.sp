* Loaded oscillator for the I/Q accuracy bench

.include ../../top/qvco.sp
.include ../../top/qpll.sp

* Power and bias the oscillator
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vbn vbp vmid vdd vss bias

* Drive the band and bank code through the kit buffers
Vband band 0 {vdd*band}
Vbank2 bank2 0 {vdd*floor(bank/4)}
Vbank1 bank1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vbank0 bank0 0 {vdd*(bank-2*floor(bank/2))}

* Hold v_int mid-range and v_prop at the rest level of its leak
Vint v_int 0 {v_int}
Vprop v_prop 0 {vdd/2}

* Place the oscillator with the first divider, the dummy and the output buffers
Xosc v_int v_prop i_p i_n q_p q_n div2 ck_i_p ck_i_n ck_q_p ck_q_n
+ vbn vbp band bank2 bank1 bank0 vdd vss oscillator

* Load each output pin
Cload_ip ck_i_p 0 100f
Cload_in ck_i_n 0 100f
Cload_qp ck_q_p 0 100f
Cload_qn ck_q_n 0 100f

* Load div2 with the input of tspc_div (2.4 fF) and its wire (10 fF) rather than
* with the divider. The floating nodes of the TSPC stages keep the operating point
* from converging in some mismatch samples, and the CML latches keep the divider
* off the tank.
Cload_div2 div2 0 12.4f

* Start both tanks at their running common mode and kick each one differentially
* for 60 ps, the same on both, so that neither mode is favoured and the intended
* one grows on its own. Started from the operating point instead, the tap moves at
* start-up and the varactor groups take about 25 ns to recharge through their bias
* resistors, while the phase drifts with them. Note that the kick is a current,
* because a differential .ic drives its voltage through the windings in the
* operating point, which then fails in some mismatch samples.
.ic v(i_p)={tank_dc} v(i_n)={tank_dc} v(q_p)={tank_dc} v(q_n)={tank_dc}
Ikick_i i_n i_p PULSE(0 {kick} 0 20p 20p 40p 1)
Ikick_q q_n q_p PULSE(0 {kick} 0 20p 20p 40p 1)

* Tighten reltol, because at the default a varactor's Newton step overshoots at the end of the
* kick in some mismatch samples at ss on the extracted core.
.options method=trap klu reltol=1e-4
.tran {step/first_share} {stop} 0 {step}

.control
run
wrdata iq_waves.txt v(ck_i_p) v(ck_i_n) v(ck_q_p) v(ck_q_n) v(div2) v(i_p) v(i_n)
.endc
