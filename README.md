# Maystim

Maystim is one charge-balanced current-stimulator channel for implantable and wearable
neuromodulation chips, in IHP SG13G2. It drives an electrode with biphasic constant-current pulses
from an 8-bit IDAC, then samples the electrode between pulses with a four-comparator window quantizer.
A push/pull balancing DAC drives any residue outside the safe window back inside it (the detective
loop). At start-up the controller counts that balancing charge over bursts of pulses and turns it into
an anodic code correction (the preventive loop). The residual after each pulse is held within 5 mV of
V_MID. The technique follows "A 24-Channel Neurostimulator IC With Channel-Specific Energy-Efficient
Hybrid Preventive-Detective Dynamic-Precision Charge Balancing" (IEEE Access, 2021), sections II.A
to II.D.

The front end runs on sg13_hv devices at 3.3 V and the controller on sg13g2_stdcell logic at 1.2 V.
[doc/datasheet.md](doc/datasheet.md) is the user guide: block diagram, ports, operating conditions,
timing, calibration, the model, and the curves.

## Results

Every row of the specification and every project row is listed below with the bench that measures it.
The figures stand once, in [doc/characteristics.md](doc/characteristics.md), which
scripts/datasheet_table.py generates from the values of one `signoff run` and which names, for each row,
whether its figures come from the schematic, the extracted quantizer or the model. signoff/pending lists
every item that is not met or not built, with its reason.

| row | limit | bench, netlist | corners |
|---|---|---|---|
| residual_typical | at most 5 mV | channel, schematic | tt (ss_cold and ff_hot also run) |
| residual_corners | at most 5 mV | channel, schematic, 5 samples | tt, ss_cold, ff_hot |
| threshold_error_up, sp, sn, un | within +-2 mV, mean +- 3 sigma of 20 samples | quantizer, schematic with estimated wire loads | tt, ss_cold, ff_hot |
| threshold stretch rows | within +-1.2 mV | the same runs; stretch rows gate nothing | tt, ss_cold, ff_hot |
| threshold_error_drawn (quantizer configuration) | within +-2 mV, each comparator | quantizer, extracted layout | tt, ss_cold, ff_hot |
| threshold_error_loop, threshold_error_stimulation (quantizer configuration, project rows) | within +-2 mV, each comparator, after a balancing step and after a stimulation phase | quantizer (tb/quantizer_loop.sp), extracted layout | tt, ss_cold, ff_hot |
| loop_trip_shift, stimulation_trip_shift (quantizer configuration, project rows) | within +-0.1 mV of the trip point from rest | quantizer (tb/quantizer_loop.sp), extracted layout | tt, ss_cold, ff_hot |
| idac_inl | within +-1.5 LSB, 10 samples | idac, schematic, code 128 measured alone | tt, ss_cold, ff_hot |
| idac_compliance | at most 2 % from 0.9 to 2.2 V | idac, schematic, 0 and 85 C | tt, ss_cold, ff_hot |
| rest_current | at most 120 uA | rest, schematic, SAFE_SEL = UNSAFE_SEL = 11, BAL_CODE = 15 | tt |
| ladder_loop_stability | at least 45 deg | ladder_loop, schematic | tt, ss_cold, ff_hot |
| trim_after_calibration | within +-1 LSB at +4 % and -4 % | calibration (command), model with block parameters from the schematic | tt, ss_cold, ff_hot |
| model_agreement | at most 1 mV | agreement (command), model against the schematic channel | tt |
| controller_bench, controller_reset | no failed check, no unknown output | controller (command), Icarus around the model | none bears on it |
| flow_drc, flow_setup, flow_hold | no violation, no negative slack | flow (command), ORFS on ihp-sg13g2, slow and fast Liberty with a 5 % derate | none bears on it |
| residual_swap (project row) | at most 5 mV | channel_swap, schematic | tt, ss_cold, ff_hot |
| residual_swap_residue (project row) | at most 5 mV | channel_residue (command), codes exchanged with -0.15 mV left on the capacitor, mismatch seed 7, schematic | ff_hot |
| start_proof, start_swap (project rows) | 5 to 15 mV, -15 to -5 mV | channel and channel_swap | tt, ss_cold, ff_hot |
| pull_clocks_proof, push_clocks_swap (project rows) | at least 10 clocks | channel and channel_swap | tt, ss_cold, ff_hot |
| idac_gain_ratio, idac_full_scale (project rows) | +-2 % at mean +- 3 sigma; 0.969 to 1.071 mA | idac, schematic, 10 samples | tt, ss_cold, ff_hot |
| baldac_push_full, baldac_pull_full (project rows) | 15.2 to 16.8 uA, mean +- 3 sigma of 10 samples | baldac, schematic | tt, ss_cold, ff_hot |
| ls_static, ls_delay, ls_delay_fall, ls_skew, ls_powerup (project rows) | 0.1 uA, 50 ns, 50 ns, 20 ns, 0.3 V | ls, schematic | tt, ss_cold, ff_hot |
| eq_set_delay, eq_release_delay (project rows) | at most 10 ns; 80 to 250 ns | eq, schematic, ms_eq behind a level shifter, loaded with the eight switch gates | tt, ss_cold, ff_hot |

