"""Series resistance of input_stage's RF paths, read from an extracted netlist with resistance.

Each path runs between two ends, where an end is a port (EP) or every terminal that a kit
device of one model has on one net (cap_cmim@bn is C1's bottom plate). The netlist's wire
resistors form a network, all devices are left open, 1 mA is forced from one end to the
other and the resistance is the voltage across it over 1 mA. An end that lands on several
nodes (the drain stripes of a two-finger nmos) has them joined, as the fingers conduct in
parallel.

Usage (from the project root):
  python extract/path_resistance.py NETLIST
e.g. build/extracted/input_stage.spice
"""
import os
import re
import sys
from collections import defaultdict, deque

import numpy as np

TEST_CURRENT = 1e-3

# name: (from, to); C1 joins EP to BN and C2 joins EN to BP
PATHS = {
    "c1_to_bn_ohm": ("cap_cmim@bn", "npn13g2@bn"),
    "c1_to_r2_ohm": ("cap_cmim@bn", "rppd@bn"),
    "c2_to_bp_ohm": ("cap_cmim@bp", "npn13g2@bp"),
    "c2_to_r1_ohm": ("cap_cmim@bp", "rppd@bp"),
    "ep_to_c1_ohm": ("EP", "cap_cmim@EP"),
    "ep_to_q1_emitter_ohm": ("EP", "npn13g2@EP"),
    "en_to_c2_ohm": ("EN", "cap_cmim@EN"),
    "en_to_q2_emitter_ohm": ("EN", "npn13g2@EN"),
    "q1_collector_to_m1_ohm": ("npn13g2@cp", "sg13_lv_nmos@cp"),
    "q2_collector_to_m2_ohm": ("npn13g2@cn", "sg13_lv_nmos@cn"),
    "m1_drain_to_op_ohm": ("sg13_lv_nmos@OP", "OP"),
    "m2_drain_to_on_ohm": ("sg13_lv_nmos@ON", "ON"),
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class PathError(SystemExit):
    """A netlist or an end that the resistance cannot be read from (exits with its message)."""


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise PathError(f"path_resistance: {where}: '{text}' is no number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def net_of(node):
    """Magic names the pieces of net bn bn, bn__w_973_n140t0, ..."""
    return node.split("__")[0].lower()


def read(path):
    """(wire resistors [(a, b, ohm)], device terminals [(model, node)]) of a netlist."""
    if not os.path.isfile(path):
        raise PathError(f"path_resistance: {path} not found (signoff extract writes it)")
    lines = []
    for number, line in enumerate(open(path).read().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))

    resistors, terminals = [], []
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        kind = words[0][0].upper()
        if kind == ".":
            continue
        if kind == "R":
            if len(words) < 4 or "=" in words[3]:
                raise PathError(f"path_resistance: {where}: unread resistor line: {line}")
            ohm = value(words[3], where)
            if ohm <= 0:
                raise PathError(f"path_resistance: {where}: resistor of {ohm:g} ohm")
            resistors.append((words[1], words[2], ohm))
        elif kind == "X":
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) < 2:
                raise PathError(f"path_resistance: {where}: unread instance line: {line}")
            model = positional[-1].lower()
            terminals += [(model, node) for node in positional[:-1]]
        elif kind != "C":
            raise PathError(f"path_resistance: {where}: unread line: {line}")

    if not resistors:
        raise PathError(f"path_resistance: {path} holds no resistor: was it extracted with "
                        "capacitance only?")
    return resistors, terminals


def end_nodes(end, terminals, nodes):
    """The nodes of an end: a node name, or MODEL@NET."""
    if "@" not in end:
        if end not in nodes:
            raise PathError(f"path_resistance: no node {end} in the netlist")
        return {end}
    model, net = (part.lower() for part in end.split("@", 1))
    found = {node for m, node in terminals if m == model and net_of(node) == net}
    if not found:
        raise PathError(f"path_resistance: no {model} terminal on net {net}")
    return found


def resistance(resistors, terminals, start, end):
    """Ohm between two ends through the resistors alone."""
    nodes = {n for a, b, _ in resistors for n in (a, b)} | {n for _, n in terminals}
    first, second = end_nodes(start, terminals, nodes), end_nodes(end, terminals, nodes)
    if first & second:
        return 0.0

    # nodes reachable from the first end
    links = defaultdict(list)
    for a, b, ohm in resistors:
        links[a].append(b)
        links[b].append(a)
    seen, queue = set(first), deque(first)
    while queue:
        for other in links[queue.popleft()]:
            if other not in seen:
                seen.add(other)
                queue.append(other)
    if not second <= seen:
        raise PathError(f"path_resistance: no resistive path from {start} to {end}")

    # 1 mA into the first end, the second end grounded
    index = {node: 0 for node in first}
    index.update({node: k + 1 for k, node in enumerate(sorted(seen - second - first))})
    size = max(index.values()) + 1
    conductance = np.zeros((size, size))
    for a, b, ohm in resistors:
        if a not in seen:
            continue
        i, j = index.get(a), index.get(b)
        for p, q in ((i, j), (j, i)):
            if p is not None:
                conductance[p, p] += 1.0 / ohm
                if q is not None:
                    conductance[p, q] -= 1.0 / ohm
    current = np.zeros(size)
    current[0] = TEST_CURRENT
    return float(np.linalg.solve(conductance, current)[0] / TEST_CURRENT)


def main(path):
    resistors, terminals = read(path)
    for name, (start, end) in PATHS.items():
        print(f"{name} = {resistance(resistors, terminals, start, end):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.split("Usage (from the project root):\n")[1].rstrip())
    main(sys.argv[1])
