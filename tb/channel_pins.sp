* channel configuration pins, each a source behind 10 kOhm

vcath_code_7 cath_code_7_src 0 {vddl*bit(cath, 7)}
rcath_code_7 cath_code_7_src cath_code_7 10k
vcath_code_6 cath_code_6_src 0 {vddl*bit(cath, 6)}
rcath_code_6 cath_code_6_src cath_code_6 10k
vcath_code_5 cath_code_5_src 0 {vddl*bit(cath, 5)}
rcath_code_5 cath_code_5_src cath_code_5 10k
vcath_code_4 cath_code_4_src 0 {vddl*bit(cath, 4)}
rcath_code_4 cath_code_4_src cath_code_4 10k
vcath_code_3 cath_code_3_src 0 {vddl*bit(cath, 3)}
rcath_code_3 cath_code_3_src cath_code_3 10k
vcath_code_2 cath_code_2_src 0 {vddl*bit(cath, 2)}
rcath_code_2 cath_code_2_src cath_code_2 10k
vcath_code_1 cath_code_1_src 0 {vddl*bit(cath, 1)}
rcath_code_1 cath_code_1_src cath_code_1 10k
vcath_code_0 cath_code_0_src 0 {vddl*bit(cath, 0)}
rcath_code_0 cath_code_0_src cath_code_0 10k

vanod_code_7 anod_code_7_src 0 {vddl*bit(anod, 7)}
ranod_code_7 anod_code_7_src anod_code_7 10k
vanod_code_6 anod_code_6_src 0 {vddl*bit(anod, 6)}
ranod_code_6 anod_code_6_src anod_code_6 10k
vanod_code_5 anod_code_5_src 0 {vddl*bit(anod, 5)}
ranod_code_5 anod_code_5_src anod_code_5 10k
vanod_code_4 anod_code_4_src 0 {vddl*bit(anod, 4)}
ranod_code_4 anod_code_4_src anod_code_4 10k
vanod_code_3 anod_code_3_src 0 {vddl*bit(anod, 3)}
ranod_code_3 anod_code_3_src anod_code_3 10k
vanod_code_2 anod_code_2_src 0 {vddl*bit(anod, 2)}
ranod_code_2 anod_code_2_src anod_code_2 10k
vanod_code_1 anod_code_1_src 0 {vddl*bit(anod, 1)}
ranod_code_1 anod_code_1_src anod_code_1 10k
vanod_code_0 anod_code_0_src 0 {vddl*bit(anod, 0)}
ranod_code_0 anod_code_0_src anod_code_0 10k

vpw_7 pw_7_src 0 {vddl*bit(pw, 7)}
rpw_7 pw_7_src pw_7 10k
vpw_6 pw_6_src 0 {vddl*bit(pw, 6)}
rpw_6 pw_6_src pw_6 10k
vpw_5 pw_5_src 0 {vddl*bit(pw, 5)}
rpw_5 pw_5_src pw_5 10k
vpw_4 pw_4_src 0 {vddl*bit(pw, 4)}
rpw_4 pw_4_src pw_4 10k
vpw_3 pw_3_src 0 {vddl*bit(pw, 3)}
rpw_3 pw_3_src pw_3 10k
vpw_2 pw_2_src 0 {vddl*bit(pw, 2)}
rpw_2 pw_2_src pw_2 10k
vpw_1 pw_1_src 0 {vddl*bit(pw, 1)}
rpw_1 pw_1_src pw_1 10k
vpw_0 pw_0_src 0 {vddl*bit(pw, 0)}
rpw_0 pw_0_src pw_0 10k

vipg_7 ipg_7_src 0 {vddl*bit(ipg, 7)}
ripg_7 ipg_7_src ipg_7 10k
vipg_6 ipg_6_src 0 {vddl*bit(ipg, 6)}
ripg_6 ipg_6_src ipg_6 10k
vipg_5 ipg_5_src 0 {vddl*bit(ipg, 5)}
ripg_5 ipg_5_src ipg_5 10k
vipg_4 ipg_4_src 0 {vddl*bit(ipg, 4)}
ripg_4 ipg_4_src ipg_4 10k
vipg_3 ipg_3_src 0 {vddl*bit(ipg, 3)}
ripg_3 ipg_3_src ipg_3 10k
vipg_2 ipg_2_src 0 {vddl*bit(ipg, 2)}
ripg_2 ipg_2_src ipg_2 10k
vipg_1 ipg_1_src 0 {vddl*bit(ipg, 1)}
ripg_1 ipg_1_src ipg_1 10k
vipg_0 ipg_0_src 0 {vddl*bit(ipg, 0)}
ripg_0 ipg_0_src ipg_0 10k

vbal_code_3 bal_code_3_src 0 {vddl*bit(bal, 3)}
rbal_code_3 bal_code_3_src bal_code_3 10k
vbal_code_2 bal_code_2_src 0 {vddl*bit(bal, 2)}
rbal_code_2 bal_code_2_src bal_code_2 10k
vbal_code_1 bal_code_1_src 0 {vddl*bit(bal, 1)}
rbal_code_1 bal_code_1_src bal_code_1 10k
vbal_code_0 bal_code_0_src 0 {vddl*bit(bal, 0)}
rbal_code_0 bal_code_0_src bal_code_0 10k

vburst_3 burst_3_src 0 {vddl*bit(burst, 3)}
rburst_3 burst_3_src burst_3 10k
vburst_2 burst_2_src 0 {vddl*bit(burst, 2)}
rburst_2 burst_2_src burst_2 10k
vburst_1 burst_1_src 0 {vddl*bit(burst, 1)}
rburst_1 burst_1_src burst_1 10k
vburst_0 burst_0_src 0 {vddl*bit(burst, 0)}
rburst_0 burst_0_src burst_0 10k

vsafe_sel_1 safe_sel_1_src 0 {vddl*bit(ssel, 1)}
rsafe_sel_1 safe_sel_1_src safe_sel_1 10k
vsafe_sel_0 safe_sel_0_src 0 {vddl*bit(ssel, 0)}
rsafe_sel_0 safe_sel_0_src safe_sel_0 10k

vunsafe_sel_1 unsafe_sel_1_src 0 {vddl*bit(usel, 1)}
runsafe_sel_1 unsafe_sel_1_src unsafe_sel_1 10k
vunsafe_sel_0 unsafe_sel_0_src 0 {vddl*bit(usel, 0)}
runsafe_sel_0 unsafe_sel_0_src unsafe_sel_0 10k