Planted faults, each applied to a copy by signoff: idac_cascode_bias (caught by idac_compliance),
idac_source_bit3_width (trim_after_calibration), ctrl_trim_truncated (controller_bench) and, in the
quantizer configuration, layout_swapped_taps (LVS). The crossings of the ranges, run once outside CI, are
in [doc/crossings.md](doc/crossings.md).

## Layout

The window quantizer (ms_ladder and four ms_comp) is drawn by layout/quantizer.tcl with Magic's IHP
device generators: 260.5 x 268.3 um, DRC clean and LVS matched (`signoff run signoff/quantizer.toml`).
The picture is generated from the GDS by layout/finish.py.

![ms_quantizer layout](doc/ms_quantizer_layout.png)

## Run time

| run | time | cores | note |
|---|---|---|---|
| channel at tt, first cut | 1864 s | one core, machine shared | `python3 scripts/channel_profile.py` on the first cut's deck |
| channel at tt | 777 s of CPU | one core, up to nine runs sharing the machine | `signoff sim` of the channel deck at tt, nominal, at reltol 1e-3 and trtol 1 with the 50 ns step cap, against the 3 minutes planned; with `xtrtol=7` and a 40 ns cap it took 335 s |
| channel at tt, pulse clock (a trial, not in the decks) | 776 s | one core, up to eight runs sharing the machine | the same deck with a pulse clock and `rusage all` (48,061 Newton iterations); at reltol 1e-4 with ngspice's own step control it took 2698 s |
| channel at ss_cold and ff_hot, nominal and 5 mismatch samples, pulse clock (a trial) | 65 and 70 CPU minutes for 6 runs | three cores | `signoff sim signoff/maystim.toml channel --corner ss_cold -j 3` and the same at ff_hot |
| quantizer, one mismatch sample | about 3.5 min (229 s for tt sample 1, 54,477 Newton iterations) | one core, 8 runs sharing 8 cores | the CI rehearsal below, and a copy of the tt sample 1 run folder with `rusage all` |
| calibration at tt | 300 s | one core, machine loaded | the CI rehearsal below (idac, baldac and quantizer blocks, then the model) |
| agreement at tt | 856 s | one core, machine loaded | the CI rehearsal below (blocks, channel deck and model) |
| controller flow | 380 s | 4 threads | the CI rehearsal below |
| extracted quantizer, the three corners | 857 s | three cores | `signoff run signoff/quantizer.toml` in the CI rehearsal below |
| extracted quantizer, rest, after a balancing step and after a stimulation phase | 733 s at ff_hot, about 18 minutes at tt, over 40 minutes at ss_cold, where the 40-minute limit stopped it before its last comparator's two step cases; 55 to 60 minutes at ss_cold in the CI rehearsals below (the quantizer configuration's spec check took 3583 s and 3297 s) | one core each, up to ten runs sharing the machine | `signoff sim signoff/quantizer.toml quantizer --corner CORNER` with ms_eq's delayed release, and the CI rehearsals of 51567db and ce3a340 |
| whole CI | 3895 s wall, 446 CPU minutes | 8 | `.ci/run` on a fresh clone of commit 49838c2 with an empty HOME, the machine otherwise idle. It passed with SIGNOFF PASS for both configurations, and it is far over the 30 minutes and 150 CPU minutes planned (signoff/pending) |
| whole CI with the pulse clock (a trial) | 5012 s wall, about 515 CPU minutes (the shell's `time`) | 8 | `.ci/run` on a fresh clone of commit 1d02a6e with an empty HOME, with up to three runs of other work sharing the machine. It failed: the tt channel run of sample 4 stopped with a time step too small, so residual_corners gave no value and the maystim configuration ended SIGNOFF FAIL (design notes, channel simulation). The decks went back to the sine clock |
| whole CI | 4948 s wall, 516 CPU minutes | 8 | `.ci/run` on a fresh clone of commit fba0be1 with an empty HOME, the two configurations side by side; the end of the rehearsal below shared the machine for its first 27 minutes. It passed, and it is far over the 30 minutes and 150 CPU minutes planned (signoff/pending) |
| whole CI, configurations in sequence | 5866 s wall, 535 CPU minutes | 8 | `.ci/run` on a fresh clone of commit 29e171c with an empty HOME; `make crossings` shared the machine for its first 32 minutes and the rehearsal above for its last 27. It passed |
| whole CI | 4646 s wall, 545 CPU minutes (the shell's `time`) | 8 | `.ci/run` on a fresh clone of commit 51567db with an empty HOME, with up to two channel runs of other work sharing the machine for its first 17 minutes. maystim ended SIGNOFF PASS (its spec 4320 s); quantizer ended SIGNOFF FAIL on stimulation_trip_shift at ss_cold, which now stands in signoff/pending, its extracted runs taking up to 3583 s |
| whole CI | 4383 s wall, 515 CPU minutes (CI's own count) | 8 | `.ci/run` on a fresh clone of commit ce3a340 with an empty HOME, the machine otherwise idle. It passed: SIGNOFF PASS for maystim and SIGNOFF OPEN for quantizer, whose stimulation_trip_shift stands in signoff/pending. It is far over the 30 minutes and 150 CPU minutes planned (signoff/pending) |

## Blocks and files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols (ms_bias, ms_idac, ms_baldac, ms_ladder, ms_mux4, ms_comp, ms_quantizer, ms_eq, ms_ls) |
| netlist/ | ms_frontend.spice and ms_channel.spice, the hand-written levels above the leaves |
| rtl/ | ms_ctrl.sv and its d_cosim wrapper ms_ctrl_cosim.sv |
| model/ | the real-number model ms_channel_model.sv, its bench for the long records, and the short block decks that give its parameters |
| flow/ | the controller's ORFS configuration, SDC and run script |
| layout/ | the quantizer's Magic script and its KLayout finishing step |
| tb/ | ngspice testbenches, the controller's self-checking Icarus bench, and tb/crossings.toml for the once-only crossing runs |
| scripts/ | measurements that the benches run after ngspice, the command benches, the channel profiler and the datasheet's generators |
| signoff/ | maystim.toml (kind models), quantizer.toml (kind analog, the drawn quantizer), the copies of the locked limits, and the pending list |
| tests/ | tests of the measurements, the controller's Icarus cases, and planted faults |
| doc/ | datasheet, generated characteristics and plots, design notes, the design-review table and the crossings |

## Building and checking

You need the tools that the machine provides: ngspice 45 with d_cosim and Icarus (ivlng), xschem,
Icarus Verilog, Magic, KLayout's Python module, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. You also
need `signoff`, the project's sign-off command. It judges what the project builds, and its last line is
the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

| command | what it does |
|---|---|
| `make` | netlists every schematic with xschem, builds the controller for d_cosim, draws the quantizer, and runs the proof pulse at tt |
| `make test` | pytest over the measurements, the node lists of the co-simulation and the controller's Icarus cases |
| `make check` | `make test`, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws ms_quantizer into build/layout/ and renders doc/ms_quantizer_layout.png |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (tb/crossings.toml), outside CI |
| `make controller`, `make flow` | the controller's bench around the model, and its OpenROAD flow, outside signoff |
| `make model-records` | calibration from every code, residual against starting residue and linearity on the model, outside CI |

`.ci/run` installs pytest and matplotlib, builds everything from source and calls `make check`. It prints its wall time
and the CPU time of every process it waited for.

While you design, run one bench at one corner, for example
`signoff sim signoff/maystim.toml channel --corner tt --samples 0`. To see where a channel run spends its
time, run `python3 scripts/channel_profile.py build/signoff/maystim.sim.channel/spec/channel/tt` after it.
