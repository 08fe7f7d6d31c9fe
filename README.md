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

RESULTS_TABLE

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
