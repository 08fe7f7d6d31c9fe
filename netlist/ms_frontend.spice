* ms_frontend

.subckt ms_frontend VDDH VDDL VSS IBIAS VMID ELEC
+ D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 EN_C EN_A B_3 B_2 B_1 B_0 PUSH PULL STROBE
+ SAFE_SEL_1 SAFE_SEL_0 UNSAFE_SEL_1 UNSAFE_SEL_0 UP SP SN UN

* bias currents
xbias IBIAS in_idac ip_idac in_bal ip_bal ip_q VDDH VSS ms_bias

* level shifters
xls_d_0 D_0 D_0_H D_0_HB VDDH VDDL VSS ms_ls
xls_d_1 D_1 D_1_H D_1_HB VDDH VDDL VSS ms_ls
xls_d_2 D_2 D_2_H D_2_HB VDDH VDDL VSS ms_ls
xls_d_3 D_3 D_3_H D_3_HB VDDH VDDL VSS ms_ls
xls_d_4 D_4 D_4_H D_4_HB VDDH VDDL VSS ms_ls
xls_d_5 D_5 D_5_H D_5_HB VDDH VDDL VSS ms_ls
xls_d_6 D_6 D_6_H D_6_HB VDDH VDDL VSS ms_ls
xls_d_7 D_7 D_7_H D_7_HB VDDH VDDL VSS ms_ls
xls_en_c EN_C EN_C_H EN_C_HB VDDH VDDL VSS ms_ls
xls_en_a EN_A EN_A_H EN_A_HB VDDH VDDL VSS ms_ls
xls_b_0 B_0 B_0_H B_0_HB VDDH VDDL VSS ms_ls
xls_b_1 B_1 B_1_H B_1_HB VDDH VDDL VSS ms_ls
xls_b_2 B_2 B_2_H B_2_HB VDDH VDDL VSS ms_ls
xls_b_3 B_3 B_3_H B_3_HB VDDH VDDL VSS ms_ls
xls_push PUSH PUSH_H PUSH_HB VDDH VDDL VSS ms_ls
xls_pull PULL PULL_H PULL_HB VDDH VDDL VSS ms_ls
xls_strobe STROBE STROBE_H STROBE_HB VDDH VDDL VSS ms_ls
xls_safe_sel_0 SAFE_SEL_0 SAFE_SEL_0_H SAFE_SEL_0_HB VDDH VDDL VSS ms_ls
xls_safe_sel_1 SAFE_SEL_1 SAFE_SEL_1_H SAFE_SEL_1_HB VDDH VDDL VSS ms_ls
xls_unsafe_sel_0 UNSAFE_SEL_0 UNSAFE_SEL_0_H UNSAFE_SEL_0_HB VDDH VDDL VSS ms_ls
xls_unsafe_sel_1 UNSAFE_SEL_1 UNSAFE_SEL_1_H UNSAFE_SEL_1_HB VDDH VDDL VSS ms_ls

* stimulation and balancing DACs
xidac ELEC in_idac ip_idac D_7_H D_6_H D_5_H D_4_H D_3_H D_2_H D_1_H D_0_H
+ D_7_HB D_6_HB D_5_HB D_4_HB D_3_HB D_2_HB D_1_HB D_0_HB EN_C_H EN_C_HB EN_A_H EN_A_HB VDDH VSS ms_idac
xbal ELEC in_bal ip_bal B_3_H B_2_H B_1_H B_0_H B_3_HB B_2_HB B_1_HB B_0_HB
+ PUSH_H PUSH_HB PULL_H PULL_HB VDDH VSS ms_baldac

* comparator equalizing, closed while any DAC drives ELEC
xeq EN_C_HB EN_A_HB PUSH_HB PULL_HB EQ_H VDDH VSS ms_eq

* window quantizer
xq ELEC VMID ip_q STROBE_H STROBE_HB EQ_H SAFE_SEL_1_H SAFE_SEL_0_H UNSAFE_SEL_1_H UNSAFE_SEL_0_H
+ SAFE_SEL_1_HB SAFE_SEL_0_HB UNSAFE_SEL_1_HB UNSAFE_SEL_0_HB UP SP SN UN VDDH VDDL VSS ms_quantizer

* wire loads
* The electrode net runs from the pad past both DACs to the quantizer, about 400 um of wide Metal3.
xc_elec ELEC VSS cparasitic C=250f
xc_vmid VMID VSS cparasitic C=150f
xc_in_idac in_idac VSS cparasitic C=40f
xc_ip_idac ip_idac VSS cparasitic C=40f
xc_in_bal in_bal VSS cparasitic C=40f
xc_ip_bal ip_bal VSS cparasitic C=40f
xc_ip_q ip_q VSS cparasitic C=40f
xc_strobe STROBE_H VSS cparasitic C=60f
xc_strobeb STROBE_HB VSS cparasitic C=60f
xc_eq EQ_H VSS cparasitic C=30f
.ends ms_frontend
