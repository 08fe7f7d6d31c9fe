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

Every figure below comes from the schematic (xschem netlists with estimated wire loads), simulated in
ngspice 45 through `signoff`. No block is drawn yet, and the real-number model does not exist yet, so no
figure comes from an extracted layout or from the model. The run named in each row made the figure.
signoff/pending lists every row that is not met or not built, with its reason.

| row | limit | figure | run |
|---|---|---|---|
| residual_typical | at most 5 mV | 2.68 mV (start 10.4 mV, 47 pull clocks, no push) | `signoff sim signoff/maystim.toml channel` |
| residual_corners | at most 5 mV, every corner, 5 samples | tt samples 1 to 4: 1.62 to 2.79 mV; ff_hot samples 1 to 3: 1.52 to 2.87 mV; tt sample 5 stops with a time step too small in its first decision; the ss_cold samples had not finished after 40 minutes (pending) | `signoff sim signoff/maystim.toml channel` |
| residual_swap (project row) | at most 5 mV, at tt; ss_cold and ff_hot pending | 2.48 mV at tt (start -9.6 mV, 44 push clocks, no pull); the ff_hot run stops in its first decision | `signoff sim signoff/maystim.toml channel_swap` |
| threshold_error_up, sp, sn, un | within +-2 mV, mean +- 3 sigma of 20 samples | worst 1.45 mV (UP at ff_hot); tt 1.34, ss_cold 1.29 | `signoff sim signoff/maystim.toml quantizer --corner C` |
| threshold_error stretch rows | within +-1.2 mV | missed at every corner (worst 1.45 mV); stretch rows gate nothing | same runs |
| idac_inl | within +-1.5 LSB, 10 samples | worst 0.43 LSB (ss_cold) | `signoff sim signoff/maystim.toml idac --corner C` |
| idac_compliance | at most 2 %, 0 and 85 C | worst 0.149 % (sink, ss_cold, 0 C) | same runs |
| rest_current | at most 120 uA at tt | 93.0 uA, IBIAS included | `signoff sim signoff/maystim.toml rest --corner tt` |
| ladder_loop_stability | at least 45 deg | 84.7 deg at tt, 85.1 at ss_cold, 84.3 at ff_hot | `signoff sim signoff/maystim.toml ladder_loop --corner C` |
| ls_delay, ls_skew, ls_powerup (project rows) | 50 ns, 20 ns, 0.3 V | 2.0 ns worst delay, 0.70 ns skew, 0.084 V at power-up (ss_cold, ff_hot) | `signoff sim signoff/maystim.toml ls --corner C` |
| trim_after_calibration, model_agreement, controller_*, flow_* | | not built yet (pending) | |

The untrimmed source/sink gain ratio of the IDAC read -1.07 to +0.53 % over 10 samples at each corner
(idac bench). The controller's 16 Icarus cases pass under `make test`.

## Run time

The channel deck holds about 830 PSP and r3_cmc devices. A channel run took about 19 minutes at tt with eight to
eleven runs sharing the 8-core machine, an ff_hot run about 20 minutes, and the ss_cold runs had not
finished after 40 minutes, against the 3 minutes planned. In CI the 45-minute limit a run may stop the
ss_cold samples, which leaves residual_corners open as listed. The whole `signoff run signoff/maystim.toml` was not run to its end this time, so its duration is
not recorded here. From the runs above it takes over an hour on 8 cores, so it would not fit CI's two
hours on a machine with two cores.

## Blocks and files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols (ms_bias, ms_idac, ms_baldac, ms_ladder, ms_comp, ms_quantizer, ms_ls) |
| netlist/ | ms_frontend.spice and ms_channel.spice, the hand-written levels above the leaves |
| rtl/ | ms_ctrl.sv and its d_cosim wrapper ms_ctrl_cosim.sv |
| tb/ | ngspice testbenches |
| scripts/ | measurements that the benches run after ngspice |
| signoff/ | maystim.toml, the copy of the locked limits, and the pending list |
| tests/ | tests of the measurements, the controller's Icarus cases, and planted faults |
| doc/ | datasheet notes, design notes and the design-review table |

## Building and checking

You need the tools that the machine provides: ngspice 45 with d_cosim and Icarus (ivlng), xschem,
Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. You also need `signoff`, the
project's sign-off command. It judges what the project builds, and its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the work:

| command | what it does |
|---|---|
| `make` | netlists every schematic with xschem, builds the controller for d_cosim, and runs the proof pulse at tt, printing the residual |
| `make check` | runs the project's own tests (`make test`: pytest over the measurements and the controller's Icarus cases), then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages that the tests use (pytest, numpy) and calls `make check`.

While you design, run one bench at one corner, for example
`signoff sim signoff/maystim.toml channel --corner tt --samples 0`.
