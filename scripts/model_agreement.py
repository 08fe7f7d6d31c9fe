#!/usr/bin/env python3
"""Proof-pulse residual of the channel model against the channel deck on transistors, at one corner."""
import re
import sys
from pathlib import Path

import model_blocks

CHANNEL_DECK = model_blocks.ROOT / "tb/channel.sp"


def transistor_figures(text, log):
    """Signed start and residual across the 100 nF, in mV, from the measures that the channel deck prints."""
    found = {}
    for name in ("start_v", "residual_v", "fault_v"):
        values = re.findall(rf"^{name}\s*=\s*({model_blocks.model_params.NUMBER})", text, re.M)
        if not values or name != "fault_v" and len(values) != 1:
            raise model_blocks.RunError(f"the channel run printed {name} {len(values)} times; see {log}")
        found[name] = max(float(value) for value in values)
    if found["fault_v"] > 0.6:
        raise model_blocks.RunError(f"the channel raised FAULT during the proof pulse; see {log}")
    return found["start_v"] * 1e3, found["residual_v"] * 1e3


def main():
    try:
        folder = Path(model_blocks.setting("DIR"))
        compiled = model_blocks.compile_model(folder / "model.vvp")
        params = model_blocks.block_parameters(folder)

        print(f"model: simulating the channel from {CHANNEL_DECK.relative_to(model_blocks.ROOT)}")
        deck = folder / "channel.sp"
        model_blocks.build_deck(CHANNEL_DECK, deck, folder)
        log = folder / "channel.log"
        text = model_blocks.run_ngspice(deck, log)
        start_transistors, residual_transistors = transistor_figures(text, log)

        print("model: running the proof pulse on the model")
        arguments = [f"+params={params}", "+scenario=proof", "+cath=100", "+anod=105"]
        values, _ = model_blocks.run_model(compiled, arguments, folder / "proof.log")
        if values.get("fault"):
            raise model_blocks.RunError(f"the model raised FAULT during the proof pulse; see {folder / 'proof.log'}")
        start_model, residual_model = values["start_mv"], values["residual_mv"]
    except (model_blocks.RunError, model_blocks.model_params.InputError, KeyError) as error:
        return model_blocks.fail(error)

    print(f"start_model_mv = {start_model:.6g}")
    print(f"start_transistors_mv = {start_transistors:.6g}")
    print(f"residual_model_mv = {residual_model:.6g}")
    print(f"residual_transistors_mv = {residual_transistors:.6g}")
    print(f"residual_model_minus_transistors_mv = {residual_model - residual_transistors:.6g}")
    print(f"residual_diff_mv = {abs(residual_model - residual_transistors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
