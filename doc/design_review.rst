Design review
=============

The plan was reviewed before design work by reading and arithmetic alone. Each finding below gives the
failing case, its severity, the fix as built, and the run or test that covers it. Findings R1 to R9 come
from the first review of the plan. S1 to S3 come from a second reading of the plan and the specification.
A run named here is a ``signoff`` bench (``signoff sim signoff/maystim.toml BENCH``) or a case of the
controller's Icarus bench (``make test``). Where the covering run does not exist yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - The loop pushed nothing when the first sample fell between the safe and unsafe windows, so a residue
       of 5 to 8 mV stayed after the proof pulse with an anodic gain 1 to 2.4 % low.
     - blocks residual_corners
     - ms_ctrl balances whenever a sample is outside the safe window. Coarse bursts of BURST clocks run
       outside the unsafe window and single clocks between the windows.
     - controller case ``ctrl_between_windows`` (+6 and -6 mV first samples); channel bench at every corner
       with mismatch (residual_corners)
   * - R2
     - Calibration at -4 % never ended, because every later burst started at the safe edge and needed a
       few clocks that rounded to no correction. The divisor of 50 holds only at PW 50 and 16 uA.
     - risks trim_after_calibration
     - Calibration ends at the first burst whose count rounds to zero, and it runs its bursts at PW 50,
       IPG 0 and 16 uA whatever the pins hold.
     - controller cases ``ctrl_calibration_plus``, ``ctrl_calibration_minus``, ``ctrl_calibration_pins``,
       ``ctrl_calibration_rounding`` and ``ctrl_calibration_limit``; the model's calibration record is not
       built yet (pending)
   * - R3
     - The 100 nF started at whatever the DACs' off-state leakage set, near a rail, so the loop spent its
       1000 clocks on it.
     - blocks the residual rows
     - The channel decks start the capacitor uncharged with ``.ic`` on both nodes (no ``uic``), print
       ``start_mv`` and take the residual across the capacitor.
     - channel and channel_swap benches
   * - R4
     - IDAC saturation voltages sized at slow and cold leave saturation at 85 C, where beta falls to 0.63
       of its 0 C value.
     - risks idac_compliance
     - Mirror and cascode are sized for 0.3 V at 1.02 mA at 85 C.
     - idac bench, idac_compliance at 0 and 85 C at every corner
   * - R5
     - A threshold sigma of 0.48 mV passes on paper but fails mean +- 3 sigma of 20 samples at some corner
       about half the time.
     - risks the threshold rows
     - The comparator is sized for sigma = 0.40 mV (input pair about 500 um^2 a device, StrongARM inputs of
       45 um^2 or more).
     - quantizer bench, 20 samples at every corner
   * - R6
     - An R_REF built of ladder-sized units needs 3300 units and slows every run.
     - minor
     - R_REF is about 30 long rppd segments of the units' width.
     - quantizer bench means at ss_cold and ff_hot
   * - R7
     - About 120 runs at the planned times would pass CI's time on two cores.
     - risks CI
     - Not met. A channel run at tt takes about 10 minutes of one core (C2), against the 3 minutes
       planned, so CI needs far more than 150 CPU minutes. CI prints its wall and CPU time.
     - CI log; the README records the run times
   * - R8
     - The untrimmed source/sink gain crossed an uncascoded NMOS-to-PMOS mirror worth 2 to 3 %.
     - risks residual_corners
     - ms_bias cascodes the IDAC references, and the idac bench prints the source/sink gain ratio.
     - idac bench, ``gain_ratio_pct``
   * - R9
     - Without VDDL the cross-coupled shifters could power up high and put up to 1 mA into the electrode.
       A reset during a pulse left its charge, and ANOD_CODE = 2 with TRIM = -4 wrapped to 254.
     - safety, no row
     - ms_ls has a weak always-on pull-down that holds its output low without VDDL. ms_ctrl resets
       asynchronously, samples and balances once after reset, and saturates the anodic code.
     - ls bench (``powerup_out_v``, VDDH ramped with VDDL absent); controller cases ``ctrl_reset_mid_pulse``,
       ``ctrl_anodic_saturation`` and ``ctrl_reset``
   * - S1
     - A reset at the end of the cathodic phase leaves -200 mV, which needs about 1234 clocks at 16 uA.
       The 1000-clock limit raised FAULT with about -40 mV left, and BAL_CODE = 0 recovered only 10 mV.
     - safety, no row
     - The recovery after reset forces 16 uA and has its own limit of 16,384 clocks, which covers the
       largest charge one phase can leave (1.02 mA for 255 us).
     - controller case ``ctrl_reset_mid_pulse`` (-200 mV recovered in 1232 push clocks without FAULT;
       the worst phase, -2600 mV, in 16,235 clocks)
   * - S2
     - The proof pulse always leaves a positive residue, so no transistor run ever pushed, and a broken
       push path would pass every row.
     - blocks the specification's balancing in both directions
     - A second channel bench exchanges the codes (105 LSB cathodic, 100 anodic) and holds its residual to
       the same 5 mV at every corner.
     - channel_swap bench, project row residual_swap at tt (2.48 mV, 44 push clocks); the ss_cold and
       ff_hot runs are pending, since the ss_cold run had not finished after 35 minutes under load and the
       ff_hot one stops with a time step too small in its first decision; controller case ``ctrl_exchanged_codes``
   * - S3
     - A drawn quantizer judged only in the models configuration needs neither DRC nor LVS, and its
       threshold rows could pass on the schematic.
     - blocks the layout step
     - signoff/quantizer.toml (kind analog) holds the drawn quantizer: DRC, LVS and extraction pass, and
       a planted layout fault (two ladder taps exchanged) is caught by LVS. Its threshold row is not yet
       measured by signoff, because the bench's strobe shifter has no layout (pending).
     - ``signoff run signoff/quantizer.toml``

