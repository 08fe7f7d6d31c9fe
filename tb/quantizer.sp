ms_quantizer threshold errors

* power the block and hold VMID
.param vddl=1.2
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vmid vmid_src 0 1.65
rmid vmid_src vmid 10

* sink the bias current as ms_bias does
iref vddh nref 2u
xnref nref nref 0 0 sg13_hv_nmos w=4u l=8u
xnbias ipq nref 0 0 sg13_hv_nmos w=4u l=8u

* strobe during the clock's low phase through three inverters on the 3.3 V supply
* The drawn configuration holds the quantizer alone, so the bench squares its own strobe on VDDH rather
* than through ms_ls, whose delay and edges the ls bench holds. A sine source has no breakpoints, which a
* search step resumed after `stop` could land a rounding error short of.
vstrobe strobe_src 0 sin({vdd/2} {vdd/2} 1meg 0 0 0)
rstrobe strobe_src strobe_in 1k
xsquare_p square strobe_in vddh vddh sg13_hv_pmos w=2u l=0.45u
xsquare_n square strobe_in 0 0 sg13_hv_nmos w=1u l=0.45u
xstrobeb_p strobe_hb square vddh vddh sg13_hv_pmos w=8u l=0.45u
xstrobeb_n strobe_hb square 0 0 sg13_hv_nmos w=4u l=0.45u
xstrobe_p strobe_h strobe_hb vddh vddh sg13_hv_pmos w=8u l=0.45u
xstrobe_n strobe_h strobe_hb 0 0 sg13_hv_nmos w=4u l=0.45u

* select the default thresholds, safe 00 and unsafe 01
rsafe_sel_0 0 safe_sel_0_h 10k
rsafe_sel_0b vddh safe_sel_0_hb 10k
rsafe_sel_1 0 safe_sel_1_h 10k
rsafe_sel_1b vddh safe_sel_1_hb 10k
runsafe_sel_0 vddh unsafe_sel_0_h 10k
runsafe_sel_0b 0 unsafe_sel_0_hb 10k
runsafe_sel_1 0 unsafe_sel_1_h 10k
runsafe_sel_1b vddh unsafe_sel_1_hb 10k

* drive the electrode through its series resistance
velec elec_src 0 dc 1.6580
relec elec_src elec 1k

* place the quantizer under test
xq elec vmid ipq strobe_h strobe_hb safe_sel_1_h safe_sel_0_h unsafe_sel_1_h unsafe_sel_0_h safe_sel_1_hb safe_sel_0_hb unsafe_sel_1_hb unsafe_sel_0_hb up sp sn un vddh vddl 0 ms_quantizer

* load each output with the controller's input cell and its wire
xin_up up_in up vddl 0 sg13g2_buf_1
xin_sp sp_in sp vddl 0 sg13g2_buf_1
xin_sn sn_in sn vddl 0 sg13g2_buf_1
xin_un un_in un vddl 0 sg13g2_buf_1
xwire_up up 0 cparasitic C=10f
xwire_sp sp 0 cparasitic C=10f
xwire_sn sn 0 cparasitic C=10f
xwire_un un 0 cparasitic C=10f

* With looser step control (trtol above 1, or reltol 1e-3) runs stopped with a time step too small at a
* strobe edge, after the PSP model returned NaN inside a Newton step. A trtol of 1 avoids it.
* Cap the step at 20 ns. Long steps across the idle half-cycle ended on a strobe edge that Newton could
* not reach, and an ss_cold sample then crawled and stopped before its sixth strobe.
.options trtol=1
.tran 50n 60u 0 20n

.control
save v(up) v(sp) v(sn) v(un) v(elec) v(vmid) v(vddl)

* search each threshold one strobe a step: widen from 0.24 mV up to 2.5 mV until the decision
* flips, then halve the bracket down to 0.03 mV
let nominal = vector(4)
let nominal[0] = 8
let nominal[1] = 2.5
let nominal[2] = -2.5
let nominal[3] = -8
let resolution = 0.03
let reach = 2.5
let cycle = 0
let failed = 0
let index = 0
while index < 4
  let level = nominal[index]
  let low = -1e3
  let high = 1e3
  let low_seen = -1e3
  let high_seen = 1e3
  let phase = 0
  let done = 0
  while done = 0

    * apply the level just before the clock edge, decide at the next strobe
    let volts = 1.65 + level / 1000
    alter velec dc = $&volts
    let cycle = cycle + 1

    * run on to 0.98 us, past the strobe and before the next clock edge
    * A second pause ahead of the strobe's rise, which served the strobe through ms_ls, stopped tt
    * sample 2 with no convergence on resuming once the bench squared its own strobe.
    let stop_time = (cycle - 1) * 1e-6 + 0.98e-6
    stop when time = $&stop_time
    if cycle = 1
      run
    else
      resume
    end

    * give up if the transient stopped short
    let last = length(time) - 1
    if abs(time[last] - stop_time) gt 1e-9
      echo "the transient stopped before strobe $&cycle"
      let failed = 1
    end
    if failed = 1
      break
    end

    * read the held decision as the controller does, at the next clock edge
    let applied = (v(elec)[last] - v(vmid)[last]) * 1000
    let half = v(vddl)[last] / 2
    if index = 0
      let above = v(up)[last] gt half
    end
    if index = 1
      let above = v(sp)[last] gt half
    end
    if index = 2
      let above = v(sn)[last] lt half
    end
    if index = 3
      let above = v(un)[last] lt half
    end
    if above = 1
      let high = level
      let high_seen = applied
    else
      let low = level
      let low_seen = applied
    end

    * widen until the decision flips, then halve the bracket
    if phase = 1
      if above = first_above
        if span gt reach - 1e-9
          let done = 1
        else
          let span = span * 2
          if span gt reach
            let span = reach
          end
          let level = nominal[index] + direction * span
        end
      else
        let phase = 2
      end
    end
    if phase = 0
      let first_above = above
      let direction = 1 - 2 * above
      let span = 0.24
      let level = nominal[index] + direction * span
      let phase = 1
    end
    if phase = 2
      if high - low lt resolution + 1e-9
        let done = 1
      else
        let level = (low + high) / 2
      end
    end
  end

  if failed = 1
    break
  end

  * report the trip point, the middle of the last bracket
  let error = (low_seen + high_seen) / 2 - nominal[index]
  if phase = 2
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
    echo "threshold_error_mv = $&error"
  else
    echo "comparator $&index did not trip within 2.5 mV of its threshold"
  end
  let index = index + 1
end
echo "strobes = $&cycle"
.endc
.end
