* ms_quantizer testbench body, included by the quantizer decks

* power the block and hold VMID
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vmid vmid_src 0 1.65
rmid vmid_src vmid 10

* sink the bias current as ms_bias does
iref vddh nref 2u
xnref nref nref 0 0 sg13_hv_nmos w=4u l=8u
xnbias ipq nref 0 0 sg13_hv_nmos w=4u l=8u

* strobe during the clock's low phase through three gates on the 3.3 V supply
* The drawn configuration holds the quantizer alone, so the bench squares its own strobe on VDDH rather
* than through ms_ls, whose delay and edges the ls bench holds. A sine source has no breakpoints, which a
* search step resumed after `stop` could land a rounding error short of. The NAND holds STROBE low while
* the loop's balancing clocks are played, as the controller does.
vstrobe strobe_src 0 sin({vdd/2} {vdd/2} 1meg 0 0 0)
rstrobe strobe_src strobe_in 1k
xsquare_p square strobe_in vddh vddh sg13_hv_pmos w=2u l=0.45u
xsquare_n square strobe_in 0 0 sg13_hv_nmos w=1u l=0.45u
ven strobe_en_src 0 dc {vdd}
ren strobe_en_src strobe_en 100k
xstrobeb_pa strobe_hb square vddh vddh sg13_hv_pmos w=8u l=0.45u
xstrobeb_pb strobe_hb strobe_en vddh vddh sg13_hv_pmos w=8u l=0.45u
xstrobeb_na strobe_hb square strobe_mid 0 sg13_hv_nmos w=8u l=0.45u
xstrobeb_nb strobe_mid strobe_en 0 0 sg13_hv_nmos w=8u l=0.45u
xstrobe_p strobe_h strobe_hb vddh vddh sg13_hv_pmos w=8u l=0.45u
xstrobe_n strobe_h strobe_hb 0 0 sg13_hv_nmos w=4u l=0.45u

* make EQ_H as the front end does, through ms_eq from one enable's 3.3 V complement, so that the switches
* open ms_eq's own release delay after ELEC steps; the other three complements are held high (DACs off)
.include ../build/xschem/ms_eq.spice
veq eq_src 0 dc 0
req eq_src eq_in 100k
xenb_p en_hb eq_in vddh vddh sg13_hv_pmos w=2u l=0.45u
xenb_n en_hb eq_in 0 0 sg13_hv_nmos w=1u l=0.45u
ren_a vddh en_a_hb 10k
rpush vddh push_hb 10k
rpull vddh pull_hb 10k
xeq en_hb en_a_hb push_hb pull_hb eq_h vddh 0 ms_eq
xwire_eq eq_h 0 cparasitic C=30f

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
xq elec vmid ipq strobe_h strobe_hb eq_h safe_sel_1_h safe_sel_0_h unsafe_sel_1_h unsafe_sel_0_h safe_sel_1_hb
+ safe_sel_0_hb unsafe_sel_1_hb unsafe_sel_0_hb up sp sn un vddh vddl 0 ms_quantizer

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
.tran 50n {tstop} 0 20n
.csparam supply={vdd}

.control
save v(up) v(sp) v(sn) v(un) v(elec) v(vmid) v(vddl)

* Each comparator's trip point is searched one decision a step, first from rest (case 0), then as the
* loop reaches it. Case 1 holds ELEC 16 mV beyond the level for four clocks with a DAC's enable up and
* STROBE low, as a balancing clock at 16 uA through the 1 kOhm leaves it, and steps it and drops the
* enable at the clock edge. Case 2 holds ELEC 420 mV above the level, as the proof pulse's anodic phase
* ends, then gives the two settling clocks with STROBE low. The controller's sample falls in the following clock.
let nominal = vector(4)
let nominal[0] = 8
let nominal[1] = 2.5
let nominal[2] = -2.5
let nominal[3] = -8
let drive = vector(4)
let drive[0] = -16
let drive[1] = -16
let drive[2] = 16
let drive[3] = 16
let stimulation = 420
let rest_trip = vector(4)
let resolution = 0.03
let clock = 0
let started = 0
let strobing = 1
let failed = 0
let index = 0
while index < 4
  let case = 0
  while case < cases

    * widen from the nominal threshold at rest, and from the trip point at rest after a step
    if case = 0
      let start = nominal[index]
      let first_span = 0.24
      let reach = 2.5
    else
      let start = rest_trip[index]
      let first_span = 0.03
      let reach = 4
    end
    let level = start
    let low = -1e3
    let high = 1e3
    let low_seen = -1e3
    let high_seen = 1e3
    let phase = 0
    let done = 0
    while done = 0

      * play the decision's clocks: the step before the level, then the strobed clock
      let segment = 0
      let segments = case + 1
      while segment < segments
        let offset = 0
        let equalize = 0
        let strobe = 1
        let clocks = 1
        if segment < segments - 1
          let strobe = 0
          let clocks = 2
        end
        if segment = 0
          if case = 1
            let offset = drive[index]
            let equalize = 1
            let clocks = 4
          end
          if case = 2
            let offset = stimulation
            let equalize = 1
            let clocks = 4
          end
        end
        let volts = 1.65 + (level + offset) / 1000
        let eq_volts = equalize * supply
        alter velec dc = $&volts
        alter veq dc = $&eq_volts

        * STROBE may fall at once, but it may rise only in the clock's first half
        if strobe = 0
          alter ven dc = 0
        end
        if strobe = 1
          if strobing = 0
            let stop_time = clock * 1e-6 + 0.25e-6
            stop when time = $&stop_time
            if started = 0
              run
            else
              resume
            end
            let started = 1
            alter ven dc = $&supply
          end
        end
        let strobing = strobe

        * run on to 0.98 us into the segment's last clock, before the next clock edge
        * A second pause ahead of the strobe's rise, which served the strobe through ms_ls, stopped tt
        * sample 2 with no convergence on resuming once the bench squared its own strobe.
        let clock = clock + clocks
        let stop_time = (clock - 1) * 1e-6 + 0.98e-6
        stop when time = $&stop_time
        if started = 0
          run
        else
          resume
        end
        let started = 1

        * give up if the transient stopped short
        let last = length(time) - 1
        if abs(time[last] - stop_time) gt 1e-9
          echo "the transient stopped before clock $&clock"
          let failed = 1
          break
        end
        let segment = segment + 1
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
            let level = start + direction * span
          end
        else
          let phase = 2
        end
      end
      if phase = 0
        let first_above = above
        let direction = 1 - 2 * above
        let span = first_span
        let level = start + direction * span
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
    if phase = 2
      let trip = (low_seen + high_seen) / 2
      let error = trip - nominal[index]
      if case = 0
        let rest_trip[index] = trip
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
        let shift = trip - rest_trip[index]
        if case = 1
          echo "loop_error_mv = $&error"
          echo "loop_shift_mv = $&shift"
        end
        if case = 2
          echo "stimulation_error_mv = $&error"
          echo "stimulation_shift_mv = $&shift"
        end
      end
    else
      echo "comparator $&index did not trip within $&reach mV of $&start mV in case $&case"
      if case = 0
        let case = cases
      end
    end
    let case = case + 1
  end
  if failed = 1
    break
  end
  let index = index + 1
end
echo "clocks = $&clock"
.endc
