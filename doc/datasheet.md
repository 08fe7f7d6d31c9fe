# Maystim datasheet

## What it is

Maystim is one charge-balanced current-stimulator channel in IHP SG13G2. You give it a cathodic and an
anodic code, a phase width and a gap, and a 1 MHz clock. On each STIM it drives one biphasic
constant-current pulse into your electrode, then samples the electrode between pulses with four
comparators and balances any residue back inside a safe window around V_MID. At start-up it can
calibrate itself: it counts the balancing charge over bursts of pulses and turns the count into an
anodic code correction, TRIM. The electrode's residual after each pulse stays within 5 mV of V_MID.

The technique follows "A 24-Channel Neurostimulator IC With Channel-Specific Energy-Efficient Hybrid
Preventive-Detective Dynamic-Precision Charge Balancing" (IEEE Access, 2021), sections II.A to II.D. The
front end is built of sg13_hv devices at 3.3 V, and the controller of sg13g2_stdcell logic at 1.2 V.

## Block diagram

```
 CLK RST_N config (1.2 V)                             VDDH 3.3 V   IBIAS 10 uA   VMID 1.65 V
        |                                                               |            |
 +------v--------------+  D[7:0] EN_C EN_A   +--------+  +--------------v--+          |
 | ms_ctrl (SV, 1.2 V) |--B[3:0] PUSH PULL-->| ms_ls  |->| ms_idac  (8 bit) |--+      |
 | pulse sequencer     |--STROBE------------>| x21    |->| ms_baldac(4 bit) |--+ ELEC |
 | detective loop      |  SAFE_SEL UNSAFE_SEL|        |->| ms_quantizer     |<-+------+-- 1 kOhm -- 100 nF -- VMID
 | calibration         |<--UP SP SN UN (1.2 V, held)----| ms_ladder + 4 x ms_comp        (your electrode)
 +---------------------+                     +--------+  +-- ms_bias (IBIAS to every reference)
```

| block | what it does | schematic |
|---|---|---|
| ms_bias | mirrors IBIAS into every reference: IDAC sink and source, balancing DAC, comparator tails, ladder | xschem/ms_bias.sch |
| ms_idac | 8-bit cascoded sink and source, 4 uA LSB, 1.02 mA at code 255, switched at the cascode gates | xschem/ms_idac.sch |
| ms_baldac | 4-bit push source and pull sink of (BAL_CODE + 1) uA, references of 36 units each | xschem/ms_baldac.sch |
| ms_quantizer | ms_ladder (rppd taps about V_MID, ratio of like resistors) and four ms_comp (two-stage preamplifier, equalized while a DAC drives ELEC, into a double-tail latch, SR latch, 1.2 V output) | xschem/ms_quantizer.sch, ms_ladder.sch, ms_mux4.sch, ms_comp.sch |
| ms_eq | raises EQ_H, which closes the comparators' equalizing switches, while EN_C, EN_A, PUSH or PULL is high, and drops it 117 to 155 ns after the last of them falls | xschem/ms_eq.sch |
| ms_ls | 1.2-to-3.3 V level shifter with no static current; the enables hold low without VDDL | xschem/ms_ls.sch |
| ms_ctrl | pulse sequencer, detective loop and calibration, synthesisable SystemVerilog | rtl/ms_ctrl.sv |

## Ports

Each bus NAME[n:0] keeps its name at every level. In SPICE, where brackets delimit XSPICE vectors, bit
i is the node NAME_i, and port lists run from the most significant bit down.

