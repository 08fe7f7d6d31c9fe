ms_quantizer threshold errors

* supplies and references
.param vddl=1.2
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vmid vmid_src 0 1.65
rmid vmid_src vmid 10

* bias sink standing in for ms_bias
iref vddh nref 2u
xnref nref nref 0 0 sg13_hv_nmos w=4u l=8u
xnbias ipq nref 0 0 sg13_hv_nmos w=4u l=8u

* strobe through the channel's own level shifter
vstrobe strobe_src 0 pulse(0 {vddl} 500n 2n 2n 498n 1u)
rstrobe strobe_src strobe_in 1k
xls strobe_in strobe strobeb vddh vddl 0 ms_ls

* default selects, safe 00 and unsafe 01
rss0 0 ss0 10k
rss0b vddh ss0b 10k
rss1 0 ss1 10k
rss1b vddh ss1b 10k
rus0 vddh us0 10k
rus0b 0 us0b 10k
rus1 0 us1 10k
rus1b vddh us1b 10k

* electrode through its series resistance
velec elec_src 0 dc 1.6580
relec elec_src elec 1k

xq elec vmid ipq strobe strobeb ss0 ss1 us0 us1 ss0b ss1b us0b us1b up sp sn un vddh vddl 0 ms_quantizer

* controller input gates as loads
.subckt gate_load in vddl vss
xp out in vddl vddl sg13_lv_pmos w=1.12u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends
xload_up up vddl 0 gate_load
xload_sp sp vddl 0 gate_load
xload_sn sn vddl 0 gate_load
xload_un un vddl 0 gate_load

.tran 50n 21u

.control
save v(up) v(sp) v(sn) v(un) v(elec) v(vmid) v(vddl)

* search each threshold by halving a 5 mV bracket, one strobe a step
let steps = 5
let nominal = vector(4)
let nominal[0] = 8
let nominal[1] = 2.5
let nominal[2] = -2.5
let nominal[3] = -8
let names = vector(4)
let cycle = 0
let first = 1
let index = 0
while index < 4
  let low = nominal[index] - 2.5
  let high = nominal[index] + 2.5
  let low_seen = -1e3
  let high_seen = 1e3
  let step = 0
  while step < steps
    let level = (low + high) / 2
    let volts = 1.65 + level / 1000
    alter velec dc = $&volts
    let cycle = cycle + 1
    let stop_time = (cycle - 1) * 1e-6 + 0.98e-6
    stop when time = $&stop_time
    if first = 1
      run
      let first = 0
    else
      resume
    end
    let last = length(time) - 1
    let applied = (v(elec)[last] - v(vmid)[last]) * 1000
    if index = 0
      let decision = v(up)[last] gt v(vddl)[last] / 2
    end
    if index = 1
      let decision = v(sp)[last] gt v(vddl)[last] / 2
    end
    if index = 2
      let decision = v(sn)[last] lt v(vddl)[last] / 2
    end
    if index = 3
      let decision = v(un)[last] lt v(vddl)[last] / 2
    end
    if decision = 1
      let high = level
      let high_seen = applied
    else
      let low = level
      let low_seen = applied
    end
    let step = step + 1
  end
  let trip = (low_seen + high_seen) / 2
  let error = trip - nominal[index]
  let bracketed = (low_seen gt -1e3) and (high_seen lt 1e3)
  if bracketed = 1
    if index = 0
      echo "err_up_mv = $&error"
    end
    if index = 1
      echo "err_sp_mv = $&error"
    end
    if index = 2
      echo "err_sn_mv = $&error"
    end
    if index = 3
      echo "err_un_mv = $&error"
    end
  else
    echo "comparator $&index did not trip within 2.5 mV of its threshold"
  end
  let index = index + 1
end
.endc
.end
