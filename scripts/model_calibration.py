#!/usr/bin/env python3
"""Start-up calibration on the channel model, with its parameters from this corner's block runs."""
import re
import sys
from pathlib import Path

import model_blocks

CODE = 100
INJECTED = (0.04, -0.04)
PULSE = 20


def calibrate(compiled, folder, injected):
    """Run power-up, calibration and pulses up to PULSE; return the figure and the bursts' records."""
    name = f"calibration_{'plus' if injected > 0 else 'minus'}"
    arguments = [f"+params={folder / 'model_params.txt'}", "+scenario=calibration", f"+cath={CODE}", f"+anod={CODE}",
                 f"+anod_error={injected}", f"+pulses={PULSE}"]
    values, text = model_blocks.run_model(compiled, arguments, folder / f"{name}.log")
    bursts = re.findall(r"^burst (\d+): count (-?\d+) trim (-?\d+)$", text, re.M)
    if not bursts:
        raise model_blocks.RunError(f"{name}: the model ran no calibration burst; see {folder / name}.log")
    if "trim_error_lsb" not in values:
        raise model_blocks.RunError(f"{name}: the channel stopped before pulse {PULSE} (fault = {values.get('fault')}, "
                                    f"{values.get('pulses')} pulses); see {folder / name}.log")
    return values, bursts


def main():
    try:
        folder = Path(model_blocks.setting("DIR"))
        corner = model_blocks.setting("CORNER")
        compiled = model_blocks.compile_model(folder / "model.vvp")
        params = model_blocks.block_parameters(folder)
        records = [f"* calibration bursts at code {CODE}, corner {corner}, parameters {params.name}",
                   "* injected burst count trim"]
        figures = []
        for injected in INJECTED:
            print(f"model: calibrating with {injected:+.0%} anodic mismatch injected")
            values, bursts = calibrate(compiled, folder, injected)
            records += [f"{injected:+.2f} {burst} {count} {trim}" for burst, count, trim in bursts]
            figures.append((injected, values))
    except (model_blocks.RunError, model_blocks.model_params.InputError) as error:
        return model_blocks.fail(error)

    (folder / "calibration_bursts.txt").write_text("\n".join(records) + "\n")
    print(f"model: burst records in {folder / 'calibration_bursts.txt'}")
    for injected, values in figures:
        print(f"model: {injected:+.0%} injected, {values['bursts']:.0f} bursts, TRIM {values['trim']:.0f}, "
              f"pulse {PULSE} anodic minus cathodic {values['trim_error_lsb']:.4f} LSB")
        print(f"trim_error_lsb = {values['trim_error_lsb']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
