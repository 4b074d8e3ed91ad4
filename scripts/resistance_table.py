#!/usr/bin/env python3
# Input networks' resistance from an rc extraction

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# Side, gate port, source port
SIDES = (("a", "gp", "sp"), ("b", "gn", "sn"))
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def report(message):
    print(f"resistance_table: {message}", file=sys.stderr, flush=True)


def ohms(text, line_number):
    match = re.match(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?(?:ohm)?$", text.lower())
    if not match:
        raise SystemExit(f"resistance_table: line {line_number}: {text!r} is no resistance")
    value = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not value > 0.0:
        raise SystemExit(f"resistance_table: line {line_number}: resistance {text!r} is not positive")
    return value


def read_netlist(path):
    """Resistors as (node, node, ohm), and devices as (model, [nodes])."""
    if not path.is_file():
        raise SystemExit(f"resistance_table: {path} is missing")
    resistors, devices, ports = [], [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise SystemExit(f"resistance_table: line {number}: continuation lines are not read")
        head = words[0][0].upper()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif head == "R":
            if len(words) < 4:
                raise SystemExit(f"resistance_table: line {number}: resistor with {len(words)} fields")
            resistors.append((words[1], words[2], ohms(words[3], number)))
        elif head == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append((nodes[-1], nodes[:-1]))
    if ports is None:
        raise SystemExit(f"resistance_table: {path} has no .subckt line")
    return ports, resistors, devices


def component(port, resistors):
    """Nodes joined to the port through resistors."""
    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached, stack = {port}, [port]
    while stack:
        for node in neighbours.get(stack.pop(), ()):
            if node not in reached:
                reached.add(node)
                stack.append(node)
    return reached


def resistance(port, targets, resistors):
    """Resistance from the port to the targets tied together, by nodal analysis."""
    targets = set(targets)
    if not targets:
        raise ValueError("no terminals to reach")
    if port in targets:
        return 0.0
    net = component(port, resistors)
    missing = targets - net
    if missing:
        raise ValueError(f"{len(missing)} terminals not joined to {port} (first {sorted(missing)[0]})")
    merged = "<targets>"
    index = {}
    for node in net:
        index.setdefault(merged if node in targets else node, len(index))
    conductance = np.zeros((len(index), len(index)))
    for first, second, value in resistors:
        if first not in net:
            continue
        i = index[merged if first in targets else first]
        j = index[merged if second in targets else second]
        if i == j:
            continue
        conductance[i, i] += 1.0 / value
        conductance[j, j] += 1.0 / value
        conductance[i, j] -= 1.0 / value
        conductance[j, i] -= 1.0 / value

    # Ground the port and drive one ampere into the tied terminals
    keep = [i for i in range(len(index)) if i != index[port]]
    drive = np.zeros(len(keep))
    drive[keep.index(index[merged])] = 1.0
    voltages = np.linalg.solve(conductance[np.ix_(keep, keep)], drive)
    return float(voltages[keep.index(index[merged])])


def distributed_gates(resistors, gates, contact_ohm):
    """Each finger's head resistors scaled to a distributed gate contacted at both ends.

    Magic joins a finger's gate, lumped at one point, to its heads. Seen from the heads
    tied together, that gives Rp = R / 4 + Rc / 2 for a finger of poly resistance R with
    one contact Rc a head; a distributed gate gives R / 12 + Rc / 2.
    """
    incident = {}
    for position, (first, second, _) in enumerate(resistors):
        if (first in gates) == (second in gates):
            continue
        incident.setdefault(first if first in gates else second, []).append(position)
    scaled = list(resistors)
    for node in gates:
        positions = incident.get(node, [])
        if not positions:
            raise ValueError(f"gate {node} has no resistor to its heads")
        lumped = 1.0 / sum(1.0 / resistors[position][2] for position in positions)
        poly = 4.0 * (lumped - contact_ohm / 2.0)
        if poly <= 0.0:
            raise ValueError(f"gate {node} reaches its heads through {lumped:.1f} Ohm, under half a contact")
        factor = (poly / 12.0 + contact_ohm / 2.0) / lumped
        for position in positions:
            first, second, value = resistors[position]
            scaled[position] = (first, second, value * factor)
    return scaled


def side_table(resistors, devices, gate_port, source_port, contact_ohm):
    gate_net = component(gate_port, resistors)
    source_net = component(source_port, resistors)
    gates, sources, tops, bottoms = set(), set(), set(), set()
    for model, nodes in devices:
        if MOS.match(model) and len(nodes) == 4 and nodes[1] in gate_net:
            gates.add(nodes[1])
            sources.update(node for node in (nodes[0], nodes[2]) if node in source_net)
        elif MIM.match(model) and len(nodes) == 2:
            if nodes[0] in gate_net:
                tops.add(nodes[0])
            if nodes[1] in source_net:
                bottoms.add(nodes[1])
    for name, found in (("finger gates", gates), ("sources", sources), ("MIM top plates", tops), ("MIM bottom plates", bottoms)):
        if not found:
            raise ValueError(f"no {name} on {gate_port if 'gate' in name or 'top' in name else source_port}")
    return {
        "fingers": len(gates),
        "gates_lumped": resistance(gate_port, gates, resistors),
        "gates_distributed": resistance(gate_port, gates, distributed_gates(resistors, gates, contact_ohm)),
        "mim_top": resistance(gate_port, tops, resistors),
        "sources": resistance(source_port, sources, resistors),
        "mim_bottom": resistance(source_port, bottoms, resistors),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="resistance_table")
    parser.add_argument("netlist", type=Path, help="the core extracted with wire resistance")
    parser.add_argument("--head-contact-ohm", type=float, required=True, help="contact resistance of one finger head")
    parser.add_argument("--write-distributed", type=Path, help="a copy of the netlist with every input finger's gate distributed")
    arguments = parser.parse_args(argv)

    ports, resistors, devices = read_netlist(arguments.netlist)
    report(f"read {len(resistors)} resistors and {len(devices)} devices from {arguments.netlist}")
    if not resistors:
        raise SystemExit(f"resistance_table: {arguments.netlist} holds no resistors; was it extracted with rc?")

    # One line a side, ohm from each port
    print("side fingers gp_to_gates_lumped_ohm gp_to_gates_distributed_ohm gp_to_mim_top_ohm sp_to_sources_ohm sp_to_mim_bottom_ohm")
    for side, gate_port, source_port in SIDES:
        for port in (gate_port, source_port):
            if port not in ports:
                raise SystemExit(f"resistance_table: port {port} is not on the .subckt line of {arguments.netlist}")
        try:
            table = side_table(resistors, devices, gate_port, source_port, arguments.head_contact_ohm)
        except ValueError as error:
            raise SystemExit(f"resistance_table: side {side}: {error}") from None
        print(
            f"{side} {table['fingers']} {table['gates_lumped']:.3f} {table['gates_distributed']:.3f} "
            f"{table['mim_top']:.3f} {table['sources']:.3f} {table['mim_bottom']:.3f}"
        )

    # Copy with each input finger's head resistors scaled, every other line as it was
    if arguments.write_distributed:
        gates = set()
        for _, gate_port, _ in SIDES:
            net = component(gate_port, resistors)
            gates.update(nodes[1] for model, nodes in devices if MOS.match(model) and len(nodes) == 4 and nodes[1] in net)
        pairs = iter(zip(resistors, distributed_gates(resistors, gates, arguments.head_contact_ohm)))
        lines = []
        for line in arguments.netlist.read_text(errors="replace").splitlines():
            words = line.split()
            if words and words[0][0].upper() == "R":
                before, after = next(pairs)
                if after != before:
                    line = " ".join([words[0], after[0], after[1], f"{after[2]:.6g}", *words[4:]])
            lines.append(line)
        arguments.write_distributed.write_text("\n".join(lines) + "\n")
        report(f"wrote {arguments.write_distributed} with {len(gates)} distributed finger gates")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