Review of the first cut
-----------------------

The first cut, with every block as transistors and the proof pulse balanced at tt, was reviewed by reading
its netlists, benches, controller and logs and by short runs. Findings C1 to C14 follow in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - C1
     - Channel runs of tt sample 5 and of channel_swap at ff_hot stopped with a time step too small 31 ns
       into the first decision, where a latch with a limited tail regenerated over 19 to 32 ns and its SR
       latch sat in its high-gain region. The outputs drove nothing but the input bridge.
     - blocks residual_corners
     - ms_comp is a double-tail comparator. The preamplifier and a second diode-loaded stage feed an
       integrating stage with a limited tail, which sets the offset, and a separately clocked
       cross-coupled latch regenerates to the rails in a few ns. Each output drives a kit sg13g2_buf_1 and
       10 fF of wire in the channel and in the quantizer bench. The quantizer bench squares its own
       strobe on VDDH and pauses once a clock, after the strobe through ms_ls and a second pause left
       ss_cold and tt mismatch samples stopped (doc/design-notes.md).
     - residual_corners and residual_swap at every corner (figures in doc/characteristics.md); all 60
       mismatch runs of the quantizer bench finish
   * - C2
     - A channel run at tt took 1073 s of a shared core (1864 s in this project's own profile: 28,688
       accepted points, 153,594 Newton iterations), and CI took 57.5 minutes on 8 cores.
     - blocks CI on a smaller machine
     - A sine clock squared by the kit buffer, ngspice's default truncation tolerance restored
       (``xtrtol=7``), the comparator of C1 and a detective loop that steps half a burst between the
       windows (review D) took the tt run to about 10 minutes of one core. The two signoff configurations
       run side by side. The 3-minute target is not met, CI took 82 minutes and 516 CPU minutes on 8
       cores (README), and the truncation tolerance moves the tt residual by 0.23 mV against a reference
       at reltol 1e-4, more than the 0.05 mV allowed; see signoff/pending.
     - ``scripts/channel_profile.py``; README run-time table; CI prints its wall and CPU time
   * - C3
     - ms_ls drew about 5 uA from VDDH whenever its input was high, from an always-on pull-down.
     - risks rest_current
     - Each shifter holds its output low through a VDDL-absent node that a gate capacitor lifts with
       VDDH and a VDDL-gated device clears, so only leakage flows with VDDL present. With VDDL lost while
       VDDH stays up the output returns low only through leakage (open, in signoff/pending).
     - project row ls_static (pA at tt and ss_cold, 0.31 nA at ff_hot); rest bench at SAFE_SEL =
       UNSAFE_SEL = 11 and BAL_CODE = 15 (63.9 uA at tt)
   * - C4
     - The balancing DAC's single 1u x 2u references gave the pull current a 4.2 % sigma, so a +4 %
       calibration burst at -3 sigma rounded to a trim step of 5.
     - risks trim_after_calibration
     - Each reference is 36 separate unit devices, with unit cells matched to them and a new cascode bias.
     - baldac bench, project rows baldac_push_full and baldac_pull_full (15.2 to 16.8 uA, mean +- 3 sigma of
       10 samples, every corner)
   * - C5
     - No row judged the IDAC's source/sink gain ratio or full scale, so a pure gain slip passed.
     - hides a defect
     - Project rows on the figures the idac bench prints.
     - idac_gain_ratio (+-2 %, mean +- 3 sigma of 10 samples) and idac_full_scale (within 5 % of 1.02 mA),
       every corner
   * - C6
     - No row judged the pulse in the channel runs, so a pulse that never reached ELEC passed.
     - hides a defect
     - Project rows on the start and the clock counts.
     - start_proof (5 to 15 mV), start_swap (-15 to -5 mV), pull_clocks_proof and push_clocks_swap (at
       least 10), every corner
   * - C7
     - A STIM held high through a reset fired a pulse after the recovery, and with CAL_EN one more pulse
       right after CAL_DONE, because the pulse request was armed at reset.
     - safety, no row
     - ms_ctrl resets ``armed`` low and its STIM synchronizer high, so a request fires only after STIM has
       been seen low since reset.
     - controller case ``ctrl_stim_held_reset`` (it fails on the previous controller with one pulse after
       reset and nine pulses for two bursts)
   * - C8
     - The recovery limit of 16,384 clocks covered the largest phase with 0.9 % margin, so a balancing
       current 2 % low raised FAULT with -32 mV left.
     - safety, no row
     - RECOVERY_LIMIT is 24,576 clocks. The largest phase with the cathodic gain 5 % high needs 18,967
       clocks at a balancing current 10 % low, and the limit holds down to about 11 uA.
     - controller case ``ctrl_recovery_weak_balance`` (14.4 uA, cathodic gain 1.05, recovered without
       FAULT); ``ctrl_reset_mid_pulse`` checks that FAULT rises at exactly 24,576 clocks
   * - C9
     - The quantizer bench stopped at a 0.25 mV bracket, so every figure was 0.125 + k x 0.25 mV.
     - minor
     - The bench bisects each trip point below 0.03 mV and prints ``threshold_error_mv`` once for each
       comparator as well.
     - quantizer bench; tests/test_quantizer_search.py runs the bench's search on an ideal comparator with
       known trip points
   * - C10
     - The INL was built from nine simulated codes and the tests passed when the script evaluated only
       those. Code 128 alone was never simulated.
     - minor
     - The idac bench holds code 128 alone after the compliance sweep in each array, the INL takes code
       128 from that current, and the script prints ``superposition_lsb``, codes 127 and 128 less code 255.
     - idac bench (at tt, schematic: superposition -0.43 and -0.37 LSB, sink and source); tests
       ``test_worst_code_between_simulated_codes`` (worst at code 85) and ``test_msb_alone_enters_the_inl``
   * - C11
     - ls_powerup was run with a 10 us VDDH ramp only, and a 10 ns or 100 ns ramp lifted the output to
       0.28 to 0.59 V against the 0.3 V row.
     - risks a safety row
     - The ls bench ramps VDDH over 10 ns, 100 ns, 1 us and 10 us with the strobe shifter's 140 fF and
       with 10 fF, and prints the worst peak.
     - project row ls_powerup (worst 74 mV over the three corners)
   * - C12
     - The d_cosim map test checked a retyped copy of the bit order, so a reordered node list in
       ms_channel.spice showed only in a 20-minute channel run.
     - minor
     - tests/test_cosim_map.py reads the A-device and bridge node lists from netlist/ms_channel.spice
       and compares them with the port map of rtl/ms_ctrl_cosim.sv.
     - ``make test``, with cases for a reordered list, swapped wrapper bits and a missing device
   * - C13
     - Six generated files under build/ were tracked, numpy was installed but never imported, and a table
       row claimed every corner for a row run at tt.
     - minor
     - build/ is untracked, .ci/run installs pytest alone, and each table row states the corners it runs.
     - CI on a fresh clone

