#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coqladder import linearity, straps  # noqa: E402

USAGE = "usage: python3 benches/drawn_core.py [--nodes BUFFER_NODES] DECK STRAP_REPORT SWEEP [SWEEP]"


def compose(deck, header, cells):
    """The deck with its own includes made absolute, after the run's header and cells."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        fields = line.split()
        if fields[:1] == [".include"] and len(fields) == 2:
            line = f".include {(deck.parent / fields[1]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {cells}"] + body) + "\n"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    # the buffer's node file, which only a deck with the buffer writes
    nodes = None
    if args[:1] == ["--nodes"] and len(args) > 1:
        nodes, args = args[1], args[2:]
    if len(args) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    deck, report, sweeps = Path(args[0]), args[1], args[2:]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"drawn_core: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2

    # CELLS WITH THE STRAP NETWORK
    # Extraction is capacitance only, so the strap and link resistances that the
    # layout script reports go in at the switch terminals where they lie.
    try:
        network = straps.read_network(report)
        cells = straps.insert(Path(netlist).read_text(), network)
        worst, ohms = straps.worst_path(network)
    except (straps.StrapError, OSError) as error:
        print(f"drawn_core: {error}", file=sys.stderr)
        return 1
    (folder / "cells_straps.spice").write_text(cells)
    (folder / "run.sp").write_text(compose(deck, header, folder / "cells_straps.spice"))

    # SIMULATION
    for name in sweeps + ([nodes] if nodes else []):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode or errors:
        print(f"drawn_core: ngspice failed (exit {done.returncode}); {errors[:3]}", file=sys.stderr)
        return 1

    # FIGURES
    checks = ["--log", str(folder / "run.log")] + (["--nodes", str(folder / nodes)] if nodes else [])
    status = linearity.main(checks + [str(folder / sweep) for sweep in sweeps])
    if status:
        return status
    try:
        unit = float((folder / "unit_ohm.txt").read_text().split()[0])
    except (OSError, ValueError, IndexError):
        print("drawn_core: the deck wrote no unit resistance to unit_ohm.txt", file=sys.stderr)
        return 1
    print(f"strap_pct = {100 * ohms / unit:.6g}")
    print(f"* worst strap path: {worst}, {ohms:.4g} ohm against a unit of {unit:.6g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
