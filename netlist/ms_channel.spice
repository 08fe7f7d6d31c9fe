* ms_channel

.subckt ms_channel VDDH VDDL VSS IBIAS VMID ELEC
+ RST_N CLK STIM CAL_EN CATH_CODE_7 CATH_CODE_6 CATH_CODE_5 CATH_CODE_4 CATH_CODE_3 CATH_CODE_2 CATH_CODE_1
+ CATH_CODE_0 ANOD_CODE_7 ANOD_CODE_6 ANOD_CODE_5 ANOD_CODE_4 ANOD_CODE_3 ANOD_CODE_2 ANOD_CODE_1 ANOD_CODE_0
+ PW_7 PW_6 PW_5 PW_4 PW_3 PW_2 PW_1 PW_0 IPG_7 IPG_6 IPG_5 IPG_4 IPG_3 IPG_2 IPG_1 IPG_0 BAL_CODE_3 BAL_CODE_2
+ BAL_CODE_1 BAL_CODE_0 BURST_3 BURST_2 BURST_1 BURST_0 SAFE_SEL_1 SAFE_SEL_0 UNSAFE_SEL_1 UNSAFE_SEL_0
+ TRIM_8 TRIM_7 TRIM_6 TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0 COUNT_11 COUNT_10 COUNT_9 COUNT_8 COUNT_7
+ COUNT_6 COUNT_5 COUNT_4 COUNT_3 COUNT_2 COUNT_1 COUNT_0 SAFE CAL_DONE BUSY FAULT

* controller inputs
abridge_in [ RST_N CLK STIM CAL_EN up_l sp_l sn_l un_l CATH_CODE_7 CATH_CODE_6 CATH_CODE_5 CATH_CODE_4 CATH_CODE_3 CATH_CODE_2 CATH_CODE_1 CATH_CODE_0 ANOD_CODE_7 ANOD_CODE_6 ANOD_CODE_5 ANOD_CODE_4 ANOD_CODE_3 ANOD_CODE_2 ANOD_CODE_1 ANOD_CODE_0 PW_7 PW_6 PW_5 PW_4 PW_3 PW_2 PW_1 PW_0 IPG_7 IPG_6 IPG_5 IPG_4 IPG_3 IPG_2 IPG_1 IPG_0 BAL_CODE_3 BAL_CODE_2 BAL_CODE_1 BAL_CODE_0 BURST_3 BURST_2 BURST_1 BURST_0 ]
+ [ d_rst_n d_clk d_stim d_cal_en d_up d_sp d_sn d_un d_cath_code_7 d_cath_code_6 d_cath_code_5 d_cath_code_4 d_cath_code_3 d_cath_code_2 d_cath_code_1 d_cath_code_0 d_anod_code_7 d_anod_code_6 d_anod_code_5 d_anod_code_4 d_anod_code_3 d_anod_code_2 d_anod_code_1 d_anod_code_0 d_pw_7 d_pw_6 d_pw_5 d_pw_4 d_pw_3 d_pw_2 d_pw_1 d_pw_0 d_ipg_7 d_ipg_6 d_ipg_5 d_ipg_4 d_ipg_3 d_ipg_2 d_ipg_1 d_ipg_0 d_bal_code_3 d_bal_code_2 d_bal_code_1 d_bal_code_0 d_burst_3 d_burst_2 d_burst_1 d_burst_0 ] ms_adc_vddl

* controller, co-simulated
actrl [ d_rst_n d_clk d_stim d_cal_en d_up d_sp d_sn d_un d_cath_code_7 d_cath_code_6 d_cath_code_5 d_cath_code_4 d_cath_code_3 d_cath_code_2 d_cath_code_1 d_cath_code_0 d_anod_code_7 d_anod_code_6 d_anod_code_5 d_anod_code_4 d_anod_code_3 d_anod_code_2 d_anod_code_1 d_anod_code_0 d_pw_7 d_pw_6 d_pw_5 d_pw_4 d_pw_3 d_pw_2 d_pw_1 d_pw_0 d_ipg_7 d_ipg_6 d_ipg_5 d_ipg_4 d_ipg_3 d_ipg_2 d_ipg_1 d_ipg_0 d_bal_code_3 d_bal_code_2 d_bal_code_1 d_bal_code_0 d_burst_3 d_burst_2 d_burst_1 d_burst_0 ]
+ [ q_d_7 q_d_6 q_d_5 q_d_4 q_d_3 q_d_2 q_d_1 q_d_0 q_en_c q_en_a q_b_3 q_b_2 q_b_1 q_b_0 q_push q_pull q_strobe q_trim_8 q_trim_7 q_trim_6 q_trim_5 q_trim_4 q_trim_3 q_trim_2 q_trim_1 q_trim_0 q_count_11 q_count_10 q_count_9 q_count_8 q_count_7 q_count_6 q_count_5 q_count_4 q_count_3 q_count_2 q_count_1 q_count_0 q_safe q_cal_done q_busy q_fault ] ms_ctrl_model

