* QVCO tank loss with the current heads off

* Corner, cells and the values of this run, as for oscillator.sp, with f_tank
.include params.sp

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vbn vbp_bias vmid vdd vss bias

* Hold vbp at the supply to turn the PMOS heads off. The pairs then carry no current
* and add no gain, while the divider and the output buffers keep their own bias from vbn.
Vbp vbp 0 {vdd}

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

* one ampere of differential current into the I tank
Itank i_n i_p dc 0 ac 1

* Go straight to gmin stepping for the operating point. Plain Newton from zero drives
* a kit varactor's cosh() out of range at some corners, and ngspice logs that as an error.
.options noopiter

* Sweep 1 % either side of f_tank, because wrdata needs two rows or more
.ac lin 3 {0.99*f_tank} {1.01*f_tank}
.control
run
wrdata tank_loss.txt real(v(i_p)-v(i_n)) imag(v(i_p)-v(i_n))
.endc
.end
