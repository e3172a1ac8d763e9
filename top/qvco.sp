* Dual-band transformer-coupled QVCO

.subckt qvco i_p i_n q_p q_n v_int v_prop band bank2 bank1 bank0 vbp vdd vss

* drawn core and coil set
XCORE i_p i_n q_p q_n g_i_p g_i_n g_q_p g_q_n sw_i_a sw_i_b sw_q_a sw_q_b ct_i ct_q gt_i gt_q
+ s_i_p s_i_n s_q_p s_q_n st_i st_q v_int v_prop band bank2 bank1 bank0 vbp vdd vss qvco_core
XCOILS i_p i_n ct_i q_p q_n ct_q g_i_p g_i_n gt_i g_q_p g_q_n gt_q sw_i_a sw_i_b sw_q_a sw_q_b
+ s_i_p s_i_n st_i s_q_p s_q_n st_q vss coils

* core to coil routing
CWIP i_p vss 10f $ wire
CWIN i_n vss 10f $ wire
CWQP q_p vss 10f $ wire
CWQN q_n vss 10f $ wire
CWGIP g_i_p vss 5f $ wire
CWGIN g_i_n vss 5f $ wire
CWGQP g_q_p vss 5f $ wire
CWGQN g_q_n vss 5f $ wire
CWSIA sw_i_a vss 5f $ wire
CWSIB sw_i_b vss 5f $ wire
CWSQA sw_q_a vss 5f $ wire
CWSQB sw_q_b vss 5f $ wire
.ends qvco