Review of the step between the windows
--------------------------------------

The first plan stepped one balancing clock (0.16 mV) between the safe and unsafe windows, and each step
cost a sample clock, the dearest clock of a channel run. The detective loop now steps half a burst there
(BURST / 2 clocks, at least one, at most four: 0.64 mV at the default 8). Before it was built, the changed
plan alone was worked through clock by clock by a reviewer with no part in it, on the specification's
1 kOhm and 100 nF electrode. Its figures held: the proof pulse's 10 mV takes 2 bursts and 8 steps (48
balancing clocks, 11 samples) and reaches the safe window 59 clocks after the first sample at +2.32 mV, and
the worst corner case (balancing current 5 % off, every threshold 2 mV off, starts of 5.8 to 15 mV) still
leaves at most 4.50 mV at clock 150, as before. The calibration counts at code 100 move from 185 to 188 and
TRIM is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - D1
     - With both safe comparators 1.95 mV inward the safe window is +-0.55 mV. At BURST 15 a step of 7
       clocks (1.12 mV) jumps it, and from -9.68 mV the loop oscillates between -0.56 and +0.56 mV until
       the 1000-clock limit raises FAULT.
     - minor
     - The step is capped at 4 clocks (0.64 mV), under the narrowest window of about 1.1 mV.
     - controller case ``ctrl_between_windows`` (narrowed window, BURST 15; it fails on the uncapped step
       with 469 pull clocks)
   * - D2
     - BURST = 0 read as a zero-clock burst would move no charge and never reach the loop limit.
     - safety
     - Already built: ms_ctrl takes BURST = 0 as one clock.
     - controller case ``ctrl_loop_limit``
   * - D3
     - The plan's reach of 24 mV starting residue within 150 clocks is the single-clock figure.
     - minor
     - With the half-burst step the reach is about 26 mV. The plan's document is not this project's to
       edit, so the figure is corrected here and in the datasheet when it is written.
     - none (a figure)
   * - D4
     - A reset late in a cathodic phase leaves up to -200 mV, beyond what the 1000-clock loop limit can
       recover.
     - safety
     - Already built: the recovery after reset has its own limit of 24,576 clocks (S1, C8).
     - controller cases ``ctrl_reset_mid_pulse`` and ``ctrl_recovery_weak_balance``
   * - D5
     - At BAL_CODE 0 (1 uA) the 1000-clock limit raises FAULT for residues above 12.5 mV, so the proof
       pulse at a +2 % gain corner (14.2 mV) ends in FAULT with 4.19 mV left. This was true of the first
       plan too.
     - minor
     - Not changed. The limit is a safety stop counted in clocks, and the datasheet will give the largest
       residue each balancing current clears.
     - none
   * - D6
     - Calibration at non-default thresholds (unsafe 6 mV with the balancing DAC 5 % low and BURST 15, or
       safe 4 or 5 mV) can end 1.2 LSB over-trimmed, because a later burst's count rounds to zero.
     - risks trim_after_calibration off the default thresholds
     - Not changed. The threshold selects reach the ladder through their level shifters, not through
       ms_ctrl, so the controller can't force the defaults. Calibration is specified at the default
       thresholds, where the worst case leaves 0.16 LSB.
     - none; the datasheet will state the condition
   * - C14
     - No schematic held a wire, so a reviewer checked the netlists instead.
     - minor for rows, blocks review
     - Every leaf (ms_comp, ms_ladder with ms_mux4, ms_quantizer, ms_ls, ms_baldac, ms_idac and ms_bias)
       is drawn by topology with wires. Each pin keeps one name from the channel to the leaf, most
       significant bit first.
     - the quantizer's LVS holds the drawn cells against these schematics; the redrawn ladder and
       quantizer were compared with the previous netlists by netgen, ms_idac and ms_bias line by line;
       tests/test_cosim_map.py checks that the front end's pins keep their names and bit order; every
       bench at tt gave the same figures before and after the rename

