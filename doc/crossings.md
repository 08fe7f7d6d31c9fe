# Crossings of the ranges

Each block's shortest bench ran once, outside CI, at four crossings of the specification's ranges that
the three sign-off corners do not reach. `make crossings` ran them on 2026-12-21, as
`signoff sim tb/crossings.toml BENCH --corner CORNER --samples 0` for each bench and corner, and left the
logs in build/crossings/. All figures are from the schematic without mismatch. Rows with mismatch
samples (threshold errors, INL, balancing currents) print their figures there but are judged only with
samples, so the verdicts below hold those figures against the rows' limits.

| corner | process | VDDH | VDDL | temperature | passives |
|---|---|---|---|---|---|
| ss_hot_low | ss | 3.0 V | 1.08 V | 85 C | worst case |
| ff_hot_low | ff | 3.0 V | 1.08 V | 85 C | best case |
| ss_cold_rc_low | ss | 3.0 V | 1.08 V | 0 C | best case (low resistance and capacitance) |
| ff_hot_rc_high | ff | 3.6 V | 1.32 V | 85 C | worst case (high resistance and capacitance) |

ss_hot_low is the IDAC's least headroom. The idac bench sweeps 0 and 85 C at every corner.

| bench | figure | ss_hot_low | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | limit | verdict |
|---|---|---|---|---|---|---|---|
| quantizer | threshold error, worst of four | -0.165 to +0.165 mV | -0.045 to +0.045 mV | -0.165 to +0.165 mV | -0.165 to +0.135 mV | +-2 mV | met |
| idac | endpoint INL, worst | -0.39 LSB | -0.46 LSB | -0.41 LSB | -0.49 LSB | +-1.5 LSB | met |
| idac | compliance at code 255, 0.9 to 2.2 V | 0.153 % | 0.151 % | 0.153 % | 0.151 % | 2 % | met |
| idac | full scale | 1.019 to 1.021 mA | 1.020 to 1.022 mA | 1.019 to 1.021 mA | 1.020 to 1.022 mA | 0.969 to 1.071 mA | met |
| idac | source/sink gain ratio | +0.09 to +0.19 % | -0.13 to -0.07 % | +0.09 to +0.19 % | -0.10 to -0.03 % | +-2 % | met |
| baldac | push and pull at code 15 | 16.11, 16.05 uA | 16.09, 16.02 uA | 16.12, 16.07 uA | 16.10, 16.02 uA | 15.2 to 16.8 uA | met |
| ls | delay rise, fall | 1.97, 2.84 ns | 1.32, 1.98 ns | 1.71, 2.35 ns | 1.09, 1.66 ns | 50 ns | met |
| ls | skew | 0.87 ns | 0.67 ns | 0.64 ns | 0.57 ns | 20 ns | met |
| ls | static current from VDDH | 11.9 pA | 0.23 nA | 0.05 pA | 0.31 nA | 0.1 uA | met |
| ls | output at power-up | 75 mV | 69 mV | 82 mV | 73 mV | 0.3 V | met |
| ladder_loop | phase margin | 85.2 deg | 84.3 deg | 84.4 deg | 85.0 deg | 45 deg | met |
| rest | front-end current at rest, comparators clocking | 64.4 uA | 65.7 uA | 65.6 uA | 65.3 uA | 120 uA | met |

The quantizer runs used the bench before its step was capped at 20 ns, which moved no trip point by more
than 0.00001 mV on the eight samples compared, (doc/design-notes.md, window quantizer).

No block stopped working or missed a row at a crossing, so no case was added as a row and none is listed
as open.
