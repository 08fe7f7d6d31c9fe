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

```
 CLK RST_N config (1.2 V)                             VDDH 3.3 V   IBIAS 10 uA   VMID 1.65 V
        |                                                               |            |
 +------v--------------+  D[7:0] EN_C EN_A   +--------+  +--------------v--+          |
 | ms_ctrl (SV, 1.2 V) |--B[3:0] PUSH PULL-->| ms_ls  |->| ms_idac  (8 bit) |--+      |
 | pulse sequencer     |--STROBE------------>| x21    |->| ms_baldac(4 bit) |--+ ELEC |
 | detective loop      |  SS[1:0] US[1:0] -->|        |->| ms_quantizer     |<-+------+-- 1 kOhm -- 100 nF -- VMID
 | calibration         |<--UP SP SN UN (1.2 V, held)----| ms_ladder + 4 x ms_comp        (bench load)
 +---------------------+                     +--------+  +-- ms_bias (IBIAS to every reference)
```

## Results

Figures marked schematic come from the xschem netlists with estimated wire loads, simulated in ngspice 45
through `signoff`. Figures marked extracted come from the drawn quantizer, extracted by Magic with
capacitance only. The real-number model does not exist yet, so no figure comes from the model. Each row
names the run that made it, and signoff/pending lists every row that is not met or not built, with its
reason.

| row | limit | figure | source and run |
|---|---|---|---|
| residual_typical | at most 5 mV | 1.79 mV at tt (start 10.11 mV, 52 pull clocks); 3.15 mV at ss_cold; a reference run at reltol 1e-4 with ngspice's own step control gave 2.72 mV on the previous comparator netlist, against 2.48 mV with the decks' tolerances (pending) | schematic, `signoff sim signoff/maystim.toml channel --corner C --samples 0` |
| residual_corners | at most 5 mV, every corner, 5 samples | tt 1.40 to 3.12 mV and ff_hot 1.79 to 3.16 mV (CI rehearsal before the node shunt); ss_cold samples 1.46 to 2.81 mV with the node shunt | schematic, the stopped CI rehearsal and `signoff sim signoff/maystim.toml channel --corner ss_cold --samples 5` |
| residual_swap (project row) | at most 5 mV, every corner | 1.95 mV at tt (start -9.55 mV, 48 push clocks), 1.94 mV at ss_cold, 1.67 mV at ff_hot | schematic, `signoff sim signoff/maystim.toml channel_swap --corner C --samples 0` |
| start_proof, start_swap, pull_clocks_proof, push_clocks_swap (project rows) | 5 to 15 mV, -15 to -5 mV, at least 10 clocks | tt samples 9.65 to 12.07 mV and 44 to 64 pull clocks; ff_hot samples 8.66 to 11.43 mV and 36 to 60 pull clocks | schematic, CI rehearsal of this state |
| threshold_error_up, sp, sn, un | within +-2 mV, mean +- 3 sigma of 20 samples | tt -1.72 to +1.60 mV, ff_hot -1.87 to +1.83 mV; at ss_cold some samples stop with a time step too small during the search (sample 11 with the buffered strobe), so the four rows stand in signoff/pending | schematic, `signoff sim signoff/maystim.toml quantizer --corner C` |
| threshold stretch rows | within +-1.2 mV | missed at tt and ff_hot (worst -1.87 mV); stretch rows gate nothing | same runs |
| threshold_error_drawn (quantizer configuration) | within +-2 mV, each comparator | -0.118 to +0.033 mV at tt, ss_cold and ff_hot; signoff does not yet measure the row, because the bench strobes through ms_ls, which has no layout (pending) | extracted, `signoff sim signoff/quantizer.toml quantizer --corner C` |
| quantizer DRC and LVS | zero errors, match | 0 errors; 260 devices and 139 nets match | extracted layout, `signoff run signoff/quantizer.toml` |
| idac_inl | within +-1.5 LSB, 10 samples | worst -0.90 LSB (tt), -0.83 (ss_cold), -0.84 (ff_hot), code 128 measured alone | schematic, `signoff sim signoff/maystim.toml idac --corner C` |
| idac_compliance | at most 2 %, 0 and 85 C | worst 0.153 % (ss_cold, 0 C) | same runs |
| idac_full_scale, idac_gain_ratio (project rows) | 0.969 to 1.071 mA; +-2 % at mean +- 3 sigma | 1.019 to 1.021 mA; -1.53 to +1.68 % | same runs |
| baldac_push_full, baldac_pull_full (project rows) | 15.2 to 16.8 uA, mean +- 3 sigma of 10 samples | push 15.73 to 16.48 uA, pull 15.74 to 16.34 uA over the three corners | schematic, `signoff sim signoff/maystim.toml baldac --corner C` |
| rest_current | at most 120 uA at tt | 63.9 uA at SAFE_SEL = UNSAFE_SEL = 11 and BAL_CODE = 15, IBIAS included | schematic, `signoff sim signoff/maystim.toml rest --corner tt` |
| ladder_loop_stability | at least 45 deg | 84.7 deg at tt | schematic, `signoff sim signoff/maystim.toml ladder_loop --corner tt` |
| ls_delay, ls_skew, ls_static, ls_powerup (project rows) | 50 ns, 20 ns, 0.1 uA, 0.3 V | worst 2.46 ns delay (ss_cold), 0.61 ns skew, 0.31 nA static (ff_hot), 74 mV at power-up over ramps of 10 ns to 10 us | schematic, `signoff sim signoff/maystim.toml ls --corner C` |
| trim_after_calibration, model_agreement, controller_*, flow_* | | not built yet (pending) | |

