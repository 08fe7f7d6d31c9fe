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
     - Not met. The channel deck holds about 830 PSP and r3_cmc devices, and a run takes about 19 minutes at
       tt and over 35 at ss_cold with eight to eleven runs sharing the 8-core machine, against the 3 minutes planned. A quantizer run
       takes about a minute under the same load. The controller strobes only on sample clocks, which took
       the channel run from about 400 to about 60 time points for each clock without a decision. CI
       prints its wall time.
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
     - Not built yet. The quantizer's layout gets a configuration of kind analog of its own, with the
       threshold rows judged on its extracted netlist.
     - pending until the layout is drawn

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
   * - C10
     - The INL was built from nine simulated codes and the tests passed when the script evaluated only
       those. Code 128 alone was never simulated.
     - minor
     - The idac bench holds code 128 alone after the compliance sweep in each array, the INL takes code
       128 from that current, and the script prints ``superposition_lsb``, codes 127 and 128 less code 255.
     - idac bench (at tt, schematic: superposition -0.43 and -0.37 LSB, sink and source); tests
       ``test_worst_code_between_simulated_codes`` (worst at code 85) and ``test_msb_alone_enters_the_inl``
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