Review of a shared VDDL-absent detector
---------------------------------------

Each shifter holds its own power-up circuit, which releases once when VDDL first rises, so with VDDH up and
VDDL lost a shifter returns low only through leakage (ls_vddl_loss in signoff/pending). The planned change
puts one VDDL-absent detector, ms_vddl, on VDDH and drives a LOW_OFF input of all 21 shifters from it,
which also takes about 120 devices out of the channel deck. Before anything is built, the specification
and the changed plan alone were worked through by a reviewer with no part in the design, on stand-ins of
the detector and of 21 shifters built of kit devices (tt 27 C, ss -40 C, ff 85 C and sf -40 C at VDDH 3.0
and 3.6 V, LOW_OFF loaded by 42 forcing gates and about 1.5 mm of wire). The figures are the stand-ins',
not the project's cells. The change is not built: each row gives the fix that the plan now carries, and
none is covered by a run of the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix in the plan (not built)
     - Covered by
   * - V1
     - The detector as first planned (a VDDL-gated NMOS on a weak load, squared by two inverters) rose late
       on a 10 ns VDDH ramp: LOW_OFF reached 0.5 V 40 to 136 ns into the ramp and a shifter output peaked at
       0.48 V (ff, 3.6 V), and on a 10 us ramp at 0.40 V, against the 0.3 V of ls_powerup.
     - blocks ls_powerup
     - A power-up aid: MIM capacitors from VDDH to the sense node and from the first inverter's output to
       VSS (about 7 x 7 um each on the stand-in), which gave peaks of 45 mV on 10 ns ramps and 7.5 mV or
       less on 1 to 10 us ramps at every corner and supply.
     - not built; the ls bench with LOW_OFF loaded by all 21 shifters' gates and the wire (V8)
   * - V2
     - LOW_OFF releases at VDDL = 0.70 V (ff, 3.0 V) to 0.89 V (ss -40 C, 3.6 V), and at 0.875 V at sf
       -40 C, 3.6 V; the release point rises with VDDH. The worst margin to the lowest legal 1.08 V is 0.19 V.
     - minor
     - The plan states the release range and its dependence on VDDH; sf -40 C at 3.6 V joins the crossings.
     - not built; make crossings
   * - V3
     - The sense node swings from 2 V to 1 V over 14.5 mV of VDDL, so hysteresis in the inverters gives about
       10 mV at VDDL; without a hysteresis device a 1 ms VDDL ramp with 20 mV of ripple toggled LOW_OFF 22
       times.
     - risk
     - Hysteresis as a current at the sense node: a long PMOS beside the load, gated by the first
       inverter's output, at least 100 mV of VDDL hysteresis (140 to 170 mV on the stand-in, 2 transitions a
       ramp).
     - not built; an ls case with a slow rippled VDDL ramp
   * - V4
     - VDDL falling in 1 us with an input high: LOW_OFF rises 0.26 to 0.34 us after VDDL crosses the trip
       point and every output is below 0.3 V 3 ns later, inside the plan's 10 us.
     - none
     - None.
     - not built; the ls bench's VDDL-loss case
   * - V5
     - VDDL sagging slowly (1 ms) or parked between the trip point and the shifter's own switching level:
       the shifter holds its output high with LOW_OFF still low, from VDDL 0.80 to 0.95 V (ss -40 C), 0.70 to
       0.85 V (tt) and 0.60 to 0.70 V (ff), even when the controller drives its input low. EN_C or EN_A can
       then stay on with RST_N low, 400 uA at code 100, and the plan's "no current reaches ELEC while RST_N is
       low or VDDL is absent" fails in that window. The shifters as built, whose power-up circuit never re-arms,
       were not run in this case.
     - safety
     - EN_C, EN_A, PUSH and PULL get a weak pull-up (about 0.5 uA, a long PMOS stack) on the node that the
       true input pulls low, so they fail low at any VDDL (31 to 42 ns on the stand-in, with the turn-off at
       1.08 V and ss -40 C still 4 ns). The ls row's return time counts from VDDL crossing 1.08 V. The
       datasheet states that RST_N must be low whenever VDDL is below 1.08 V.
     - not built; an ls case with VDDL held at each sagged level and the input driven low
   * - V6
     - A single long PMOS load of 0.3u/10u draws 3.0 uA (tt, 3.3 V) and 4.3 uA (ss -40 C, 3.6 V) against the
       1 uA budget.
     - risk
     - The load is at least 60 um of length at 0.3 um width (0.37 to 0.80 uA on the stand-in). The fail-low
       pull-ups of V5 draw nothing at rest, because the enables rest low; SS and US, which rest high, get none.
     - not built; the rest bench (rest_current) and the ls bench's static current
   * - V7
     - VDDL left floating when off leaves the sense gate undefined; at VDDL 0.3 V the sense device passes
       about 1 nA against 0.37 uA of load, and its off-leakage at 85 C is 2.5 pA.
     - minor
     - The plan defines "absent" as VDDL at or below 0.3 V, grounded when off.
     - none (a condition for the datasheet)
   * - V8
     - An ls bench with one shifter would hide V1, because the detector's edge depends on its load.
     - risk
     - The ls bench loads LOW_OFF with all 21 shifters' forcing gates and an estimated wire of about
       750 Ohm and 150 fF.
     - not built
   * - V9
     - A VDDH slew above 0.13 V/ns through the power-up capacitor, or a VSS offset of 190 mV, would flip
       LOW_OFF; a 1 mA pulse through about 1 Ohm of return gives 1 mV.
     - minor
     - VSS and VDDL reach the detector away from the IDAC's return path.
     - none (a layout rule)
   * - V10
     - One net protects all 21 shifters: an open or a detector stuck low removes every shifter's protection,
       where each shifter had its own.
     - risk
     - The fail-low enables of V5 give a second, independent path; an ls case drops VDDL in the middle of
       EN_C high with 21 shifters.
     - not built
   * - V11
     - The detector adds 0.4 to 0.8 uA to the rest current, 74 uA planned against the 120 uA row.
     - none
     - None.
     - rest bench (rest_current), once built

