#!/usr/bin/env python3
"""IDAC linearity and compliance figures."""
import math
import os
import sys

ARRAYS = ("sink", "source")
STEP_CODES = tuple(2 ** bits - 1 for bits in range(9))
MSB_CODE = 128
KEYS = tuple(f"c{code}" for code in STEP_CODES) + (f"c{MSB_CODE}", "max", "min")
FULL_SCALE = 255


class InputError(Exception):
    pass


def read_currents(path):
    """Return {array: {key: amperes}} from the lines 'ARRAY_KEY = VALUE' that the idac deck prints.

    KEY is cN for code N held at 1.65 V, max and min for the extremes of the sweep at code 255.
    Code 128 is held alone, the MSB without the bits below it.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")

    currents = {array: {} for array in ARRAYS}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        array, _, key = name.strip().partition("_")
        if not equals or array not in ARRAYS or key not in KEYS:
            raise InputError(f"{path}:{number}: unexpected line '{line}'")
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: '{text.strip()}' is not a number")
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: {name.strip()} is {text.strip()}")
        if key in currents[array]:
            raise InputError(f"{path}:{number}: {name.strip()} given twice")
        currents[array][key] = value

    for array in ARRAYS:
        missing = [f"{array}_{key}" for key in KEYS if key not in currents[array]]
        if missing:
            raise InputError(f"{path}: {', '.join(missing)} missing")
        if currents[array]["c255"] <= 0:
            raise InputError(f"{path}: {array} full-scale current {currents[array]['c255']} is not positive")
    return currents


def signed_worst(values):
    """Return the value of largest magnitude, keeping its sign; the first one wins a tie."""
    worst = None
    for value in values:
        if worst is None or abs(value) > abs(worst) * (1 + 1e-9):
            worst = value
    return worst


def endpoint_inl(currents):
    """Worst endpoint INL in LSB over codes 0..255.

    The deck turns the bits on one at a time (codes 0, 1, 3, 7 ... 255), so each bit
    current is the step it adds. Superposed bit currents make the INL odd about
    mid-scale (INL(255 - c) = -INL(c)), so the sign returned is that of the lower
    code of the worst pair. Code 128 takes its own measured current, because the
    MSB alone sees other gate and cascode lines than with every bit on.
    """
    return signed_worst(inl_curve(currents))


def inl_curve(currents):
    """Endpoint INL in LSB of every code from 0 to 255, from the superposed bit currents."""
    weights = bit_currents(currents)
    lsb = sum(weights) / FULL_SCALE
    inl = []
    for code in range(FULL_SCALE + 1):
        output = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        if code == MSB_CODE:
            output = currents[f"c{MSB_CODE}"] - currents["c0"]
        inl.append(output / lsb - code)
    return inl


def bit_currents(currents):
    steps = [currents[f"c{code}"] for code in STEP_CODES]
    weights = [high - low for low, high in zip(steps, steps[1:])]
    if min(weights) <= 0:
        raise InputError(f"bit currents {weights} include one that is not positive")
    return weights


def superposition_lsb(currents):
    """Codes 127 and 128, each measured, less code 255, in LSB."""
    lsb = sum(bit_currents(currents)) / FULL_SCALE
    return (currents["c127"] + currents[f"c{MSB_CODE}"] - currents["c0"] - currents["c255"]) / lsb


def compliance_pct(hold, highest, lowest):
    """Largest departure of the swept output from its value at 1.65 V, in percent."""
    return 100 * max(abs(highest - hold), abs(lowest - hold)) / hold


def gain_ratio_pct(source, sink):
    return 100 * (source / sink - 1)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "idac_currents.txt")
    print(f"idac_inl: reading {path}")
    try:
        currents = read_currents(path)
        inl = [endpoint_inl(currents[array]) for array in ARRAYS]
        superposition = [superposition_lsb(currents[array]) for array in ARRAYS]
    except InputError as error:
        print(f"idac_inl: {error}", file=sys.stderr)
        return 1

    # report sink first, then source
    for value in inl:
        print(f"inl_lsb = {value:.6g}")
    for value in superposition:
        print(f"superposition_lsb = {value:.6g}")
    for array in ARRAYS:
        values = currents[array]
        print(f"compliance_pct = {compliance_pct(values['c255'], values['max'], values['min']):.6g}")
    for array in ARRAYS:
        print(f"full_scale_ma = {currents[array]['c255'] * 1e3:.6g}")
    print(f"gain_ratio_pct = {gain_ratio_pct(currents['source']['c255'], currents['sink']['c255']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
