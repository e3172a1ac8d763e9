* model bench: bypassed DAC output on the cores' v_int ports under a toggling code
* dac_bypass.inc holds .temp, tank, rest, stop and the logic's code bits d7 to d0 and bypass, each with
* real edges; control_load.inc holds the varactor network of qvco_core

.include corner.inc
.include control_load.inc
.include dac_bypass.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtank tank 0 {tank}
Vrest v_prop 0 {rest}

* logic outputs through kit buffers, as qpll_loop wires them
Xbuffer_d7 d7 vss vss vdd vdd dac_7 sky130_fd_sc_hd__buf_2
Xbuffer_d6 d6 vss vss vdd vdd dac_6 sky130_fd_sc_hd__buf_2
Xbuffer_d5 d5 vss vss vdd vdd dac_5 sky130_fd_sc_hd__buf_2
Xbuffer_d4 d4 vss vss vdd vdd dac_4 sky130_fd_sc_hd__buf_2
Xbuffer_d3 d3 vss vss vdd vdd dac_3 sky130_fd_sc_hd__buf_2
Xbuffer_d2 d2 vss vss vdd vdd dac_2 sky130_fd_sc_hd__buf_2
Xbuffer_d1 d1 vss vss vdd vdd dac_1 sky130_fd_sc_hd__buf_2
Xbuffer_d0 d0 vss vss vdd vdd dac_0 sky130_fd_sc_hd__buf_2
Xbuffer_bypass bypass vss vss vdd vdd dac_bypass sky130_fd_sc_hd__buf_2
Xdac dac_7 dac_6 dac_5 dac_4 dac_3 dac_2 dac_1 dac_0 dac_bypass v_int vdd vss dac
Xload v_int v_prop tank vdd vss control_load
Cw_v_int v_int vss 30f

.options method=trap
.tran 50p {stop} 0 50p

.control
run
wrdata dac_bypass.txt v(v_int)
.endc
.end