| port | direction | level | function | after reset |
|---|---|---|---|---|
| VDDH, VDDL, VSS | supply | 3.3 V, 1.2 V, 0 | front end, logic, common ground | |
| IBIAS | in | 10 uA into the pin | bias current, sunk by an NMOS diode | |
| VMID | in | 1.65 V | neutral level, the ladder's centre, your counter-electrode level | |
| ELEC | inout | 0.9 to 2.2 V while stimulating | electrode | no current |
| CLK | in | 1.2 V | 1 MHz clock | |
| RST_N | in | 1.2 V | asynchronous reset, active low, released through a two-stage synchronizer | |
| STIM | in | 1.2 V | a rising edge starts one biphasic pulse; STIM must be seen low after reset before it arms | |
| CAL_EN | in | 1.2 V | high at reset release: calibrate before the first pulse | |
| CATH_CODE[7:0], ANOD_CODE[7:0] | in | 1.2 V | cathodic code and nominal anodic code, 4 uA a step | |
| PW[7:0], IPG[7:0] | in | 1.2 V | phase width and interphase gap in clocks | |
| BAL_CODE[3:0] | in | 1.2 V | balancing current (BAL_CODE + 1) uA; use 15 | |
| BURST[3:0] | in | 1.2 V | coarse balancing burst in clocks; use 8 | |
| SAFE_SEL[1:0] | in | 1.2 V | safe window +-2.5, 3, 4 or 5 mV (00 to 11); use 00 | |
| UNSAFE_SEL[1:0] | in | 1.2 V | unsafe window +-6, 8, 10 or 12 mV (00 to 11); use 01 | |
| TRIM[8:0] | out | 1.2 V | signed anodic correction in LSB, added to ANOD_CODE and saturated at 0 and 255 | 0 |
| COUNT[11:0] | out | 1.2 V | signed count of the last balancing run, pull clocks positive | 0 |
| SAFE | out | 1.2 V | the last sample lay inside the safe window | 0 |
| CAL_DONE | out | 1.2 V | calibration finished | 0 |
| BUSY | out | 1.2 V | a pulse, balancing or calibration is running | 1, while the channel clears the electrode after reset |
| FAULT | out | 1.2 V | SP and SN seen together, more than 1000 balancing clocks, or 8 calibration bursts without a zero count | 0 |

No current reaches ELEC while RST_N is low, or while VDDH rises with VDDL grounded. After VDDL is lost
with VDDH up, see Operating conditions.

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDDH | 3.0 V | 3.3 V | 3.6 V |
| VDDL | 1.08 V | 1.2 V | 1.32 V |
| junction temperature | 0 C | 27 C | 85 C |
| CLK | | 1 MHz | |
| IBIAS | | 10 uA | |
| electrode | | 1 kOhm in series with 100 nF to VMID | |

The three corners that every row holds are tt (3.3 V, 1.2 V, 27 C), ss_cold (ss, 3.0 V, 1.08 V, 0 C,
worst-case passives) and ff_hot (ff, 3.6 V, 1.32 V, 85 C, best-case passives).

Hold RST_N low whenever VDDL is below 1.08 V, and ground VDDL when it is off rather than leaving it
floating. Each level shifter holds its output low while VDDH rises without VDDL (ls_powerup), but once
VDDL has risen, a shifter whose VDDL is then lost or sags returns low only through leakage: 3.8 ms at
ff_hot and up to 1.5 s at ss_cold after a loss, from the ls bench's variants run outside CI. A shifter
whose VDDL sags between about 0.6 and 0.95 V may hold an enable high (a review on stand-in cells, not run
on these shifters). A shared VDDL-absent detector with fail-low enables is planned and not built
(ls_vddl_loss in signoff/pending).

## Electrical characteristics

The table of minimum, typical and maximum over the three corners is in
[characteristics.md](characteristics.md). It is generated from one `signoff run` and names, for each row,
whether its figures come from the schematic, the extracted quantizer or the model. Rows that stand in
signoff/pending are listed there as not met, with their best figure.

![proof pulse](proof_pulse.png)

![IDAC transfer and INL](idac_transfer.png)

![IDAC compliance](idac_compliance.png)

![trip points with mismatch](trip_points.png)

## Pulse and balancing

A pulse is PW clocks of cathodic current (D = CATH_CODE, EN_C), IPG clocks of gap and PW clocks of
anodic current (D = ANOD_CODE + TRIM, EN_A). Two clocks of settling follow, then the first sample. A
sample is one clock with both DACs off, and the comparators decide during its low phase, when STROBE is
high. The controller reads the held decisions at the next rising edge.

