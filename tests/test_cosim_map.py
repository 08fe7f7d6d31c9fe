# Co-simulation node lists against the wrapper

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "netlist" / "ms_channel.spice"
FRONTEND = ROOT / "netlist" / "ms_frontend.spice"
WRAPPER = ROOT / "rtl" / "ms_ctrl_cosim.sv"


def joined_lines(path):
    """Return the netlist's lines with '+' continuations folded in."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def device_lists(path, name):
    """Return the bracketed node lists of the A-device called name."""
    for line in joined_lines(path):
        if line.split(maxsplit=1)[:1] == [name]:
            lists = [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]
            if not lists or any(not group for group in lists):
                raise ValueError(f"{path.name}: {name} has an empty node list")
            return lists
    raise ValueError(f"{path.name}: no device {name}")


def wrapper_map(path, vector):
    """Return {bit of vector: 'port_bit'} from the wrapper's port connections."""
    text = path.read_text()
    widths = {match.group(2): int(match.group(1)) + 1
              for match in re.finditer(r"wire\s*\[(\d+):0\]\s*(\w+)\s*[;=]", text)}
    if vector not in widths:
        raise ValueError(f"{path.name}: no wire {vector}")
    ports = {}
    pattern = rf"\.(\w+)\s*\(\s*{vector}\[(\d+)(?::(\d+))?\]\s*\)"
    for match in re.finditer(pattern, text):
        port, high = match.group(1), int(match.group(2))
        if match.group(3) is None:
            ports[high] = port.lower()
        else:
            low = int(match.group(3))
            for bit in range(low, high + 1):
                ports[bit] = f"{port.lower()}_{bit - low}"
    if sorted(ports) != list(range(widths[vector])):
        raise ValueError(f"{path.name}: {vector} bits {sorted(set(range(widths[vector])) - set(ports))} unconnected")
    return ports


def expected_nodes(ports, prefix):
    """Node names in A-device order: the most significant bit first."""
    return [prefix + ports[bit] for bit in sorted(ports, reverse=True)]


def bridge_pairs(path, name):
    analog, digital = device_lists(path, name)
    if len(analog) != len(digital):
        raise ValueError(f"{path.name}: {name} lists {len(analog)} and {len(digital)} nodes")
    return dict(zip(analog, digital))


def test_inputs_follow_the_wrapper():
    print(f"reading {CHANNEL.name} and {WRAPPER.name}")
    inputs, _ = device_lists(CHANNEL, "actrl")
    assert inputs == expected_nodes(wrapper_map(WRAPPER, "din"), "d_")


def test_outputs_follow_the_wrapper():
    _, outputs = device_lists(CHANNEL, "actrl")
    assert outputs == expected_nodes(wrapper_map(WRAPPER, "dout"), "q_")


def test_every_controller_node_is_bridged_once():
    inputs, outputs = device_lists(CHANNEL, "actrl")
    bridged_in = list(bridge_pairs(CHANNEL, "abridge_in").values())
    bridged_out = list(bridge_pairs(CHANNEL, "abridge_fe")) + list(bridge_pairs(CHANNEL, "abridge_st"))
    assert sorted(bridged_in) == sorted(inputs)
    assert sorted(bridged_out) == sorted(outputs)


def test_pins_keep_their_names_across_the_bridges():
    for analog, digital in bridge_pairs(CHANNEL, "abridge_in").items():
        stem = digital.split("_", 1)[1]
        assert analog.lower() in (stem, stem + "_l"), f"abridge_in: {analog} feeds {digital}"
    for digital, analog in bridge_pairs(CHANNEL, "abridge_st").items():
        assert analog.lower() == digital.split("_", 1)[1], f"abridge_st: {digital} drives {analog}"
    for digital, analog in bridge_pairs(CHANNEL, "abridge_fe").items():
        assert analog == "a_" + digital.split("_", 1)[1], f"abridge_fe: {digital} drives {analog}"


def subckt_ports(path, name):
    """Return the port list of subcircuit name."""
    for line in joined_lines(path):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise ValueError(f"{path.name}: no subcircuit {name}")


def instance_nodes(path, name):
    """Return the nodes of instance name, without its subcircuit."""
    for line in joined_lines(path):
        words = line.split()
        if words[:1] == [name]:
            return words[1:-1]
    raise ValueError(f"{path.name}: no instance {name}")


