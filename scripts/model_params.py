#!/usr/bin/env python3
"""Channel model parameters from the idac, baldac and quantizer block runs."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from idac_inl import ARRAYS, STEP_CODES, bit_currents  # noqa: E402
import idac_inl  # noqa: E402

PULSE_CODE = 100
PULSE_SECONDS = 50e-6
LOST_LIMIT_NS = 1000
CODES = 16
COMPARATORS = ("up", "sp", "sn", "un")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


def parse_number(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{number}: {name} '{text.strip()}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{path}:{number}: {name} is {text.strip()}")
    return value


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")


def read_pairs(path, names):
    """Return {name: value} from the lines 'name = value' of a file that holds nothing else but '*' comments."""
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            raise InputError(f"{path}:{number}: unexpected line '{line}'")
        if name in values:
            raise InputError(f"{path}:{number}: {name} given twice")
        values[name] = parse_number(path, number, name, text)
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"{path}: {', '.join(missing)} missing")
    return values


def idac_parameters(path):
    """Bit currents in uA, the offset at code 0, the time each array loses against its settled current in a
    50 us phase at code 100, and the level-shifter delay."""
    names = [f"{array}_c{code}" for array in ARRAYS for code in STEP_CODES]
    names += [f"{array}_q{PULSE_CODE}" for array in ARRAYS] + ["shifter_ns"]
    values = read_pairs(path, names)
    found = {}
    for array in ARRAYS:
        steps = [values[f"{array}_c{code}"] for code in STEP_CODES]
        try:
            bits = bit_currents({f"c{code}": values[f"{array}_c{code}"] for code in STEP_CODES})
        except idac_inl.InputError as error:
            raise InputError(f"{path}: {array} {error}")
        for bit, amperes in enumerate(bits):
            found[f"{array}_bit{bit}_ua"] = amperes * 1e6
        found[f"{array}_offset_ua"] = steps[0] * 1e6
        settled = steps[0] + sum(amperes for bit, amperes in enumerate(bits) if PULSE_CODE >> bit & 1)
        charge = values[f"{array}_q{PULSE_CODE}"]
        if charge <= 0:
            raise InputError(f"{path}: {array} charge at code {PULSE_CODE} {charge} is not positive")
        lost = (PULSE_SECONDS - charge / settled) * 1e9
        if abs(lost) > LOST_LIMIT_NS:
            raise InputError(f"{path}: the {array} phase at code {PULSE_CODE} carries {charge:.6g} C, "
                             f"{lost:.0f} ns of its settled current lost, beyond {LOST_LIMIT_NS:.0f} ns")
        found[f"{array}_lost_ns"] = lost
    if values["shifter_ns"] <= 0:
        raise InputError(f"{path}: shifter_ns {values['shifter_ns']} is not positive")
    found["shifter_ns"] = values["shifter_ns"]
    return found


def baldac_parameters(path):
    """Push and pull charge of one clock at each code, as mean currents in uA."""
    names = [f"{direction}{code}_ua" for direction in ("push", "pull") for code in range(CODES)]
    values = read_pairs(path, names)
    for direction in ("push", "pull"):
        currents = [values[f"{direction}{code}_ua"] for code in range(CODES)]
        rising = all(low < high for low, high in zip(currents, currents[1:]))
        if currents[0] <= 0 or not rising:
            raise InputError(f"{path}: {direction} currents {currents} do not rise from a positive value")
    return values


def quantizer_parameters(path):
    """Trip point minus nominal of each comparator in mV, from the lines 'err_X_mv = value' of the run's log."""
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        match = re.match(r"\s*err_(\w+)_mv\s*=(.*)$", line)
        if not match:
            continue
        name = match[1]
        if name not in COMPARATORS:
            raise InputError(f"{path}:{number}: unexpected line '{line}'")
        if name in values:
            raise InputError(f"{path}:{number}: err_{name}_mv given twice")
        values[name] = parse_number(path, number, f"err_{name}_mv", match[2])
    missing = [f"err_{name}_mv" for name in COMPARATORS if name not in values]
    if missing:
        raise InputError(f"{path}: {', '.join(missing)} missing")
    return {f"error_{name}_mv": values[name] for name in COMPARATORS}


def parameters(idac_path, baldac_path, quantizer_path):
    found = idac_parameters(idac_path)
    found.update(baldac_parameters(baldac_path))
    found.update(quantizer_parameters(quantizer_path))
    return found


def write_parameters(path, found):
    with open(path, "w") as handle:
        for name, value in found.items():
            handle.write(f"{name} {value:.9g}\n")


def main(argv):
    if len(argv) != 5:
        print("usage: model_params.py IDAC_FILE BALDAC_FILE QUANTIZER_LOG OUTPUT", file=sys.stderr)
        return 2
    print(f"model_params: reading {argv[1]}, {argv[2]} and {argv[3]}")
    try:
        found = parameters(argv[1], argv[2], argv[3])
    except InputError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    write_parameters(argv[4], found)
    print(f"model_params: wrote {len(found)} parameters to {argv[4]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
