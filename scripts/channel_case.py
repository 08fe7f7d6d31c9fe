#!/usr/bin/env python3
"""Channel case on one fixed mismatch draw: the codes exchanged after a pulse that left a residue."""
import re
import sys
from pathlib import Path

import model_blocks

CASE_DECK = model_blocks.ROOT / "tb/channel_swap_residue.sp"
SEED = 7
SECTIONS = ("mos", "res", "cap", "hbt")
NUMBER = model_blocks.model_params.NUMBER


def mismatch_header(text, seed):
    """The corner's header with each device section's mismatch variant and a fixed seed."""
    lines = []
    found = set()
    seeds = 0
    for line in text.splitlines():
        match = re.fullmatch(r"(\s*\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+?)(_mismatch)?\s*", line, re.I)
        if match:
            found.add(match[3].lower())
            line = f"{match[1]}{match[2]}_mismatch"
        elif re.match(r"\s*\.options?\s", line, re.I):
            line, count = re.subn(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.I)
            seeds += count
        lines.append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise model_blocks.RunError(f"the corner's header loads no {', '.join(missing)} section")
    if seeds > 1:
        raise model_blocks.RunError(f"the corner's header sets the seed {seeds} times")
    if not seeds:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def figures(text, log):
    """Start, residual and balancing clocks that the channel deck prints, each exactly once."""
    found = {}
    for name in ("start_mv", "residual_mv", "pull_clocks", "push_clocks", "fault_v"):
        values = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
        if len(values) != 1:
            raise model_blocks.RunError(f"the channel run printed {name} {len(values)} times; see {log}")
        found[name] = float(values[0])
    return found


def main():
    try:
        folder = Path(model_blocks.setting("DIR"))
        source = Path(model_blocks.setting("HEADER"))
        header = folder / "mismatch_header.sp"
        header.write_text(mismatch_header(source.read_text(), SEED))
        print(f"case: mismatch seed {SEED} on the corner's sections from {source}")

        deck = folder / "channel_case.sp"
        model_blocks.build_deck(CASE_DECK, deck, folder, header=str(header))
        print(f"case: simulating the channel from {CASE_DECK.relative_to(model_blocks.ROOT)}")
        log = folder / "channel_case.log"
        found = figures(model_blocks.run_ngspice(deck, log), log)
    except (model_blocks.RunError, OSError) as error:
        print(f"case: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
