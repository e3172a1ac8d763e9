* Dual-band transformer-coupled QVCO

.subckt qvco i_p i_n q_p q_n v_int v_prop band bank2 bank1 bank0 vbp vdd vss

* drawn core, its heads and tap bias, and the coil set
XCORE i_p i_n q_p q_n g_i_p g_i_n g_q_p g_q_n sw_i_a sw_i_b sw_q_a sw_q_b ct_i ct_q
+ s_i_p s_i_n s_q_p s_q_n v_int v_prop band bank2 bank1 bank0 vdd vss qvco_core
XBIAS ct_i ct_q gt_i gt_q st_i st_q band vbp vdd vss qvco_bias
XCOILS i_p i_n ct_i q_p q_n ct_q g_i_p g_i_n gt_i g_q_p g_q_n gt_q sw_i_a sw_i_b sw_q_a sw_q_b
+ s_i_p s_i_n st_i s_q_p s_q_n st_q vss coils

* Tank allowance until the core is drawn
* Each tank node carries 5 % of its tank's capacitance, wire included, because extraction will
* add about that much. The extracted core replaces these capacitors.
CWIP i_p vss 29f $ 5 % of 580 fF
CWIN i_n vss 29f $ 5 % of 580 fF
CWQP q_p vss 29f $ 5 % of 580 fF
CWQN q_n vss 29f $ 5 % of 580 fF
CWGIP g_i_p vss 13f $ 5 % of 270 fF
CWGIN g_i_n vss 13f $ 5 % of 270 fF
CWGQP g_q_p vss 13f $ 5 % of 270 fF
CWGQN g_q_n vss 13f $ 5 % of 270 fF
CWSIA sw_i_a vss 8f $ 5 % of 170 fF
CWSIB sw_i_b vss 8f $ 5 % of 170 fF
CWSQA sw_q_a vss 8f $ 5 % of 170 fF
CWSQB sw_q_b vss 8f $ 5 % of 170 fF
CWSIP s_i_p vss 100f $ 5 % of 2 pF
CWSIN s_i_n vss 100f $ 5 % of 2 pF
CWSQP s_q_p vss 100f $ 5 % of 2 pF
CWSQN s_q_n vss 100f $ 5 % of 2 pF
.ends qvco
