#!/usr/bin/env python3
"""Simulator cost of each clock of a channel run."""
import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

FIRST_EDGE_US = 0.5
COUNTERS = ("Accepted timepoints", "Rejected timepoints", "Transient iterations", "Transient analysis time")
CONTROLS = ("en_c_l", "en_a_l", "push_l", "pull_l", "strobe_l")
KINDS = ("idle", "pulse", "sample", "balance")


class ProfileError(Exception):
    pass


def control_block(clocks, vddl):
    """ngspice commands that stop at every rising clock edge and print the cost counters."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for clock in range(clocks):
        edge = (FIRST_EDGE_US + clock + 1) * 1e-6
        if clock:
            lines.append("delete all")
        lines.append(f"stop when time = {edge:.9g}")
        lines.append("run" if clock == 0 else "resume")
        lines.append(f"echo \"profile_stop = {clock}\"")
        lines.append("rusage accept rejected traniter trantime")
    lines.append("wrdata controls.txt " + " ".join(f"v(xch.{name})" for name in CONTROLS))
    lines.append(f"echo \"profile_vddl = {vddl}\"")
    lines.append(".endc")
    return lines


def profile_deck(deck_text, clocks):
    """Replace the deck's own .control block and save the controls that classify each clock."""
    lines = deck_text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == ".endc")
    except StopIteration:
        raise ProfileError("the deck has no .control block")
    vddl = None
    for line in lines:
        if line.lower().startswith(".param vddl="):
            vddl = float(line.split("=", 1)[1])
    if vddl is None:
        raise ProfileError("the deck sets no vddl")
    saves = ".save " + " ".join(f"v(xch.{name})" for name in CONTROLS)
    return "\n".join(lines[:start] + [saves] + control_block(clocks, vddl) + lines[end + 1:]) + "\n"


def read_counters(log_text):
    """Return the cumulative counters printed after each stop, in stop order."""
    records = []
    current = None
    for line in log_text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals:
            continue
        if name == "profile_stop":
            if current is not None and len(current) != len(COUNTERS):
                raise ProfileError(f"stop {len(records) - 1} printed {len(current)} of {len(COUNTERS)} counters")
            stop = int(value)
            if stop != len(records):
                raise ProfileError(f"stop {stop} follows stop {len(records) - 1}")
            current = {}
            records.append(current)
        elif name in COUNTERS and current is not None:
            number = float(value)
            if not math.isfinite(number):
                raise ProfileError(f"{name} is {value.strip()}")
            current[name] = number
    if not records:
        raise ProfileError("the log holds no profile stop")
    if len(records[-1]) != len(COUNTERS):
        raise ProfileError(f"the last stop printed {len(records[-1])} of {len(COUNTERS)} counters")
    return records


def per_clock(records):
    """Differences of the cumulative counters, one dict a clock."""
    clocks = []
    previous = {name: 0.0 for name in COUNTERS}
    for record in records:
        step = {name: record[name] - previous[name] for name in COUNTERS}
        if any(value < 0 for value in step.values()):
            raise ProfileError("a counter went down between two stops")
        clocks.append(step)
        previous = record
    return clocks