Review of the comparator equalizer
----------------------------------

Equalizing switches in every comparator, driven by the new leaf ms_eq, and a 50 ns step cap in the
channel decks were reviewed before they were built, from the specification and the changed plan alone,
by a reviewer with no part in the design. The reviewer worked the controller's sequences, the switches'
resistance and charge and the bench by arithmetic and short runs of its own on kit devices (one core, at
ss 0 C 3.0 V, tt and ff 85 C 3.6 V). Q1 is the fault that the change mends. Q2 to Q7 are the review's
findings, each checked against the built cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - Q1
     - After a balancing clock the preamplifiers had not recovered by STROBE, so the loop's trip points lay
       1.4 to 2.1 mV outward on the extracted quantizer and the loop stopped outside the safe window.
     - blocks residual_corners and the threshold rows
     - Switches across OA/OB and PA/PB, closed by EQ_H while any DAC drives ELEC.
     - quantizer configuration: threshold_error_loop, threshold_error_stimulation, loop_trip_shift,
       stimulation_trip_shift; residual_swap_residue
   * - Q2
     - Without mismatch the latch has no offset, so a stage half settled at STROBE would still pass the
       0.1 mV shift rows. With poles near 100 ns the stages reach about 94 % in 0.45 us, which gives about
       40 uV on a 3-sigma latch offset.
     - risk
     - None in CI, because 60 more extracted runs would not fit. The shifts were run once on three mismatch
       samples of the schematic quantizer at ff_hot.
     - ``signoff sim`` of the loop bench with ``--samples 3`` (design notes, window quantizer)
   * - Q3
     - The bench steps ELEC and EQ_H together, while in the channel EQ_H opens 1 to 2 ns after the
       balancing DAC's enable falls. Each 10 ns by which EQ_H led the end of the step would cost about
       20 uV of trip point.
     - risk
     - None. ms_eq opens EQ_H only after the last complement rises, and the shifters' delays and skew
       are 2.5 ns or less (ls rows).
     - the channel runs, whose loop reads the sample at 2.71 mV as outside
   * - Q4
     - An NMOS switch does not conduct across nodes near 2 V or higher (830 kOhm at ss with 2.0 V).
     - minor
     - None needed: OA/OB and PA/PB are NMOS diode loads near 0.8 V, where the switch has about 4 kOhm.
     - quantizer bench, loop_trip_shift
   * - Q5
     - ms_eq adds a gate to the complements of EN_C, EN_A, PUSH and PULL, which could slow a weak shifter.
     - risk
     - None needed: each NAND input adds about 3 fF, and the ls bench loads each shifter output with
       140 fF.
     - ls bench (ls_delay, ls_delay_fall, ls_skew)
   * - Q6
     - A comparator strobed with its switches closed would decide on its own offset or hang.
     - minor
     - None needed: ms_ctrl raises STROBE only in sample clocks, with both DACs off.
     - controller bench; channel runs
   * - Q7
     - Outside the change: a reset during a phase at code 255 leaves 510 mV, 3190 clocks at 16 uA, more
       than the loop's 1000-clock limit.
     - safety, in the plan only
     - None needed: the built controller clears after reset with a limit of 24,576 clocks.
     - controller case ``ctrl_reset_mid_pulse``

