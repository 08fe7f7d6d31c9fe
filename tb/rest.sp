Maystim front end at rest, comparators strobing

.param vddl=1.2
.include ../netlist/ms_frontend.spice

* supplies and references
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vmid_src vmid_src 0 1.65
rvmid vmid_src vmid 10
* The bias current is drawn from VDDH too, so the figure holds the whole front end.
ibias_src vddh ibias 10u
rbias_leak vddh ibias 100meg

* strobe during the clock's low phase, through a kit buffer
vstrobe strobe_src 0 pulse(0 {vddl} 1u 2n 2n 498n 1u)
rstrobe strobe_src strobe_in 1k
xstrobe strobe strobe_in vddl 0 sg13g2_buf_1

* idle controls held low, the widest selects and the largest balancing code
vlow low_src 0 0
vhigh high_src 0 {vddl}
rd_0 low_src d_0 10k
rd_1 low_src d_1 10k
rd_2 low_src d_2 10k
rd_3 low_src d_3 10k
rd_4 low_src d_4 10k
rd_5 low_src d_5 10k
rd_6 low_src d_6 10k
rd_7 low_src d_7 10k
ren_c low_src en_c 10k
ren_a low_src en_a 10k
rb_0 high_src b_0 10k
rb_1 high_src b_1 10k
rb_2 high_src b_2 10k
rb_3 high_src b_3 10k
rpush low_src push 10k
rpull low_src pull 10k
rsafe_sel_0 high_src safe_sel_0 10k
rsafe_sel_1 high_src safe_sel_1 10k
runsafe_sel_0 high_src unsafe_sel_0 10k
runsafe_sel_1 high_src unsafe_sel_1 10k

* comparator outputs load the controller's input buffers
xin_up up_l up vddl 0 sg13g2_buf_1
xin_sp sp_l sp vddl 0 sg13g2_buf_1
xin_sn sn_l sn vddl 0 sg13g2_buf_1
xin_un un_l un vddl 0 sg13g2_buf_1

* electrode at rest
rel elec ecap 1k
cel ecap vmid 100n
.ic v(ecap)=1.65 v(vmid)=1.65

xfe vddh vddl 0 ibias vmid elec d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0 en_c en_a b_3 b_2 b_1 b_0 push pull strobe
+ safe_sel_1 safe_sel_0 unsafe_sel_1 unsafe_sel_0 up sp sn un ms_frontend

.save i(vddh) i(vddl) v(strobe) v(elec)
.tran 200n 30u

.control
run
meas tran ivddh_avg avg i(vddh) from=10u to=30u
meas tran ivddl_avg avg i(vddl) from=10u to=30u
let ivddh_ua = -ivddh_avg * 1e6
let ivddl_ua = -ivddl_avg * 1e6
echo "ivddh_ua = $&ivddh_ua"
echo "ivddl_ua = $&ivddl_ua"
.endc
.end