def descending_bits(names):
    """Return the first bus whose bits do not run from the most significant down, or None."""
    last = {}
    for name in names:
        match = re.fullmatch(r"(.*?)_(\d+)(_[a-z]+)?", name.lower())
        if not match:
            continue
        bus, bit = match.group(1) + (match.group(3) or ""), int(match.group(2))
        if bus in last and bit != last[bus] - 1:
            return bus
        last[bus] = bit
    return None


def test_front_end_pins_keep_their_names():
    print(f"reading {FRONTEND.name} and the xfe instance of {CHANNEL.name}")
    ports = subckt_ports(FRONTEND, "ms_frontend")
    nodes = instance_nodes(CHANNEL, "xfe")
    assert len(ports) == len(nodes)
    for port, node in zip(ports, nodes):
        assert node.lower() in (port.lower(), port.lower() + "_l"), f"xfe: {node} on port {port}"


def test_bits_run_from_the_most_significant_down():
    lists = [subckt_ports(FRONTEND, "ms_frontend"), subckt_ports(CHANNEL, "ms_channel"),
             instance_nodes(CHANNEL, "xfe")]
    lists += device_lists(CHANNEL, "actrl")
    for names in lists:
        assert descending_bits(names) is None, f"{descending_bits(names)} runs upward in {' '.join(names[:6])} ..."


# the checks themselves

def test_a_reordered_list_is_found(tmp_path):
    netlist = tmp_path / "ms_channel.spice"
    netlist.write_text(CHANNEL.read_text().replace("actrl [ d_rst_n d_clk", "actrl [ d_clk d_rst_n", 1))
    inputs, _ = device_lists(netlist, "actrl")
    assert inputs != expected_nodes(wrapper_map(WRAPPER, "din"), "d_")


def test_a_swapped_wrapper_bit_is_found(tmp_path):
    wrapper = tmp_path / "ms_ctrl_cosim.sv"
    wrapper.write_text(WRAPPER.read_text().replace(".PUSH     (dout[27])", ".PUSH     (dout[26])")
                       .replace(".PULL     (dout[26])", ".PULL     (dout[27])", 1))
    _, outputs = device_lists(CHANNEL, "actrl")
    assert outputs != expected_nodes(wrapper_map(wrapper, "dout"), "q_")


def test_an_unconnected_bit_fails(tmp_path):
    wrapper = tmp_path / "ms_ctrl_cosim.sv"
    wrapper.write_text(WRAPPER.read_text().replace("    .FAULT    (dout[0])\n", ""))
    with pytest.raises(ValueError, match="unconnected"):
        wrapper_map(wrapper, "dout")


def test_a_missing_device_fails(tmp_path):
    netlist = tmp_path / "ms_channel.spice"
    netlist.write_text(CHANNEL.read_text().replace("actrl [", "xctrl [", 1))
    with pytest.raises(ValueError, match="no device actrl"):
        device_lists(netlist, "actrl")


def test_a_renamed_front_end_node_is_found(tmp_path):
    netlist = tmp_path / "ms_channel.spice"
    netlist.write_text(CHANNEL.read_text().replace("+ SAFE_SEL_1 SAFE_SEL_0", "+ SS1 SS0", 1))
    ports = subckt_ports(FRONTEND, "ms_frontend")
    nodes = instance_nodes(netlist, "xfe")
    assert any(node.lower() not in (port.lower(), port.lower() + "_l") for port, node in zip(ports, nodes))


def test_an_upward_bus_is_found():
    assert descending_bits(["VDDH", "D_0", "D_1", "D_2", "EN_C"]) == "d"
    assert descending_bits(["B_3_H", "B_2_H", "B_0_H", "B_1_H"]) == "b_h"
    assert descending_bits(["d_7_l", "d_6_l", "d_5_l"]) is None
    assert descending_bits(["SAFE_SEL_1_H", "SAFE_SEL_0_H", "SAFE_SEL_1_HB", "SAFE_SEL_0_HB"]) is None


def test_a_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "ms_frontend.spice"
    netlist.write_text(FRONTEND.read_text().replace(".subckt ms_frontend", ".subckt ms_front", 1))
    with pytest.raises(ValueError, match="no subcircuit ms_frontend"):
        subckt_ports(netlist, "ms_frontend")
