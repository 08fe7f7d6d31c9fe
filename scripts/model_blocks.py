#!/usr/bin/env python3
"""Block runs and model runs for the channel model's command benches."""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import model_params

ROOT = Path(__file__).resolve().parent.parent
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STDCELL_VERILOG = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v",
                   "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
BLOCKS = (
    ("idac", ROOT / "model/idac_steps.sp", "idac_steps.txt"),
    ("baldac", ROOT / "model/baldac_codes.sp", "baldac_codes.txt"),
    ("quantizer", ROOT / "tb/quantizer.sp", "quantizer.log"),
)


class RunError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise RunError(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def inline(path, seen=()):
    """The deck's lines with the project's own .include files read in, relative to the including file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        other = (path.parent / match[1]).resolve()
        if other in (*seen, path):
            raise RunError(f"{path} includes {other} again")
        lines.extend(inline(other, (*seen, path)))
    return lines


def port_key(name):
    """A port name as SPICE compares it, without case."""
    return name.upper()


def subcircuit_ports(netlist_text, cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", netlist_text)
    if not match:
        raise RunError(f"the netlist holds no subcircuit {cell}")
    return match[1].replace("\n+", " ").split()


def connect_by_name(lines, netlist_text):
    """Turn each instance written as 'xNAME CELL PORT=node ...' into SPICE's order of the cell's ports."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    result = []
    for line in joined:
        words = line.split()
        if len(words) < 3 or not words[0].lower().startswith("x") or "=" in words[1] or "=" not in words[2]:
            result.append(line)
            continue
        cell = words[1]
        given = {}
        for pair in words[2:]:
            port, _, node = pair.partition("=")
            given[port_key(port)] = node
        ports = subcircuit_ports(netlist_text, cell)
        keys = [port_key(port) for port in ports]
        missing = [port for port, key in zip(ports, keys) if key not in given]
        extra = [key for key in given if key not in keys]
        if missing or extra:
            raise RunError(f"{words[0]}: ports of {cell} not connected: {missing}, unknown: {extra}")
        result.append(" ".join([words[0], *(given[key] for key in keys), cell]))
    return result


def build_deck(source, target, folder, header=None):
    """Write a copy of a project deck that loads the corner's header (or the one given), the cells under test
    and the kit's standard cells, and ends on the corner's parameters, which the deck's own defaults must not
    override."""
    netlist = setting("NETLIST")
    lines = inline(source)
    body = connect_by_name([line for line in lines[1:] if line.strip().lower() != ".end"], Path(netlist).read_text())
    header = header or setting("HEADER")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    corner = [f".param vdd={setting('VDD')}", f".param vddl={setting('VDDL')}"]

    # Link the co-simulation library here, because ngspice lowers the case of a path in sim_args.
    text = "\n".join(body)
    for index, library in enumerate(re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)):
        link = folder / f"cosim{index}.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(library)
        text = text.replace(f'"{library}"', f'"./{link.name}"')

    deck = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{pdk}/{STDCELL_SPICE}"', text,
            *corner, ".end"]
    target.write_text("\n".join(deck) + "\n")


def run_ngspice(deck, log):
    """Run one deck on one thread in its folder; fail on any error line of the log."""
    started = time.time()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|(?i:timestep too small)"
                           r"|simulation\(s\) aborted|stopped before strobe|did not trip|transient stopped", line)]
    if done.returncode != 0 or errors:
        raise RunError(f"ngspice failed on {deck.name}: {(errors or ['exit code %d' % done.returncode])[0]}; see {log}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu
    print(f"model: {deck.stem} finished in {time.time() - started:.0f} s, {cpu:.0f} s of CPU")
    return text


def block_parameters(folder):
    """Simulate the idac, baldac and quantizer blocks at this corner and write the model's parameter file."""
    outputs = {}
    for name, source, output in BLOCKS:
        deck = folder / f"{name}.sp"
        build_deck(source, deck, folder)
        print(f"model: simulating {name} from {source.relative_to(ROOT)}")
        log = folder / f"{name}.log"
        run_ngspice(deck, log)
        path = folder / output
        if not path.exists():
            raise RunError(f"the {name} run wrote no {output}; see {log}")
        outputs[name] = path
    found = model_params.parameters(outputs["idac"], outputs["baldac"], outputs["quantizer"])
    target = folder / "model_params.txt"
    model_params.write_parameters(target, found)
    print(f"model: wrote {len(found)} parameters to {target}")
    return target


def model_sources():
    """The model, its bench and the controller, with the kit's cell models where the controller instantiates any."""
    sources = [ROOT / "model/ms_model_bench.sv", ROOT / "model/ms_channel_model.sv", ROOT / "rtl/ms_ctrl.sv"]
    text = (ROOT / "rtl/ms_ctrl.sv").read_text()
    used = set(re.findall(r"(?m)^\s*(sg13g2_\w+)\s+\w+\s*\(", text))
    if used - set(re.findall(r"(?m)^\s*module\s+(sg13g2_\w+)", text)):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        sources += [Path(pdk) / name for name in STDCELL_VERILOG]
    return sources


def compile_model(target):
    command = ["iverilog", "-g2012", "-s", "ms_model_bench", "-o", str(target)] + [str(path) for path in model_sources()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return target


def run_model(compiled, arguments, log):
    """Run the model bench and return {name: value} of its 'name = value' lines."""
    done = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise RunError(f"the model run {' '.join(arguments)} failed; see {log}")
    values = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(rf"(\w+) = ({model_params.NUMBER})", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values, done.stdout


def fail(error):
    print(f"model: {error}", file=sys.stderr)
    return 1
