* channel testbench body, included by the channel decks

.include ../netlist/ms_frontend.spice
.include ../netlist/ms_channel.spice

* supplies and references
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vmid_src vmid_src 0 1.65
rvmid vmid_src vmid 10
ibias_src vddh ibias 10u
rbias_leak vddh ibias 100meg

* clock squared by a kit buffer
* A sine has no breakpoints, where a pulse source puts one on each corner of every edge. The
* buffer's two stages still give the controller edges of about 1 ns, rising at 0.5 us + k.
vclk clk_src 0 sin({vddl/2} {vddl/2} 1meg 0 0 -180)
rclk clk_src clk_in 1k
xclk clk clk_in vddl 0 sg13g2_buf_1

* reset and start
vrst rst_src 0 pwl(0 0 3u 0 3.002u {vddl})
rrst rst_src rst_n 1k
vstim stim_src 0 pwl(0 0 {tstim} 0 {tstim+2n} {vddl} {tstim+1u} {vddl} {tstim+1u+2n} 0)
rstim stim_src stim 1k
rcal cal_en 0 10k

* configuration pins tied through 10 kOhm
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
.include channel_pins.sp

* electrode: 1 kOhm in series with 100 nF to VMID
rel elec ecap 1k
cel ecap vmid 100n
.ic v(ecap)={1.65 + residue} v(vmid)=1.65

xch vddh vddl 0 ibias vmid elec
+ rst_n clk stim cal_en
+ cath_code_7 cath_code_6 cath_code_5 cath_code_4 cath_code_3 cath_code_2 cath_code_1 cath_code_0
+ anod_code_7 anod_code_6 anod_code_5 anod_code_4 anod_code_3 anod_code_2 anod_code_1 anod_code_0
+ pw_7 pw_6 pw_5 pw_4 pw_3 pw_2 pw_1 pw_0
+ ipg_7 ipg_6 ipg_5 ipg_4 ipg_3 ipg_2 ipg_1 ipg_0
+ bal_code_3 bal_code_2 bal_code_1 bal_code_0 burst_3 burst_2 burst_1 burst_0
+ safe_sel_1 safe_sel_0 unsafe_sel_1 unsafe_sel_0
+ trim_8 trim_7 trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ count_11 count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0
+ safe cal_done busy fault ms_channel

* A relative tolerance of 1e-3 with the truncation tolerance of 1 that ngspice sets when XSPICE devices
* are present. Its default of 7 (xtrtol=7) took under half the time, but stopped 1 in 5 ff_hot mismatch
* samples with a time step too small as the anodic phase ended, at a 40, 50 or 60 ns cap, and moved the
* start by up to 0.2 mV from the runs at 1.
* Some ss_cold mismatch samples found no operating point, not even by gmin and source stepping. A 1 TOhm
* shunt on every node lets gmin stepping finish and moves about 2 fC over the run.
.options reltol=1e-3 rshunt=1e12

.save v(vddl) v(elec) v(ecap) v(vmid) v(clk) v(xch.en_a_l) v(xch.push_l) v(xch.pull_l) v(xch.strobe_l) v(fault) i(vddh)

* Cap the step at 50 ns so that the 0.5 us between a sample clock's edge and STROBE holds ten steps or
* more. Steps of up to 200 ns integrated through the preamplifier's settling and changed the decision at
* the loop's last sample against a reference at reltol 1e-4 and steps of 20 ns.
.tran 200n {tstop} 0 50n

.control
run
meas tran t_anod_end when v(xch.en_a_l)=0.6 fall=1
let t_first = t_anod_end + 2e-6
let t_residual = t_first + 150e-6
let v_cap = v(ecap) - v(vmid)
let v_elec = v(elec) - v(vmid)

* keep the waveform for the datasheet's proof-pulse plot
wrdata channel_wave.txt v_cap v_elec v(xch.push_l) v(xch.pull_l) v(xch.strobe_l)

meas tran start_v find v_cap at=$&t_first
meas tran residual_v find v_cap at=$&t_residual
meas tran pull_us integ v(xch.pull_l) from=$&t_first to=$&t_residual
meas tran push_us integ v(xch.push_l) from=$&t_first to=$&t_residual
meas tran fault_v max v(fault) from=$&t_first to=$&t_residual
let start_mv = start_v * 1000
let residual_mv = abs(residual_v) * 1000
let pull_clocks = pull_us * 1e6 / v(vddl)[0]
let push_clocks = push_us * 1e6 / v(vddl)[0]
echo "start_mv = $&start_mv"
echo "pull_clocks = $&pull_clocks"
echo "push_clocks = $&push_clocks"
echo "fault_v = $&fault_v"
echo "residual_mv = $&residual_mv"
.endc
