import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 8
CELL = "r2r_core"


class StrapError(ValueError):
    pass


@dataclass
class Strap:
    name: str
    node_a: str
    node_b: str
    ohms: float


def tap_nodes():
    """Every node that the layout's strap report must name."""
    nodes = {"VREF", "VSS", "VSS_T", "LT_SW", "LT"}
    for k in range(BITS):
        nodes |= {f"VREF_{k}", f"VSS_{k}", f"L{k}_SW", f"L{k}"}
    return nodes


def read_network(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StrapError(f"{path}: cannot read the strap report ({error.strerror})") from None
    straps = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0][0] not in "Rr":
            raise StrapError(f"{path}:{number}: expected 'Rname node node ohms', got '{line}'")
        try:
            ohms = float(fields[3])
        except ValueError:
            raise StrapError(f"{path}:{number}: '{fields[3]}' is not a resistance in ohms") from None
        if not np.isfinite(ohms) or ohms <= 0:
            raise StrapError(f"{path}:{number}: resistance {fields[3]} must be positive")
        straps.append(Strap(fields[0], fields[1], fields[2], ohms))
    if not straps:
        raise StrapError(f"{path}: no strap resistor")
    missing = tap_nodes() - {node for strap in straps for node in (strap.node_a, strap.node_b)}
    if missing:
        raise StrapError(f"{path}: the network does not reach {', '.join(sorted(missing))}")
    return straps


def resistance(straps, node_a, node_b):
    """Resistance between two nodes of the network, from its conductance matrix."""
    # only the piece of the network that holds node_b, since the rails and links are apart
    nodes, grown = {node_b}, True
    while grown:
        joined = {node for strap in straps if {strap.node_a, strap.node_b} & nodes
                  for node in (strap.node_a, strap.node_b)}
        grown, nodes = bool(joined - nodes), nodes | joined
    if node_a not in nodes:
        raise StrapError(f"{node_a} and {node_b} are not joined by the strap network")
    straps = [strap for strap in straps if strap.node_a in nodes]
    nodes = sorted(nodes)
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for strap in straps:
        a, b = index[strap.node_a], index[strap.node_b]
        matrix[[a, b], [a, b]] += 1 / strap.ohms
        matrix[a, b] -= 1 / strap.ohms
        matrix[b, a] -= 1 / strap.ohms
    # ground node_b and drive one ampere into node_a
    keep = [position for position in range(len(nodes)) if position != index[node_b]]
    current = np.zeros(len(nodes))
    current[index[node_a]] = 1
    volts = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    return float(volts[keep.index(index[node_a])])


def leg_paths(straps):
    """Strap and link resistance of every leg's path, reference side and ground side."""
    paths = {}
    for k in range(BITS):
        link = resistance(straps, f"L{k}_SW", f"L{k}")
        paths[f"leg {k} reference side"] = resistance(straps, "VREF", f"VREF_{k}") + link
        paths[f"leg {k} ground side"] = resistance(straps, "VSS", f"VSS_{k}") + link
    paths["terminating leg"] = resistance(straps, "VSS", "VSS_T") + resistance(straps, "LT_SW", "LT")
    return paths


def worst_path(straps):
    paths = leg_paths(straps)
    leg = max(paths, key=paths.get)
    return leg, paths[leg]


def _is_unit(fields):
    """A unit strip of the extracted or schematic netlist: Xname end end body rppd ..."""
    return len(fields) >= 5 and fields[0][0] in "Xx" and "rppd" in (field.lower() for field in fields)


def _switch_taps(gate):
    """Which of a switch's channel nodes move onto the strap network, by the switch's gate."""
    match = re.fullmatch(r"(REF|GND)_ON(\d)", gate)
    if match and int(match.group(2)) < BITS:
        k = match.group(2)
        rail = ("VREF", f"VREF_{k}") if match.group(1) == "REF" else ("VSS", f"VSS_{k}")
        return dict([rail, (f"L{k}", f"L{k}_SW")])
    if gate == "VDRV":
        return {"VSS": "VSS_T", "LT": "LT_SW"}
    return None


