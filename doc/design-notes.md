# Design notes

Each note is a failure met while designing the channel, with its cause and the fix as built.

## IDAC

**Turn-on overshoot of long mirrors.** With L = 10 um units sized for matching, both arrays kicked
their own gate lines when enabled. The released channel charge of about 51,000 um^2 of NMOS gate moved
the gate line by about half an overdrive, which gave a 70 % sink and 28 % source overshoot decaying over
4 to 5 us, or 6.1 % and 3.2 % extra charge on a 50 us full-scale pulse. The error scales with array area
over reference gm, so no decoupling capacitor cures it. The arrays now use short units (NMOS 4/2, PMOS
6/1.5) and matching comes from composite reference diodes. The charge error is now 0.17 % (sink) and
0.27 % (source).

**Stacked diodes run strong in PSP.** A series stack of reference segments carried 1.3 to 2.6 % more
current than one device of the same W/L, and one long diode against short units was 15 to 20 % off. The
reference stacks now use the array's own unit length and finger width, narrowed by the measured shift
(0.8 % NMOS, 1.1 % PMOS).

**Cascode bias too low.** The first wide-swing diode (W 1 / L 10) left the sink mirrors at 0.2 V, at the
edge of saturation, and compliance read 0.4 to 0.7 %. It is now W 0.3 / L 10, which sets the mirror
drains to 0.42 to 0.46 V.

**Cascode-gate line collapse.** With seven bits switched on at once, the enabled cascode-gate line
dropped from 1.24 to 0.27 V through a 1 um enable pass. The passes are now 4 um (NMOS) and 8 um (PMOS).

**Timestep too small at a level-shifter flip.** In 5 to 8 of 10 mismatch samples of the idac bench,
ngspice stopped 6 ns into a 1.2 V input edge. Nominal shifter devices removed it, so it starts at the
shifter's flip. Tighter abstol, gmin, rshunt, itl4 and supply decoupling did not help. The idac deck sets
`.option trtol=1`, which costs about 1.7 times the time points and has not failed since in over 60
mismatch runs.

## Window quantizer

**Decisions followed the held state.** The StrongARM outputs first drove the NAND SR latch directly, so
the two latch nodes saw gate loads that depended on Q, and the last winner kept winning with 9 mV at the
preamplifier output. Equal inverters now sit between the latch nodes and a NOR SR latch.

**Kickback offset.** The latch's tail edge pulled the preamplifier outputs down by 0.3 V in common mode,
and the input pair's Cgd coupled it into ELEC (behind 1 kOhm) and into the tap (behind two transmission
gates and the ladder), which recovered differently during the decision. It gave +0.27 mV on UP and
+0.20 mV on UN at tt without mismatch. PMOS cascodes between the input pair and the diode loads took the
errors below the bench's resolution.

**Offset sigma of 0.50 mV against a budget of 0.40 mV.** The 2u/0.5u regenerative pair alone added
0.24 mV, and a strong tail ran the latch inputs at about 0.9 V of overdrive with little integration gain.
The regenerative pair is now 8u/2u with 8u/1u cascodes and a limited tail, which gave 0.40 mV over 40
seeds of one comparator.

**Tail switch kick.** A single long tail switch kicked its source node from 1.3 V to 2.8 V at each strobe,
and the ff_hot transient stopped. The tail is now a 1u/0.45u switch over a separate limiter whose gate is
tied to VDDH.

**Half-swing decisions.** With the limiter at 0.5u/8u the losing latch node settled near 1.6 V instead of
the rail, so the SR latch's input inverters sat in their high-gain region for tens of nanoseconds, and
about one mismatch sample in twenty stopped with a time step too small during a decision. The limiter is
now 0.5u/2u. The four threshold errors of the three samples that had failed moved by under 0.001 mV.

**Quantizer bench run time.** A ramp at 0.1 mV a strobe needs about 210 strobes. The bench searches each
threshold one strobe a step, widening from 0.25 mV and then halving the bracket, which takes 9 to 17
strobes. The tap muxes are transmission-gate trees driven straight from the selects and their
complements, because a separate decoder's static devices cost a third of every Newton iteration.

**Resumed search steps and breakpoints.** The search stops the transient before each clock edge, alters
the ELEC source and resumes. With a pulse source on the strobe, a resumed run could land a rounding error
short of the pulse's breakpoint, and ngspice then stopped with a time step of 6e-20 s, always at a
breakpoint. The strobe now comes from a sine source, which has no breakpoints, squared by the level
shifter's input inverter. The deck also sets `.options trtol=1` against the decision failures above. All
60 mismatch runs (20 a corner) then finished.