While either DAC drives ELEC, a switch across each of the two preamplifier stages of every comparator
holds the stage at balance, so the 16 mV that a balancing clock drops across the 1 kOhm, or the 0.42 V of
a stimulation phase, does not carry into the next sample. The switches open 117 to 155 ns after the DAC
stops, at the sample clock's rising edge or at the end of the anodic phase (eq bench, schematic, ff_hot to
ss_cold), once ELEC and the first stage's tail have settled, and each stage settles from balance toward
the new input in the 0.3 us or more left before STROBE. A sample after a balancing clock or after a pulse
therefore trips where a sample from rest does, within 0.08 mV after a balancing clock and within 0.11 mV
after a pulse on the extracted quantizer at every corner (quantizer configuration: loop_trip_shift and
stimulation_trip_shift; the 0.11 mV, for UN at ss_cold, is over that row's 0.1 mV and stands in
signoff/pending).

Outside the unsafe window the controller balances in coarse bursts of BURST clocks (1.28 mV on 100 nF at
the default 8 and 16 uA). Between the windows it steps half a burst (one clock for BURST below 4, at most
4 clocks), so no step can cross the safe window. It pulls when UP or SP is set and pushes when SN or UN
is set, and stops at the first sample inside the safe window. SP and SN together, or more than 1000
balancing clocks, stop the loop and raise FAULT. From the proof pulse's 10 mV the loop takes 2 bursts
and 9 half bursts (52 pull clocks, 12 samples) and stops at about 2.1 mV, inside the 2.5 mV window, about
64 clocks after the first sample (channel bench at tt on the schematic; characteristics.md gives every
corner).

The 1000-clock limit bounds the residue that one balancing run clears: 1000 clocks at (BAL_CODE + 1) uA
move (BAL_CODE + 1) x 10 mV on 100 nF, so the loop clears up to about (BAL_CODE + 1) x 10 + 2.5 mV with
the default safe window. At BAL_CODE = 0 that is 12.5 mV, less than a proof pulse leaves at a +2 % gain
corner, so keep BAL_CODE at 15 unless your pulses leave little residue.

After a reset the channel samples once and balances without a clock limit (up to 24,576 clocks), so an
electrode left charged by a reset during a pulse is cleared. BUSY stays high until then.

## Calibration

With CAL_EN high at reset release, the channel runs bursts of four pulses at CATH_CODE and
ANOD_CODE + TRIM with PW = 50, IPG = 0 and 16 uA of balancing, whatever the pins hold. The four pulses
are separated by 16 clocks of rest without balancing. The loop then balances with a signed count, and
TRIM -= round(COUNT / 50), rounding half away from zero, because one LSB of anodic charge (200 pC) is
12.5 balancing clocks and four pulses make 50. Calibration ends at the first burst whose count rounds to
zero and raises CAL_DONE. After 8 bursts without one it raises FAULT.

Calibrate at the default thresholds (SAFE_SEL = 00, UNSAFE_SEL = 01). The selects reach the ladder
through their own level shifters, not through the controller, so it can't force them. With a wider safe window (4 or 5 mV), or the 6 mV unsafe
window with BURST = 15, a later burst's count can round to zero early and leave TRIM up to 1.2 LSB off.

![calibration bursts](calibration.png)

## Simulating the model in your testbench

model/ms_channel_model.sv is a real-number model of the whole channel for Icarus Verilog 13 (`-g2012`).
Its pins are those of the table above, with two real outputs: V_ELEC (ELEC minus V_MID) and V_CAP (the
voltage across the 100 nF), both in volts. The controller inside it is rtl/ms_ctrl.sv itself, so compile
both:

```
iverilog -g2012 -o build/your_bench.vvp rtl/ms_ctrl.sv model/ms_channel_model.sv your_bench.sv
vvp build/your_bench.vvp +params=PARAMS_FILE
```

The parameter file holds the per-bit IDAC currents, the balancing currents per code, the four trip-point
errors and the delays, one `name value` a line. The trip points are measured from rest, and the model
uses them for every sample, because the equalized comparators trip within 0.11 mV of them after a
balancing clock or a pulse. The calibration bench writes one for each corner from
its block runs, into its run folder. `+anod_error=0.04` injects +4 % into the anodic source, and
`+v_start=0.01` starts the 100 nF at 10 mV. The model stops with an error when the file or one of its
names is missing.