def insert(netlist, straps, cell=CELL):
    """Netlist text with the strap network put into the cell's subcircuit.

    Each switch's drain and source move from the shared net onto its own tap
    of the network, selected by the switch's gate net. Each unit's end on net
    X, where its other end is on net Y, moves onto node X_Y where the network
    has one (the end of its stub to the node's track). Bulk terminals stay.
    """
    lines = netlist.replace("\n+", " ").splitlines()
    start = next((n for n, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise StrapError(f"the netlist has no subcircuit {cell}")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise StrapError(f"subcircuit {cell} has no .ends")

    # the switch-side taps are new nets; the rails and leg heads keep their names
    taps = tap_nodes() - {"VREF", "VSS", "LT"} - {f"L{k}" for k in range(BITS)}
    body = lines[start + 1:end]
    # ngspice ignores case, and Magic writes inner nets in lower case
    nets = {token.upper() for line in body for token in line.split()[1:] if "=" not in token}
    clash = sorted(taps & nets)
    if clash:
        raise StrapError(f"{cell} already has nets named {', '.join(clash)}")

    nodes = {node for strap in straps for node in (strap.node_a, strap.node_b)}
    units = [fields for fields in (line.split() for line in body) if _is_unit(fields)]
    unit_nets = {net.upper() for fields in units for net in fields[1:3]}
    stubs = {node.upper() for node in nodes
             if "_" in node and {node.split("_", 1)[0].upper(), node.split("_", 1)[1].upper()} <= unit_nets}
    used = set()
    for position, line in enumerate(body):
        fields = line.split()
        if _is_unit(fields):
            ends = [fields[1].upper(), fields[2].upper()]
            for pin, (net, other) in zip((1, 2), (ends, ends[::-1])):
                if f"{net}_{other}" in nodes:
                    fields[pin] = f"{net}_{other}"
            body[position] = " ".join(fields)
            continue
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or "nmos" not in line.lower():
            continue
        moves = _switch_taps(fields[2].upper())
        if moves is None:
            continue
        for pin in (1, 3):
            if fields[pin].upper() in moves:
                fields[pin] = moves[fields[pin].upper()]
                used.add(fields[pin])
        body[position] = " ".join(fields)
    if taps - used:
        raise StrapError(f"no switch of {cell} lands on {', '.join(sorted(taps - used))}")

    # every loose end of the network must reach a device, and no unit end may bypass its stub
    degree = {}
    for strap in straps:
        for node in (strap.node_a, strap.node_b):
            degree[node] = degree.get(node, 0) + 1
    terminals = {token.upper() for line in [lines[start]] + body for token in line.split()[1:] if "=" not in token}
    loose = sorted(node for node, count in degree.items() if count == 1 and node.upper() not in terminals)
    if loose:
        raise StrapError(f"the strap network's {', '.join(loose[:5])} reach no device of {cell}")
    for fields in (line.split() for line in body):
        if not _is_unit(fields):
            continue
        bypass = [net for net in fields[1:3] if any(stub.startswith(f"{net.upper()}_") for stub in stubs)]
        if bypass:
            raise StrapError(f"{fields[0]} of {cell} meets net {bypass[0]} without its stub in the strap network")

    network = [f"Rstrap_{strap.name} {strap.node_a} {strap.node_b} {strap.ohms:.6g}" for strap in straps]
    return "\n".join(lines[:start + 1] + body + network + lines[end:]) + "\n"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m coqladder.straps STRAP_REPORT", file=sys.stderr)
        return 2
    try:
        network = read_network(args[0])
        paths, (worst, ohms) = leg_paths(network), worst_path(network)
    except StrapError as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1
    for leg, path in paths.items():
        print(f"{leg}: {path:.4g} ohm")
    print(f"worst: {worst}, {ohms:.4g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