The controller's 18 Icarus cases pass under `make test`.

## Layout

The window quantizer (ms_ladder and four ms_comp) is drawn by layout/quantizer.tcl with Magic's IHP
device generators: 260.5 x 268.3 um, DRC clean and LVS matched (`signoff run signoff/quantizer.toml`).
The picture is generated from the GDS by layout/finish.py.

![ms_quantizer layout](doc/ms_quantizer_layout.png)

## Run time

| run | time | cores | note |
|---|---|---|---|
| channel at tt, first cut | 1864 s | one core, machine shared | `python3 scripts/channel_profile.py` on the first cut's deck |
| channel at tt, this state | 10 min of CPU | one core, machine shared | `signoff sim signoff/maystim.toml channel --corner tt --samples 0`, against the 3 minutes planned |
| quantizer, one sample | 1 to 6 min of CPU | one core, machine loaded 12 to 17 on 8 cores | CI rehearsal of this state |
| extracted quantizer, one corner | 7 to 15 min | one core, machine loaded | `signoff sim signoff/quantizer.toml quantizer --corner C` |
| whole CI | not measured to its end | 8 | the rehearsal of this state on a fresh clone shared the machine with other runs and had not finished when the state was committed; by the runs above it takes about an hour on 8 cores and far more than 150 CPU minutes |

## Blocks and files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols (ms_bias, ms_idac, ms_baldac, ms_ladder, ms_mux4, ms_comp, ms_quantizer, ms_ls) |
| netlist/ | ms_frontend.spice and ms_channel.spice, the hand-written levels above the leaves |
| rtl/ | ms_ctrl.sv and its d_cosim wrapper ms_ctrl_cosim.sv |
| layout/ | the quantizer's Magic script and its KLayout finishing step |
| tb/ | ngspice testbenches, and tb/crossings.toml for the once-only crossing runs |
| scripts/ | measurements that the benches run after ngspice, and the channel profiler |
| signoff/ | maystim.toml (kind models), quantizer.toml (kind analog, the drawn quantizer), the copies of the locked limits, and the pending list |
| tests/ | tests of the measurements, the controller's Icarus cases, and planted faults |
| doc/ | design notes, the design-review table and the layout picture |

## Building and checking

You need the tools that the machine provides: ngspice 45 with d_cosim and Icarus (ivlng), xschem,
Icarus Verilog, Magic, KLayout's Python module, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. You also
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

`.ci/run` installs pytest, builds everything from source and calls `make check`. It prints its wall time
and the CPU time of every process it waited for.

While you design, run one bench at one corner, for example
`signoff sim signoff/maystim.toml channel --corner tt --samples 0`. To see where a channel run spends its
time, run `python3 scripts/channel_profile.py build/signoff/maystim.sim.channel/spec/channel/tt` after it.