Review of the equalizer's delayed release
-----------------------------------------

ms_eq's release delay was reviewed before it was built, from the specification and the plan with the
change alone, by a reviewer with no part in the design. The reviewer simulated a delay cell of its own
sizing on kit devices (one core, at ss 0 C 3.0 V, tt, ff 85 C 3.6 V, ss 85 C 3.0 V and ff 0 C 3.6 V) and
worked the controller's sequences, the settling after release and the bench by arithmetic. E1 is the
fault that the change mends; E2 to E8 are the review's findings, each checked against the built cell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - E1
     - With EQ_H falling at the step, the first stage's slow tail left PA/PB 12 mV apart at STROBE, so the
       extracted loop trip points lay 0.09 to 0.26 mV outward of those from rest.
     - blocks loop_trip_shift
     - ms_eq releases EQ_H 117 to 155 ns after the last enable falls.
     - quantizer configuration: loop_trip_shift; eq bench: eq_release_delay
   * - E2
     - The slowest release is at ss 85 C 3.0 V, a corner outside the specification's three; with a
       0.2 V sag on VDDH it could leave under 0.25 us before STROBE.
     - risk
     - A 0.5u/30u pull-up on an 8u x 8u MIM capacitor: 205 ns at ss 85 C 3.0 V and 92 ns at ff 0 C 3.6 V
       (delay deck of the cell alone, run once outside CI), 155 ns at ss_cold.
     - eq_release_delay at the three corners, 80 to 250 ns
   * - E3
     - After release the stages settle from balance, so a latch offset with mismatch is referred to the
       input through less gain; at 0.25 us left the trip point after a step could differ from rest by
       about 0.36 mV at 3 sigma.
     - risk
     - None in CI: the loop bench with mismatch on the extracted quantizer would not fit. The release
       leaves 0.3 us or more before STROBE at the three corners.
     - not covered by a mismatch run of the change
   * - E4
     - The earliest release (92 ns at ff 0 C 3.6 V) may come before a larger step, 64 mV on a 4 kOhm
       electrode, has settled.
     - risk
     - None. A 16 mV step released at 100 ns left 0.11 mV on PA/PB at STROBE on the extracted quantizer
       against 0.06 mV at 150 ns (transient runs outside CI).
     - not covered for a 64 mV step
   * - E5
     - The quantizer bench feeds ms_eq directly, without the level shifter's delay and edge.
     - minor
     - None needed: the DAC's enable and ms_eq's input come from the same shifter output in the channel,
       so the step and the release keep their order; the shifters' delays are held by the ls rows.
     - eq bench (through ms_ls); channel runs
   * - E6
     - The 0.5 us from the clock edge to STROBE is the squared sine's high phase, which can shrink by about
       30 ns.
     - minor
     - None needed: 0.3 us or more remain after release at the three corners.
     - channel runs
   * - E7
     - A sequence that left EQ_H high at STROBE: none found. Balancing runs hold the enables without a
       gap, a one-clock pulse resets the capacitor in about 2 ns, and IPG = 0 filters the shifters' skew.
     - none
     - None needed.
     - controller bench; channel runs
   * - E8
     - The output inverter's slow input draws about 8.6 pC at each release, during active clocks only;
       power-up pulses EQ_H to 2.3 V with no strobe; static current under 1 nA.
     - minor
     - None needed.
     - rest bench (rest_current)