**ngspice control syntax.** `>` and `<` in a control line are redirections and wrote files. The deck uses
`gt` and `lt`, and it gives up when a transient stops short of its stop time instead of resuming forever.

**Slow regeneration in the whole channel.** The StrongARM with a limited tail regenerated over 19 to
32 ns, its SR latch sat in its high-gain region meanwhile, and a decision cost about 350 time points in
the channel deck, where some runs stopped with a time step too small. ms_comp is now a double-tail
comparator: the preamplifier and a second diode-loaded PMOS stage (20u/2.5u on 1u/50u diodes) drive an
integrating stage whose tail is limited, which keeps the offset budget, and a cross-coupled latch with its
own clocked PMOS tail regenerates to the rails in a few ns. In the tt channel run a decision's clock fell
from 288 to about 100 accepted points with the step control of the channel deck.

**Quantizer runs at ss_cold stopped at node vmid.** With the double-tail comparator, 5 of the 20 ss_cold
mismatch samples of the quantizer bench stopped with a time step of 6e-20 s (nodes vmid, up, ipq and the
strobe shifter's xls.xb), so those samples printed no threshold figure. A 1 TOhm node shunt made sample
11 stop earlier, and a kit buffer ahead of the bench's strobe shifter only moved the stops. Rerun by
hand, sample 18 stopped at 14.485 us, 15 ns before a strobe edge. A 1 GOhm shunt let it pass that point
but moved two trip points by 0.10 and 0.16 mV, so it was dropped, and a gmin of 1e-10 was not kept
either, because it changes the circuit rather than the bench. The stops followed the strobe path: the
bench strobed through ms_ls, whose cross-coupled nodes carry no static current and sat in the Newton step
that failed in one of the logs. The bench now squares its own strobe from a sine on VDDH with three
inverters in the deck, which the drawn configuration also needs, because it holds the quantizer alone.
All 20 ss_cold samples then finished (`signoff sim signoff/maystim.toml quantizer --corner ss_cold`), and
the four rows were met there, but tt sample 2 stopped on its first strobe with too many iterations
without convergence, just after resuming from the pause at 0.45 us. A straight transient through the same
strobe converged in 417 time points. The search now pauses once a clock, at 0.98 us. With that, ss_cold
sample 12 crawled from 5 us on and stopped before its sixth strobe. Capping the step at 20 ns, so that no
long step across the idle half-cycle ends on a strobe edge, let it finish in about 4 minutes of CPU,
faster than the other samples had run without the cap. On ss_cold samples 11, 12, 14, 16, 18 and 19 and
tt sample 2, each of which had stopped in one version of the bench, and on tt sample 7, the capped runs
gave the same trip points as the uncapped ones to within 0.00001 mV. ms_ls still strobes the comparators
in the channel and rest benches, and the ls bench holds its delay and edges. Every run also prints "Too
many iterations without convergence" once, when the first `stop` interrupts the transient, and goes on.

**Quantizer run time at looser tolerances.** Against the plan's 40 s a quantizer run takes about 3.5
minutes of one core (tt sample 1: 24 strobes, 11,468 accepted and 4,835 rejected time points, 54,477
Newton iterations, 229 s). A profile of its first 4 us puts about 240 accepted points on each strobe's
rising edge and decision and 170 on its falling edge, at the configuration's reltol 1e-4 with trtol 1. A
pulse strobe (2 ns edges) in place of the sine, with reltol 1e-3, took the same 4 us from 9,029 to 3,942
Newton iterations, and with ngspice's default trtol of 7 to 2,685. Both stopped ss_cold samples at a
strobe edge with a time step of 2.5e-20 s at node vmid (`signoff sim signoff/maystim.toml quantizer
--corner ss_cold --samples 8` on a copy of the bench): 5 of 8 with trtol 7, 5 of 8 with trtol 7 and a
1 TOhm shunt, 1 of 8 with trtol 1. At reltol 1e-4 the pulse strobe saved 15 % and reltol 3e-4 39 % of
the iterations on tt sample 1, too little to reach 40 s. The bench keeps its settings, under which all 60
runs finish, and the run time stays in signoff/pending with channel_run_time.

**The comparators remembered the balancing step.** During a balancing clock 16 uA through the 1 kOhm
holds ELEC 16 mV beyond the capacitor, in the direction that the loop drives, and the DAC stops at the
sample clock's edge 0.5 us before STROBE. The preamplifier's diode-loaded stages (poles near 100 ns, the
second stage clipped by the step) had not recovered by then, so each trip point moved outward and the loop
stopped at the first sample inside a wider window. The trip points from rest, which the threshold rows
and the model take, did not show it. tb/quantizer_loop.sp measures each trip point also as the loop
reaches it (ELEC 16 mV beyond the level for four clocks with STROBE low, then stepped) and after a
stimulation phase (420 mV above for four clocks, two settling clocks). On the extracted quantizer before
the fix (`signoff run` of a copy of signoff/quantizer.toml) the loop's trip points moved outward by 1.44
to 1.59 mV at tt, 1.46 mV at ss_cold and 2.03 to 2.11 mV at ff_hot, where UP and SP read 2.15 and 2.09 mV
beyond nominal against the 2 mV row. The trip point after a stimulation phase moved by 0.08 mV at most,
because the two settling clocks give 2.5 us. The fix is an NMOS switch (0.5u/0.45u) across OA/OB and one
across PA/PB in every comparator, closed by EQ_H while any DAC drives ELEC. ms_eq makes EQ_H from the
enables' complements. With EQ_H opening at the sample clock's edge, together with the DAC, the loop's
shifts on the schematic at ff_hot became +0.05, +0.08, -0.04 and -0.04 mV (UP, SP, SN,
UN) and the stimulation's 0.02 mV or less, and on its first three mismatch samples the loop's shifts lay
between -0.05 and +0.07 mV and the stimulation's within 0.02 mV (`signoff sim` of a copy of
signoff/quantizer.toml on the schematic, `--corner ff_hot --samples 3`, run once outside CI). In the channel at tt the loop now steps past the 2.71 mV sample
that it had read as inside, and the residual was 2.13 mV after 52 pull clocks (the channel deck at tt with
`xtrtol=7`, schematic, before the delayed release below).

