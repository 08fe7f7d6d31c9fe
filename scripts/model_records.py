#!/usr/bin/env python3
"""Long records on the channel model: calibration over codes, residual over starting residue, linearity."""
import argparse
import sys
from pathlib import Path

import idac_inl
import model_blocks

INJECTED = (0.04, -0.04)
CODES = range(10, 251)
STARTS_MV = range(-30, 31)
RESIDUAL_LIMIT_MV = 5.0
TRIM_LIMIT_LSB = 1.0


def calibration_record(compiled, params, folder):
    rows = ["code,injected,trim_error_lsb,trim,bursts,fault"]
    misses = []
    for code in CODES:
        for injected in INJECTED:
            arguments = [f"+params={params}", "+scenario=calibration", f"+cath={code}", f"+anod={code}",
                         f"+anod_error={injected}"]
            values, _ = model_blocks.run_model(compiled, arguments, folder / "last_run.log")
            error = values.get("trim_error_lsb", float("nan"))
            rows.append(f"{code},{injected:+.2f},{error:.6g},{values['trim']:.0f},{values['bursts']:.0f},{values['fault']:.0f}")
            if not abs(error) <= TRIM_LIMIT_LSB:
                misses.append((code, injected, error))
        if code % 20 == 0:
            print(f"model_records: calibration at code {code} done")
    (folder / "calibration_codes.csv").write_text("\n".join(rows) + "\n")
    errors = [float(row.split(",")[2]) for row in rows[1:]]
    print(f"model_records: calibration at codes {CODES[0]} to {CODES[-1]}, +-4 % injected, pulse 20: "
          f"trim error from {min(errors):.3f} to {max(errors):.3f} LSB")
    print(f"model_records: {len(misses)} of {len(errors)} runs beyond {TRIM_LIMIT_LSB:g} LSB"
          + "".join(f"\n  code {code} {injected:+.0%}: {error:.3f} LSB" for code, injected, error in misses))


def residual_record(compiled, params, folder):
    rows = ["start_mv,residual_mv,pull_mv,push_mv,fault"]
    meeting = []
    for start in STARTS_MV:
        arguments = [f"+params={params}", "+scenario=recovery", f"+v_start={start / 1000}"]
        values, _ = model_blocks.run_model(compiled, arguments, folder / "last_run.log")
        rows.append(f"{values['start_mv']:.6g},{values['residual_mv']:.6g},{values['pull_mv']:.6g},"
                    f"{values['push_mv']:.6g},{values['fault']:.0f}")
        if abs(values["residual_mv"]) <= RESIDUAL_LIMIT_MV and not values["fault"]:
            meeting.append(start)
    (folder / "residual_start.csv").write_text("\n".join(rows) + "\n")
    missed = [start for start in STARTS_MV if start not in meeting]
    print(f"model_records: residual 150 clocks after the first sample, starts {STARTS_MV[0]} to {STARTS_MV[-1]} mV")
    print(f"model_records: {len(meeting)} of {len(STARTS_MV)} starts end within {RESIDUAL_LIMIT_MV:g} mV; "
          f"missed at {', '.join(f'{start} mV' for start in missed) or 'none'}")


def linearity_record(compiled, params, folder):
    values, text = model_blocks.run_model(compiled, [f"+params={params}", "+scenario=linearity"], folder / "last_run.log")
    currents = {"sink": [], "source": []}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "code":
            currents["sink"].append(float(words[3]))
            currents["source"].append(float(words[5]))
    rows = ["code,sink_a,source_a,sink_inl_lsb,source_inl_lsb,sink_dnl_lsb,source_dnl_lsb"]
    figures = {}
    for array, output in currents.items():
        if len(output) != 256:
            raise model_blocks.RunError(f"the linearity run printed {len(output)} {array} codes, not 256")
        lsb = (output[255] - output[0]) / 255
        inl = [(value - output[0]) / lsb - code for code, value in enumerate(output)]
        dnl = [(high - low) / lsb - 1 for low, high in zip(output, output[1:])]
        figures[array] = (inl, [0.0] + dnl)
        print(f"model_records: {array} endpoint INL worst {idac_inl.signed_worst(inl):+.3f} LSB, "
              f"DNL worst {idac_inl.signed_worst(dnl):+.3f} LSB")
    for code in range(256):
        rows.append(f"{code},{currents['sink'][code]:.9g},{currents['source'][code]:.9g},"
                    f"{figures['sink'][0][code]:.6g},{figures['source'][0][code]:.6g},"
                    f"{figures['sink'][1][code]:.6g},{figures['source'][1][code]:.6g}")
    (folder / "linearity.csv").write_text("\n".join(rows) + "\n")


RECORDS = {"calibration": calibration_record, "residual": residual_record, "linearity": linearity_record}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("params", type=Path, help="parameter file written by a calibration run")
    parser.add_argument("folder", type=Path, help="folder for the record")
    options = parser.parse_args(argv[1:])
    options.folder.mkdir(parents=True, exist_ok=True)
    print(f"model_records: {options.record} record from {options.params}")
    try:
        if not options.params.is_file():
            raise model_blocks.RunError(f"no parameter file {options.params}")
        compiled = model_blocks.compile_model(options.folder / "model.vvp")
        RECORDS[options.record](compiled, options.params.resolve(), options.folder)
    except (model_blocks.RunError, KeyError) as error:
        return model_blocks.fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
