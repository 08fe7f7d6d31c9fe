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
rd0 low_src d0 10k
rd1 low_src d1 10k
rd2 low_src d2 10k
rd3 low_src d3 10k
rd4 low_src d4 10k
rd5 low_src d5 10k
rd6 low_src d6 10k
rd7 low_src d7 10k
ren_c low_src en_c 10k
ren_a low_src en_a 10k
rb0 high_src b0 10k
rb1 high_src b1 10k
rb2 high_src b2 10k
rb3 high_src b3 10k
rpush low_src push 10k
rpull low_src pull 10k
rss0 high_src ss0 10k
rss1 high_src ss1 10k
rus0 high_src us0 10k
rus1 high_src us1 10k

* comparator outputs load the controller's input buffers
xin_up up_l up vddl 0 sg13g2_buf_1
xin_sp sp_l sp vddl 0 sg13g2_buf_1
xin_sn sn_l sn vddl 0 sg13g2_buf_1
xin_un un_l un vddl 0 sg13g2_buf_1

* electrode at rest
rel elec ecap 1k
cel ecap vmid 100n
.ic v(ecap)=1.65 v(vmid)=1.65

xfe vddh vddl 0 ibias vmid elec d0 d1 d2 d3 d4 d5 d6 d7 en_c en_a b0 b1 b2 b3 push pull strobe
+ ss0 ss1 us0 us1 up sp sn un ms_frontend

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
