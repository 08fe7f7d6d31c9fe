ms_ladder reference loop gain

* take ms_ladder from the netlist of its parent, ms_quantizer
.include $ROOT/build/xschem/ms_quantizer.spice

* power the block and hold VMID
vddh vddh 0 {vdd}
vmid vmid_src 0 1.65
rmid vmid_src vmid 10

* sink the bias current as ms_bias does
iref vddh nref 2u
xnref nref nref 0 0 sg13_hv_nmos w=4u l=8u
xnbias ipq nref 0 0 sg13_hv_nmos w=4u l=8u

* select the default thresholds, safe 00 and unsafe 01
rsafe_sel_0 0 safe_sel_0_h 10k
rsafe_sel_0b vddh safe_sel_0_hb 10k
rsafe_sel_1 0 safe_sel_1_h 10k
rsafe_sel_1b vddh safe_sel_1_hb 10k
runsafe_sel_0 vddh unsafe_sel_0_h 10k
runsafe_sel_0b 0 unsafe_sel_0_hb 10k
runsafe_sel_1 0 unsafe_sel_1_h 10k
runsafe_sel_1b vddh unsafe_sel_1_hb 10k

* open the loop where ms_quantizer joins the follower source to the amplifier input
vinject fb rtop dc 0 ac 1
xladder ipq vmid rtop fb safe_sel_1_h safe_sel_0_h unsafe_sel_1_h unsafe_sel_0_h safe_sel_1_hb safe_sel_0_hb unsafe_sel_1_hb unsafe_sel_0_hb tup tsp tsn tun vddh 0 ms_ladder

* load the taps like the comparator inputs and wires
xcload_up tup 0 cparasitic C=1.6p
xcload_sp tsp 0 cparasitic C=1.6p
xcload_sn tsn 0 cparasitic C=1.6p
xcload_un tun 0 cparasitic C=1.6p

.ac dec 40 10 1g

.control
run

* measure the loop gain through the injection, T = -v(rtop) / v(fb)
let gain = -v(rtop) / v(fb)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac loop_dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_unity_deg find phase_deg when gain_db=0 fall=1
let phase_margin_deg = 180 + phase_unity_deg
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