def read_controls(path):
    """Return (times, {control: values}) from the wrdata file."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ProfileError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 2:
        raise ProfileError(f"{path} holds no data")
    header, data = rows[0], rows[1:]
    if len(header) != len(CONTROLS) + 1 or any(len(row) != len(header) for row in data):
        raise ProfileError(f"{path} has {len(header)} columns, not {len(CONTROLS) + 1}")
    try:
        columns = list(zip(*[[float(value) for value in row] for row in data]))
    except ValueError:
        raise ProfileError(f"{path} holds a value that is not a number")
    return list(columns[0]), {name: list(values) for name, values in zip(CONTROLS, columns[1:])}


def classify(times, controls, clocks, vddl):
    """Kind of each clock window, from the controls read a quarter period in (the DACs' enables)
    and three quarters in (the strobe, during the clock's low phase)."""
    half = vddl / 2
    kinds = []
    for clock in range(clocks):
        start = (FIRST_EDGE_US + clock) * 1e-6
        level = {name: value_at(times, controls[name], start + 0.25e-6) for name in CONTROLS}
        level["strobe_l"] = value_at(times, controls["strobe_l"], start + 0.75e-6)
        if level["en_c_l"] > half or level["en_a_l"] > half:
            kinds.append("pulse")
        elif level["push_l"] > half or level["pull_l"] > half:
            kinds.append("balance")
        elif level["strobe_l"] > half:
            kinds.append("sample")
        else:
            kinds.append("idle")
    return kinds


def value_at(times, values, time):
    """Value at the last saved point at or before time."""
    if not times or time < times[0] or time > times[-1]:
        raise ProfileError(f"no saved point at {time:.3g} s")
    low, high = 0, len(times) - 1
    while low < high:
        middle = (low + high + 1) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle - 1
    return values[low]


def summarise(kinds, clocks):
    """Count and mean counters of each kind of clock."""
    summary = {}
    for kind in KINDS:
        chosen = [step for name, step in zip(kinds, clocks) if name == kind]
        if chosen:
            summary[kind] = (len(chosen), {name: sum(step[name] for step in chosen) / len(chosen) for name in COUNTERS})
    return summary


def run_profile(run_folder, work, init_folder, deck):
    """Copy the run folder and simulate the profiling deck in the copy."""
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(run_folder, work, symlinks=True, ignore=shutil.ignore_patterns("run.log*", "*.raw"))
    (work / "profile.sp").write_text(deck)
    print(f"channel_profile: running {work / 'profile.sp'}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init_folder))

    # Keep stderr apart: ngspice's stop messages on it would split the counter lines.
    with open(work / "profile.log", "w") as log, open(work / "profile.err", "w") as errors:
        ran = subprocess.run(["ngspice", "-b", "profile.sp"], cwd=work, stdout=log, stderr=errors, env=environment)
    if ran.returncode != 0:
        raise ProfileError(f"ngspice exited with {ran.returncode}, see {work / 'profile.log'}")


def main(argv):
    parser = argparse.ArgumentParser(description="Profile a channel run folder left by signoff sim.")
    parser.add_argument("run_folder", help="for example build/signoff/maystim.sim.channel/spec/channel/tt")
    parser.add_argument("--clocks", type=int, default=268, help="clock windows to profile (default 268)")
    parser.add_argument("--parse-only", action="store_true", help="read the profile folder of an earlier run again")
    args = parser.parse_args(argv[1:])

    run_folder = Path(args.run_folder).resolve()
    init_folder = run_folder.parents[2] / "spice"
    work = run_folder.with_name(run_folder.name + "_profile")
    try:
        deck = profile_deck((run_folder / "run.sp").read_text(), args.clocks)
        if not (init_folder / ".spiceinit").is_file():
            raise ProfileError(f"no .spiceinit in {init_folder}")
        if not args.parse_only:
            run_profile(run_folder, work, init_folder, deck)
        records = read_counters((work / "profile.log").read_text())
        if len(records) != args.clocks:
            raise ProfileError(f"{len(records)} of {args.clocks} stops were reached")
        vddl = float(deck.split("profile_vddl = ", 1)[1].split('"', 1)[0])
        times, controls = read_controls(work / "controls.txt")
        steps = per_clock(records)
        summary = summarise(classify(times, controls, args.clocks, vddl), steps)
    except (OSError, ProfileError) as error:
        print(f"channel_profile: {error}", file=sys.stderr)
        return 1

    # report one line a kind of clock
    print(f"{'kind':8} {'clocks':>6} {'accepted':>9} {'rejected':>9} {'iterations':>11} {'seconds':>8}")
    for kind, (count, means) in summary.items():
        print(f"{kind:8} {count:6d} {means[COUNTERS[0]]:9.1f} {means[COUNTERS[1]]:9.1f} "
              f"{means[COUNTERS[2]]:11.1f} {means[COUNTERS[3]]:8.3f}")
    total = records[-1]
    print(f"{'all':8} {args.clocks:6d} {total[COUNTERS[0]]:9.0f} {total[COUNTERS[1]]:9.0f} "
          f"{total[COUNTERS[2]]:11.0f} {total[COUNTERS[3]]:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
