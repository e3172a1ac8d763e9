* model bench: noise of the oscillator core at points of its cycle
* core_noise.inc holds, for each point ph = 1 to 8, the voltage of every core port sampled from the
* oscillator run (hold_NAME), the control voltages and codes, and .temp

.include corner.inc
.include core_noise.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vband band 0 {band*vdd}
Vbank2 bank2 0 {b2*vdd}
Vbank1 bank1 0 {b1*vdd}
Vbank0 bank0 0 {b0*vdd}
Vint v_int 0 {v_int}
Vprop v_prop 0 {v_prop}
Vvbp vbp 0 {hold_vbp}

* core, heads and coil set as in the qvco assembly
Xcore d_i_p d_i_n d_q_p d_q_n g_i_p g_i_n g_q_p g_q_n sw_i_a sw_i_b sw_q_a sw_q_b ct_i ct_q
+ s_i_p s_i_n s_q_p s_q_n v_int v_prop band bank2 bank1 bank0 vdd vss qvco_core
Xbias ct_i ct_q gt_i gt_q st_i st_q band vbp vdd vss qvco_bias
Xcoils d_i_p d_i_n ct_i d_q_p d_q_n ct_q g_i_p g_i_n gt_i g_q_p g_q_n gt_q sw_i_a sw_i_b sw_q_a sw_q_b
+ s_i_p s_i_n st_i s_q_p s_q_n st_q vss coils

* every port held at its sampled voltage
Vh_d_i_p d_i_p 0 DC {hold_d_i_p} AC 1
Vh_d_i_n d_i_n 0 {hold_d_i_n}
Vh_d_q_p d_q_p 0 {hold_d_q_p}
Vh_d_q_n d_q_n 0 {hold_d_q_n}
Vh_g_i_p g_i_p 0 {hold_g_i_p}
Vh_g_i_n g_i_n 0 {hold_g_i_n}
Vh_g_q_p g_q_p 0 {hold_g_q_p}
Vh_g_q_n g_q_n 0 {hold_g_q_n}
Vh_sw_i_a sw_i_a 0 {hold_sw_i_a}
Vh_sw_i_b sw_i_b 0 {hold_sw_i_b}
Vh_sw_q_a sw_q_a 0 {hold_sw_q_a}
Vh_sw_q_b sw_q_b 0 {hold_sw_q_b}
Vh_ct_i ct_i 0 {hold_ct_i}
Vh_ct_q ct_q 0 {hold_ct_q}
Vh_gt_i gt_i 0 {hold_gt_i}
Vh_gt_q gt_q 0 {hold_gt_q}
Vh_s_i_p s_i_p 0 {hold_s_i_p}
Vh_s_i_n s_i_n 0 {hold_s_i_n}
Vh_s_q_p s_q_p 0 {hold_s_q_p}
Vh_s_q_n s_q_n 0 {hold_s_q_n}
Vh_st_i st_i 0 {hold_st_i}
Vh_st_q st_q 0 {hold_st_q}

* differential noise current into the I drains, as a voltage
Bsense sense 0 V=i(Vh_d_i_p)-i(Vh_d_i_n)

.options sparse

.control
foreach point 1 2 3 4 5 6 7 8
  alterparam ph=$point
  reset
  noise v(sense) Vh_d_i_p dec 4 1k 20g
  setplot previous
  wrdata core_noise_{$point}.txt onoise_spectrum
  setplot const
end
.endc
.end
