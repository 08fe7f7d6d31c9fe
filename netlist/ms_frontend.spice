* ms_frontend

.subckt ms_frontend VDDH VDDL VSS IBIAS VMID ELEC
+ D0 D1 D2 D3 D4 D5 D6 D7 EN_C EN_A B0 B1 B2 B3 PUSH PULL STROBE
+ SS0 SS1 US0 US1 UP SP SN UN

* bias currents
xbias IBIAS in_idac ip_idac in_bal ip_bal ip_q VDDH VSS ms_bias

* level shifters
xls_d0 D0 d0_h d0_hb VDDH VDDL VSS ms_ls
xls_d1 D1 d1_h d1_hb VDDH VDDL VSS ms_ls
xls_d2 D2 d2_h d2_hb VDDH VDDL VSS ms_ls
xls_d3 D3 d3_h d3_hb VDDH VDDL VSS ms_ls
xls_d4 D4 d4_h d4_hb VDDH VDDL VSS ms_ls
xls_d5 D5 d5_h d5_hb VDDH VDDL VSS ms_ls
xls_d6 D6 d6_h d6_hb VDDH VDDL VSS ms_ls
xls_d7 D7 d7_h d7_hb VDDH VDDL VSS ms_ls
xls_en_c EN_C en_c_h en_c_hb VDDH VDDL VSS ms_ls
xls_en_a EN_A en_a_h en_a_hb VDDH VDDL VSS ms_ls
xls_b0 B0 b0_h b0_hb VDDH VDDL VSS ms_ls
xls_b1 B1 b1_h b1_hb VDDH VDDL VSS ms_ls
xls_b2 B2 b2_h b2_hb VDDH VDDL VSS ms_ls
xls_b3 B3 b3_h b3_hb VDDH VDDL VSS ms_ls
xls_push PUSH push_h push_hb VDDH VDDL VSS ms_ls
xls_pull PULL pull_h pull_hb VDDH VDDL VSS ms_ls
xls_strobe STROBE strobe_h strobe_hb VDDH VDDL VSS ms_ls
xls_ss0 SS0 ss0_h ss0_hb VDDH VDDL VSS ms_ls
xls_ss1 SS1 ss1_h ss1_hb VDDH VDDL VSS ms_ls
xls_us0 US0 us0_h us0_hb VDDH VDDL VSS ms_ls
xls_us1 US1 us1_h us1_hb VDDH VDDL VSS ms_ls

* stimulation and balancing DACs
xidac ELEC in_idac ip_idac d0_h d1_h d2_h d3_h d4_h d5_h d6_h d7_h
+ d0_hb d1_hb d2_hb d3_hb d4_hb d5_hb d6_hb d7_hb en_c_h en_c_hb en_a_h en_a_hb VDDH VSS ms_idac
xbal ELEC in_bal ip_bal b0_h b1_h b2_h b3_h b0_hb b1_hb b2_hb b3_hb
+ push_h push_hb pull_h pull_hb VDDH VSS ms_baldac

* window quantizer
xq ELEC VMID ip_q strobe_h strobe_hb ss0_h ss1_h us0_h us1_h ss0_hb ss1_hb us0_hb us1_hb
+ UP SP SN UN VDDH VDDL VSS ms_quantizer

* wire loads
* The electrode net runs from the pad past both DACs to the quantizer, about 400 um of wide Metal3.
xc_elec ELEC VSS cparasitic C=250f
xc_vmid VMID VSS cparasitic C=150f
xc_in_idac in_idac VSS cparasitic C=40f
xc_ip_idac ip_idac VSS cparasitic C=40f
xc_in_bal in_bal VSS cparasitic C=40f
xc_ip_bal ip_bal VSS cparasitic C=40f
xc_ip_q ip_q VSS cparasitic C=40f
xc_strobe strobe_h VSS cparasitic C=60f
xc_strobeb strobe_hb VSS cparasitic C=60f
.ends ms_frontend
