* Dual-band transformer-coupled QVCO

.subckt qvco i_p i_n q_p q_n v_int v_prop band bank2 bank1 bank0 vbp vdd vss

* drawn core, its heads and tap bias, and the coil set
XCORE i_p i_n q_p q_n g_i_p g_i_n g_q_p g_q_n sw_i_a sw_i_b sw_q_a sw_q_b ct_i ct_q
+ s_i_p s_i_n s_q_p s_q_n v_int v_prop band bank2 bank1 bank0 vdd vss qvco_core
XBIAS ct_i ct_q gt_i gt_q st_i st_q band vbp vdd vss qvco_bias
XCOILS i_p i_n ct_i q_p q_n ct_q g_i_p g_i_n gt_i g_q_p g_q_n gt_q sw_i_a sw_i_b sw_q_a sw_q_b
+ s_i_p s_i_n st_i s_q_p s_q_n st_q vss coils

.ends qvco