* front-end controls
abridge_fe [ q_d_7 q_d_6 q_d_5 q_d_4 q_d_3 q_d_2 q_d_1 q_d_0 q_en_c q_en_a q_b_3 q_b_2 q_b_1 q_b_0 q_push q_pull q_strobe ]
+ [ a_d_7 a_d_6 a_d_5 a_d_4 a_d_3 a_d_2 a_d_1 a_d_0 a_en_c a_en_a a_b_3 a_b_2 a_b_1 a_b_0 a_push a_pull a_strobe ] ms_dac_vddl
* Each control is buffered by a kit cell so the level shifters see real edges.
xbuf_d_7 d_7_l a_d_7 VDDL VSS sg13g2_buf_1
xbuf_d_6 d_6_l a_d_6 VDDL VSS sg13g2_buf_1
xbuf_d_5 d_5_l a_d_5 VDDL VSS sg13g2_buf_1
xbuf_d_4 d_4_l a_d_4 VDDL VSS sg13g2_buf_1
xbuf_d_3 d_3_l a_d_3 VDDL VSS sg13g2_buf_1
xbuf_d_2 d_2_l a_d_2 VDDL VSS sg13g2_buf_1
xbuf_d_1 d_1_l a_d_1 VDDL VSS sg13g2_buf_1
xbuf_d_0 d_0_l a_d_0 VDDL VSS sg13g2_buf_1
xbuf_en_c en_c_l a_en_c VDDL VSS sg13g2_buf_1
xbuf_en_a en_a_l a_en_a VDDL VSS sg13g2_buf_1
xbuf_b_3 b_3_l a_b_3 VDDL VSS sg13g2_buf_1
xbuf_b_2 b_2_l a_b_2 VDDL VSS sg13g2_buf_1
xbuf_b_1 b_1_l a_b_1 VDDL VSS sg13g2_buf_1
xbuf_b_0 b_0_l a_b_0 VDDL VSS sg13g2_buf_1
xbuf_push push_l a_push VDDL VSS sg13g2_buf_1
xbuf_pull pull_l a_pull VDDL VSS sg13g2_buf_1
xbuf_strobe strobe_l a_strobe VDDL VSS sg13g2_buf_1

* comparator outputs into the controller's input cells
xbuf_up up_l up VDDL VSS sg13g2_buf_1
xbuf_sp sp_l sp VDDL VSS sg13g2_buf_1
xbuf_sn sn_l sn VDDL VSS sg13g2_buf_1
xbuf_un un_l un VDDL VSS sg13g2_buf_1
xc_up up VSS cparasitic C=10f
xc_sp sp VSS cparasitic C=10f
xc_sn sn VSS cparasitic C=10f
xc_un un VSS cparasitic C=10f

* status outputs
abridge_st [ q_trim_8 q_trim_7 q_trim_6 q_trim_5 q_trim_4 q_trim_3 q_trim_2 q_trim_1 q_trim_0 q_count_11 q_count_10 q_count_9 q_count_8 q_count_7 q_count_6 q_count_5 q_count_4 q_count_3 q_count_2 q_count_1 q_count_0 q_safe q_cal_done q_busy q_fault ]
+ [ TRIM_8 TRIM_7 TRIM_6 TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0 COUNT_11 COUNT_10 COUNT_9 COUNT_8 COUNT_7 COUNT_6 COUNT_5 COUNT_4 COUNT_3 COUNT_2 COUNT_1 COUNT_0 SAFE CAL_DONE BUSY FAULT ] ms_dac_vddl

* front end
xfe VDDH VDDL VSS IBIAS VMID ELEC
+ d_7_l d_6_l d_5_l d_4_l d_3_l d_2_l d_1_l d_0_l en_c_l en_a_l b_3_l b_2_l b_1_l b_0_l push_l pull_l strobe_l
+ SAFE_SEL_1 SAFE_SEL_0 UNSAFE_SEL_1 UNSAFE_SEL_0 up sp sn un ms_frontend

* bridge and co-simulation models
* The bridges sit at the edge of the digital model only; the kit buffers above carry the real edges.
* One threshold for both edges: between two thresholds adc_bridge gives an unknown, and Icarus then sees
* two rising edges on CLK for each real one.
.model ms_adc_vddl adc_bridge (in_low=0.54 in_high=0.54 rise_delay=1e-10 fall_delay=1e-10)
.model ms_dac_vddl dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1e-9 t_fall=1e-9)
.model ms_ctrl_model d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ms_ctrl.vvp"])
.ends ms_channel
