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

## Controller

**d_cosim passes at most 32 bits a port.** With `input [47:0] din` the channel never left reset, because
the Icarus shim of ngspice holds each port in one 32-bit word. The wrapper ms_ctrl_cosim splits each
vector at 32 bits, and the A-device node list is unchanged.

**Idle strobing made the channel run too long.** Strobing the comparators on every clock without DAC
current cost about 400 time points a clock in the channel deck, against about 60 for a clock without a
strobe. The controller now strobes only on sample clocks, as the detective loop needs, and SAFE holds the
last sample between pulses. The rest bench still strobes on every clock, so rest_current is taken with
the comparators clocking.

## Channel simulation

**XSPICE bridges tighten the truncation-error tolerance.** ngspice reduces trtol to 1 for every circuit
with an XSPICE device, which multiplies the time points of the whole channel. The bridges only mark the
edge of the digital model, so the channel deck sets `.options xtrtol=7`, the value used for every circuit
without them.

**The print step capped the time step.** The first channel deck asked for `.tran 10n`, and ngspice then
holds every step under 10 ns, which gave about 120 time points a clock even during the pulse. The decks
now ask for a 200 ns print step and let the truncation error set the step near edges.