**The equalizer opened with the step.** On the extracted quantizer the equalized comparators still
tripped 0.09 to 0.26 mV outward as the loop reached them (UP +0.21, SP +0.18, SN -0.09, UN -0.09 mV at
tt; UP and SP +0.22 mV at ff_hot), against the 0.1 mV of loop_trip_shift, while the schematic had shown
0.08 mV at most. A run that toggled EQ_H with no step gave 0.03 mV, so the switches' charge was not the
cause. Transient runs of the extracted UP comparator, a 16 mV step against none, showed it: the first
stage's tail, loaded by the wells and gates of the 150 um pair, follows the step over tens of ns, the pair
is unbalanced by the whole step meanwhile, and with the switches already open OA/OB took 17 mV and PA/PB
64 mV apart, 12.6 mV of which remained at STROBE. With EQ_H released 100 ns after the step, 0.11 mV
remained, and 0.06 mV at 150 ns. ms_eq now delays EQ_H's fall: a 0.5u/30u PMOS charges an 8u x 8u MIM
capacitor to the output inverter's threshold, while EQ_H still rises within about 2 ns of an enable. The
eq bench gives 127 ns at tt, 155 ns at ss_cold and 117 ns at ff_hot, and the same cell gave 205 ns at
ss 85 C 3.0 V and 92 ns at ff 0 C 3.6 V in a delay deck run once outside CI. The quantizer bench now
makes EQ_H through ms_eq. On the extracted quantizer the loop's shifts became +0.03 to +0.06 mV at tt and
+0.01 to +0.04 mV at ff_hot, and the stimulation's +0.03 to +0.09 and +0.01 to +0.04 mV (`signoff sim
signoff/quantizer.toml quantizer --corner tt` and `--corner ff_hot`; the CI rehearsal of commit 51567db
gave the same figures). At ss_cold that rehearsal gave +0.02 to +0.08 mV after a balancing step and +0.05
to +0.11 mV after a stimulation phase, so UN's 0.110 mV is over stimulation_trip_shift's 0.1 mV, read to
the search's 0.03 mV. Every remaining shift at the three corners is positive in ELEC, for UP and SP and
for SN and UN alike, which take ELEC on the other input and see the step from the other side, so it does
not come from a comparator's memory of the step. Its cause is not traced, and the row stands in
signoff/pending.

## Level shifter

**Static current of the power-up pull-down.** The first shifter held its output low without VDDL through
an always-on pull-down that the latch overpowered, and drew about 5 uA from VDDH whenever its input was
high (5.22 uA tt, 4.18 ss_cold, 5.75 ff_hot). Each shifter now has a VDDL-absent node (LOW_OFF) that a
9 um^2 gate capacitor lifts with VDDH and a weak keeper latches. While it is high it holds X and OUT low,
and once VDDL rises past 0.62 to 0.82 V a device gated by VDDL clears it for good, so only leakage flows.

**Late latch at ss_cold.** Without the coupling capacitor LOW_OFF latched too late on 1 to 10 us ramps
and OUT rose to about 1.0 V. With it the worst peak over ramps of 10 ns to 10 us is 65 to 75 mV.

**Two DC states without VDDL.** An operating point with VDDH already up found LOW_OFF low, which left the
shifter free, because at 85 C the VDDL-gated device's leakage beat the keeper's. An off PMOS leaker to
VDDH now leaves the safe state as the only one.

**Keeper too strong.** With a 0.3u/2u keeper the VDDL-gated device released LOW_OFF only at 0.94 V of
VDDL at ss_cold. A 0.3u/10u keeper and a 2u/0.5u release device let go at 0.80 V.

**Open: VDDL lost while VDDH stays up.** The output then returns low only through the leaker's leakage,
in 3.8 ms at ff_hot and up to 1.5 s at ss_cold. A faster return needs a detector with a static current.
It stands in signoff/pending.

## Balancing DAC

**Reference mismatch.** Single 1u x 2u references gave the pull current a 4.2 % sigma. Each reference is
now 36 unit devices (six series segments of six fingers), one unit's W/L at 36 times its area, and code 15
holds 15.7 to 16.5 uA at mean +- 3 sigma of 10 samples at every corner.

**Push cascode bias collapsed.** The fixed 0.25u/2u NMOS on IN_BAL sank far more than its 0.25 uA once
the new reference raised IN_BAL to 1.31 V, so VCP fell to 0.24 V and the push cascodes left saturation.
That device is now a quarter of a pull unit.

**Pull mirrors in triode.** The old weak-diode cascode bias left the 0.3u/6u mirrors' drains at 0.28 V
and a single clock 3 % low. A unit diode with a cascode diode at 0.25 uA puts them at 0.81 to 0.90 V.

**Charge integral step.** With a 200 ns print step the baldac bench's charge integral read 0.15 % low. It
uses 50 ns, within 0.05 %.

## Quantizer layout

**Gate pads under the Metal2 minimum area.** The generator's gate pads on 1u/0.45u hv devices are
0.23 x 0.29 um, below M2's minimum area (96 errors). The script lengthens each pad outward to 0.63 um.

**Offset contact rows between guard rings.** The ladder column's guard ring shared a line with R_REF's
rings, whose contact rows are offset from it (1824 Cnt.b errors). The rings now keep a 1 um gap.

**Via stacks beside the dummy heads.** VSS via stacks beside the dummy-head bridges broke M1.b. They now
sit midway between resistor heads.

**Second GDS write lost the resistors' pSD.** A second `gds write` in one Magic run cut the rppd cells'
pSD from 19,139 to 1,122 um^2 (EXTB.c). Magic now writes the top once, and layout/finish.py takes
ms_ladder out of that file.

**Bodies left open in the redrawn schematic.** The first redraw of ms_ladder tied each body above its
source pin instead of onto the source wire, so every body was unconnected, and netgen still reported a
match against the old netlist. Reading the netlist caught it. The same netgen comparison did flag a body
moved to another net and a width changed by 10 % when they were planted in a copy.

**Narrow strips under the Metal2 minimum area.** The source and drain strips of the 0.5 um devices in
the comparator gave 26 M2.d errors. Each such strip now gets a 0.45 x 0.4 um Metal2 pad grown outward.

**Bridges too thin on narrow devices.** The strip-to-ring Metal1 bridge came out 0.08 um tall on 0.5 um
devices (13 M1.a errors). It is now at least 0.16 um tall, centred on the strip.

**Ring ties beside grown pads.** Via stacks at a ring's mid-height sat 0.06 um from the grown pads
(M2.b). Those rings now join a neighbour's ring with Metal1 or are tied low on their sides.

**Unbalanced integrating nodes.** The first routing ran FA and FB 30 um on adjacent tracks to their
precharge devices in the latch area, and FB picked up 3 fF from LA (9.3 against 12.0 fF). Mirroring the
integrating pair, its precharge devices and XM17/XM18 about one axis brought them to 3.54 and 3.67 fF.

**Latch node beside the latch tail.** LA's track ran next to the latch tail's, 3.95 fF against 0.55 fF
on LB. The track order is now Q, LA, LB, QB, and LB's tracks are lengthened to LA's.

**Strobe edges on the signal nets.** STROBEB crossed the second stage and coupled 0.66 fF into PB and
0.28 fF into PA. It now runs under the loads (0.22 and 0.23 fF). ELEC ran beside STROBE in the channel
between the ladder and the comparators and took 19 fF of strobe edge. IP_Q now runs between them, because
an edge on the bias node is rejected by the pair while one on ELEC enters the input.

**Drawn against schematic.** Without mismatch the drawn and extracted quantizer moves each threshold by
at most 0.075 mV from the schematic (`signoff sim signoff/quantizer.toml quantizer --corner C` against
`signoff sim signoff/maystim.toml quantizer --corner C --samples 0`):

| corner | schematic UP / SP / SN / UN (mV) | extracted UP / SP / SN / UN (mV) |
|---|---|---|
| tt | +0.015 / -0.015 / -0.015 / -0.015 | -0.060 / -0.030 / -0.030 / -0.060 |
| ss_cold | -0.075 / -0.015 / +0.015 / +0.075 | -0.118 / -0.058 / -0.028 / +0.003 |
| ff_hot | +0.075 / -0.015 / -0.015 / -0.075 | +0.033 / -0.027 / -0.027 / -0.087 |

An extracted run took 7 to 15 minutes with the machine loaded, a schematic run 2 to 3.5 minutes.

**Unit order in the ladder column.** The units run as the chain itself (U24 down to U1, VMID, L1 down to
L24) with two dummies at each end, and R_REF's 30 segments stand in two halves of 15 on either side of
the column. Interleaving upper and lower units would move both sides' centroids toward one end and add
series metal at each hop, while the chain keeps each tap's centroid within n/2 units of R_REF's.

## Controller

**d_cosim passes at most 32 bits a port.** With `input [47:0] din` the channel never left reset, because
the Icarus shim of ngspice holds each port in one 32-bit word. The wrapper ms_ctrl_cosim splits each
vector at 32 bits, and the A-device node list is unchanged.

**Idle strobing made the channel run too long.** Strobing the comparators on every clock without DAC
current cost about 400 time points a clock in the channel deck, against about 60 for a clock without a
strobe. The controller now strobes only on sample clocks, as the detective loop needs, and SAFE holds the
last sample between pulses. The rest bench still strobes on every clock, so rest_current is taken with
the comparators clocking.

**Latch gates that OpenSTA did not time.** STROBE was first gated by a latch and an AND gate written in
the RTL. OpenSTA adds clock-gating checks only where a gated clock reaches a register's clock pin, and
STROBE leaves the block, so the gate was never checked. Explicit data checks on the gate came out one
period wrong (a launch at 1000 ns against the falling edge at 500 ns), and a latch fed straight from the
rising-edge register reported 0.000 ns of slack by borrowing time. STROBE now comes from the kit's
clock-gating cell sg13g2_lgcp_1 on the inverted clock, whose Liberty checks time the enable. Icarus
compiles a stand-in with the cell's function, because the kit's Verilog file does not compile there as a
whole, and tests/test_ctrl_kit_gate.py runs five controller cases on the kit's own model of the cell.

**The clock-gating cell at power-up.** Its latch is unknown until the clock's first high phase, so
STROBE was unknown during reset. STROBE is now also gated by RST_N.

## Channel simulation

**Run time of the channel deck.** ngspice sets trtol to 1 for every circuit with an XSPICE device, and
the channel holds about 830 PSP and r3_cmc devices at about 9 us an evaluation, so each Newton iteration
costs 4 to 7 ms. Raising trtol to 7 for the bridges (`xtrtol`) roughly halved the time points, but that is
the value at which the comparators' decisions stop quantizer runs, so the deck keeps ngspice's 1. With
reltol 1e-4 a channel run took over 30 minutes with eight runs sharing the machine, which is signoff's
default time-out for a run. The deck now sets reltol 1e-3, which moved the tt residual by 0.02 mV, and the
channel benches allow 45 minutes a run.

**Where a channel run spent its time.** `scripts/channel_profile.py` stops the channel deck at every
rising clock edge, prints ngspice's counters, and sorts the clocks by what the controller drove in them.
On the first cut at tt (one core, with other runs sharing the machine) the run took 1864 s:

| clock | clocks | accepted points | rejected | Newton iterations | seconds each |
|---|---|---|---|---|---|
| idle | 86 | 62 | 18 | 337 | 3.9 |
| pulse | 100 | 62 | 18 | 342 | 4.0 |
| sample | 35 | 288 | 105 | 1528 | 19.0 |
| balance | 47 | 151 | 49 | 787 | 9.8 |

Device evaluation took 77 % of the time (7.3 ms a Newton iteration over 5618 equations), and KLU in
place of Sparse 1.3 made a 20 us stretch slower, not faster. Two step-control changes were measured on the
first 110 clocks of the same deck. A sine clock squared by the kit buffer took a pulse clock from 62 to 36
accepted points (2.5 s). Restoring ngspice's default truncation tolerance of 7 (`xtrtol=7`), which it
drops to 1 whenever XSPICE devices are present, took it further to 14 points (1.0 s), and the recovery
sample after reset from 229 to 100 points. The channel decks use both.

**Channel run still over its time.** With the double-tail comparator (C1) the tt run took 12 minutes of
one core (residual 2.46 mV), and stepping half a burst between the windows, which removes about 21 sample
clocks, took it to 10 minutes (2.48 mV). Two more tolerances were tried on the same deck. A maximum step
of 1 us saved 2 % and moved the residual by 0.16 mV, so it was dropped. An abstol of 100 pA cut a pulse
clock's Newton iterations from 111 to 88, and the decks keep it. What remains is the cost of each Newton
iteration, about 12 ms for 942 devices and 5618 equations with the machine shared, at about 9 Newton
iterations a time point, so an idle clock still costs about 1 s. The 3-minute target is not met, and the
CI figures stand in the README.

**The sine clock's edges came late.** The channel decks squared a sine clock with the kit buffer, which
has no breakpoints. At reltol 1e-3 with `xtrtol=7` one step of 122 ns crossed the buffer's whole edge,
whose few fF of charge stay under chgtol, so the controller saw that edge 64 ns late, and others up to
160 ns late. On a short deck (the channel deck at tt with a pulse width of 5 clocks, `meas` on en_a_l) the anodic
phase came out 4920.6 ns wide instead of 5000 ns, and 5046.6 ns with chgtol 1e-16 and trapezoidal
integration; at reltol 1e-4 with trtol 1 it was 4999.8 ns. On the proof pulse with the sine clock, a
reference at reltol 1e-4 with ngspice's own step control took 44.6 minutes of CPU and gave a start of
10.366 mV, 48 pull clocks and a residual of 2.717 mV, where the decks gave 10.751 mV, 52 pull clocks and
2.483 mV. The start's move of 0.39 mV is the late edges' (80 ns of 0.42 mA is 34 pC, 0.34 mV on 100 nF). A pulse source with 2 ns edges through
1 kOhm into the kit buffer, as the plan's benches section asks, made both phases 5000.0 ns wide, and a
run of the proof pulse took about as long as with the sine (48,061 Newton iterations, 11,785 accepted
time points). With it every channel run at ss_cold and ff_hot (nominal and 5 samples each) and the
channel_swap runs at the three corners met their rows, but in the CI rehearsal of commit 1d02a6e the tt
channel run of sample 4 stopped with a time step of 2.5e-19 s at 115.006 us, at the strobe of the loop's
first sample, and residual_corners gave no value there. The decks keep the sine clock until that stop is
mended, so the late edges stay open under channel_tolerance.

**The step control decided the loop's last sample.** Before the comparators were equalized, the
loop's sample at 2.717 mV, 0.23 mV outside the safe trip point from rest, was read as inside by a
reference at reltol 1e-4 with steps of at most 20 ns and as outside by the decks' reltol 1e-3 with
`xtrtol=7` and steps of up to 200 ns (48 pull clocks and 2.719 mV against 52 and 2.080 mV). The reference
was right: the comparators' memory of the balancing step (Window quantizer above) moved the trip point
outward, and long steps integrated through the preamplifier's recovery and washed it out. With the old
comparators, capping the step at 20 ns at reltol 1e-3 gave 48 clocks and 2.699 mV, and capping it at
50 ns with `xtrtol=7` gave 48 clocks and 2.708 mV in 454 s of CPU. The decks now cap the step at 50 ns. On
the equalized comparators at tt the decks give a start of 10.427 mV, 52 pull clocks and 2.133 mV (503 s
of CPU), and the reference at reltol 1e-4, trtol 1 and 20 ns gives 10.372 mV, 52 clocks and 2.086 mV
(2000 s). Each figure is from the schematic, `signoff sim` of the channel deck at tt with only the
`.options` and `.tran` lines changed, one core each, with up to eight runs sharing the machine.

**A time step too small at the end of the anodic phase.** In the CI rehearsal of the equalized
comparators, ff_hot mismatch sample 2 of residual_corners stopped at 112.509 us, 9 ns after the clock edge
that ends the anodic phase, with a time step of 6e-20 s at a node of the IDAC, and the row gave no value.
The decks then ran at reltol 1e-3 with `xtrtol=7` and a 50 ns cap. Runs of the ff_hot samples, each alone
(`signoff sim` of copies of the deck, outside CI): at a 60 ns cap sample 2 stopped the same way; at 40 ns
sample 2 finished and sample 4 stopped at 112.541 us at node vmid; with `itl4=50` the same two stopped; with
`abstol=1e-10` both finished; with `abstol=1e-9 vntol=1e-5` sample 4 stopped again. The stop moved with the
steps' grid, as the shifter flips had in the idac bench (IDAC above), and runs at ngspice's
truncation tolerance of 1 finished samples 1, 2 and 4. Those runs also differed: on sample 4 `xtrtol=7`
gave a start of 8.90 mV and 1.86 mV after 44 pull clocks at 50 ns with `itl4=50`, and 8.88 mV and 2.47 mV
after 40 clocks at 40 ns with `abstol=1e-10`, against 9.08 mV and 2.05 mV after 44 clocks at trtol 1. All of
these ran with EQ_H opening at the step. The decks now drop `xtrtol=7`, and the equalizer's delayed release
(Window quantizer above) came in at the same time. At tt
they take 777 s of CPU against 335 s, and give a start of 10.385 mV and 2.096 mV after 52 pull clocks,
and the reference at reltol 1e-4, trtol 1 and 20 ns gives 10.370 mV and 2.083 mV after 52 clocks (1988 s),
within the 0.05 mV of channel_tolerance (`signoff sim` of copies of the deck at tt, schematic, with the
delayed release, up to thirteen runs sharing the machine).

**Open: the order of the netlist moves the residual.** With the same devices on the same nets, listing
the front end's 21 shifter instances from the most significant bit down moved the tt channel residual
from 2.092 to 2.354 mV and the start from 9.757 to 9.946 mV (`signoff sim signoff/maystim.toml channel
--corner tt --samples 0`, schematic). Only the order of the equations changed, so at reltol 1e-3 the
channel deck reproduces to about 0.3 mV, the same size as the tolerance item above. The shifter lines keep
their old order, so the renamed pins reproduce the residual of 1.785 mV exactly, and the item stays open
with channel_tolerance. Both runs had the sine clock, whose late edges followed wherever the steps fell;
the order was not tried again with the pulse clock.

**Double clocking through the input bridge.** The channel's adc_bridge first had separate low and high
thresholds (0.45 and 0.63 V). An input between them reads as unknown, and Icarus takes both 0 to X and
X to 1 as rising edges. At ss_cold the slower kit buffer left a time point in that band on most clock
edges, so the controller counted two clocks for one and the proof pulse came out 25 us a phase instead
of 50. The same band turned comparator decisions into unknowns. The bridge now has one threshold at
0.54 V, half of the lowest VDDL.

**The print step capped the time step.** The first channel deck asked for `.tran 10n`, and ngspice then
holds every step under 10 ns, which gave about 120 time points a clock even during the pulse. The decks
now ask for a 200 ns print step and let the truncation error set the step near edges.

## Pin names

Bit i of a bus NAME[n:0] is the node NAME_i at every level, in subcircuit ports, instances, benches and
layout labels alike, and every list runs from the most significant bit down, because brackets belong to
the XSPICE vectors of the co-simulation. A copy of a pin keeps the pin's name with one suffix for what made
it, _H for the 3.3 V output of its level shifter and _HB for that output's complement, _l for the 1.2 V
output of the controller's kit buffer, while the prefixes d_, q_ and a_ mark the co-simulation's digital
nodes and bridge outputs.

## Channel model

model/ms_channel_model.sv holds the controller itself (`controller`) and replaces the front end by its
equations. Each IDAC array is the sum of its eight bit currents, and the source is scaled by the injected
anodic error. Each balancing direction has its own current at each of the 16 codes. The four trip points
are the nominal taps of the selects plus the threshold error that the quantizer bench measured on each
comparator. The 100 nF integrates exactly between current changes, ELEC adds the current through 1 kOhm,
and each comparator decides at the strobe's rise and holds until the next strobe. Every control crosses
its level shifter with the delay that the idac run measures. The time that an IDAC array loses against
its settled current in a 50 us phase at code 100 is settled as charge when the phase ends. At tt that is
-21.8 ns for the sink and -36.2 ns for the source, so both deliver a little extra charge at turn-on.

The calibration and agreement benches simulate the blocks at their corner on transistors
(model/idac_steps.sp, model/baldac_codes.sp and tb/quantizer.sp), and scripts/model_params.py turns what
those decks print into the model's parameter file. The calibration record of each run is
calibration_bursts.txt in its run folder.

| figure | result | run |
|---|---|---|
| trim_error_lsb at tt | -0.072 LSB (+4 %, TRIM -4 after 2 bursts), -0.071 LSB (-4 %, TRIM +4 after 2 bursts) | model with schematic block parameters, `signoff sim signoff/maystim.toml calibration --corner tt --samples 0 --out build/signoff/model_cal` |
| trim_error_lsb at ss_cold | +0.107 LSB (+4 %, 2 bursts), +0.108 LSB (-4 %, 3 bursts) | same, `--corner ss_cold` |
| trim_error_lsb at ff_hot | -0.167 LSB (+4 %, 2 bursts), -0.166 LSB (-4 %, 2 bursts) | same, `--corner ff_hot` |
| trim_error_lsb with the planted fault idac_source_bit3_width at tt | -0.072 LSB (+4 %), +7.60 LSB (-4 %, FAULT after 8 bursts, TRIM hopping between -3, +3 and +4) | same command at tt, on a copy of the committed tree with the patch's edit applied |
| residual_diff_mv at tt | 0.389 mV (model 2.481 mV from a start of 10.191 mV, transistors 2.092 mV from 9.757 mV, 48 pull clocks each); 0.70 mV before the pins were renamed, from the logs of a run that stopped in the bench's parser | model with schematic block parameters against the schematic channel, `signoff sim signoff/maystim.toml agreement --corner tt --samples 0 --out build/signoff/model_agree` |

A calibration run took 346 s of CPU at tt (idac 90 s, baldac 84 s, quantizer 172 s, the model under a
second) and 267 s at ff_hot (61, 71 and 135 s). At ss_cold, on a shared machine, the quantizer search
alone took 351 s of wall time. The aim of about 5 minutes is met at ff_hot only. The quantizer search is
the project's own bench at its 0.03 mV resolution, already about five strobes a comparator, and a
baldac deck with a 0.25 us maximum step saved 7 % of its time and moved the currents by up to 0.11 %, so
it was not kept. An agreement run adds the channel deck, 556 s of CPU at tt.

The records below come from the model with the tt parameters of the calibration run above. They were made
by `python3 scripts/model_records.py RECORD build/signoff/model_cal/spec/calibration/tt/model_params.txt
build/model`, which is what `make model-calibration`, `make model-residual` and `make model-linearity` run.

| record | result |
|---|---|
| calibration at codes 10 to 250, +-4 % injected, pulse 20 | within 1 LSB from code 10 to 246 (-0.92 to +0.78 LSB). With -4 % at codes 246 to 250 the trimmed code would have to pass 255, so it saturates, calibration ends in FAULT after 8 bursts, and the error reaches -1.92 to -4.93 LSB at codes 247 to 250. |
| residual 150 clocks after the first sample against the starting residue, -30 to +30 mV | within 5 mV for starts from -26 to +26 mV; -4.89 mV at -26 mV and +4.96 mV at +26 mV |
| linearity of the model's arrays | sink endpoint INL +0.032 LSB and DNL -0.063 LSB, source INL -0.002 LSB and DNL -0.004 LSB, without mismatch |

**A repeating PWL in a copied deck.** The first idac deck for the model kept the `r=0` of the idac bench's
bit sources, whose waveform repeats for the source array there. With the new timing the LSB bits came
back on during the source's code-100 phase, which then carried 12.7 % more charge, and the first
calibration at tt ended at TRIM -15. The sources no longer repeat, and the parameter script refuses a
phase that loses or gains more than 1 us of its settled current.

**Averages across a turn-off edge.** The code-255 windows first ended at the instant all bits turned off,
and the level shifter's delay still put the falling edge inside them, so code 255 read 0.4 % low. Each
window now ends 0.1 us before the next step.

**The transistors' start moves with the order of the netlist.** Two agreement runs at tt, before and
after the pins were renamed, gave transistor starts of 10.107 and 9.757 mV (52 and 48 pull clocks,
residuals 1.785 and 2.092 mV). The model's block parameters agreed to four digits between the two runs,
and it gave 10.191 and 2.481 mV both times. The rename changes only the order of the equations, which points
at the channel deck's integration error at reltol 1e-3, the open item on its tolerances. The
model's loop also stops 4 uV under the SP trip point of 2.485 mV, so a start a few microvolts lower costs
it one more 4-clock step of 0.64 mV. The row holds with 0.39 and 0.70 mV, but its margin is set by the
channel deck's tolerances.

**Pins renamed while the decks were written.** The block decks of the model connect their cells by port
name (`xdut ms_idac ELEC=elec ...`), and the benches order the ports from the cell's netlist, taking D0,
D_0_H and the like as one port. A symbol whose pins are renamed or reordered then keeps its wiring.
