#!/usr/bin/env python3
"""Runs whole-circuit decks on the run's cells with parallel twins merged.

The drawn ladder's extracted netlist holds each switch as its fingers, 511 devices that
share their nets in groups of up to 128 with the same size. Devices that share every
net, model and parameter are one device of m = N: ngspice evaluates one instead of N
and the circuit is the same. In a mismatch sample, whose models draw each device's
mismatch on its own, nothing is merged. Whole-circuit transients ran 1.45 to 1.7 times
faster this way (design notes, section CI over its budget with the supervisor in).

    python3 benches/merged_run.py [--post COMMAND] DECK [DECK ...]

Each deck runs in $SIGNOFF_DIR after signoff's header and the merged cells. A figure
that a deck prints as 'name = number' becomes '.param name = number' in the decks
after it. COMMAND runs from the project's root after the last deck, as a deck's post does,
with the last deck's log as $SIGNOFF_DIR/run.log.
Every figure is printed on stdout; any ngspice error fails the run.
"""
import os
import re
import subprocess
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"error\b")  # "Error: ...", not a figure such as error_lsb
FAILURES = ("timestep too small", "simulation(s) aborted", "no simulations run")
USAGE = "usage: python3 benches/merged_run.py [--post COMMAND] DECK [DECK ...]"


class RunError(RuntimeError):
    pass


# CELLS

def merge_twins(netlist):
    """The netlist with the devices of a subcircuit that share every net and parameter
    merged into the first of them, with m = N."""
    merged, items, groups, inside = [], [], {}, False
    for line in netlist.replace("\n+", " ").splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            merged.append(line)
            items, groups, inside = [], {}, True
        elif head.startswith(".ends") and inside:
            for item in items:
                if isinstance(item, tuple):
                    name, count = groups[item]
                    merged.append(" ".join((name,) + item + ((f"m={count}",) if count > 1 else ())))
                else:
                    merged.append(item)
            merged.append(line)
            inside = False
        elif inside and head.startswith("x") and not any(f.lower().startswith("m=") for f in fields):
            key = tuple(fields[1:])
            if key in groups:
                groups[key][1] += 1
            else:
                groups[key] = [fields[0], 1]
                items.append(key)
        elif inside:
            items.append(line)
        else:
            merged.append(line)
    if inside:
        raise RunError("the cells end inside a subcircuit")
    return "\n".join(merged) + "\n"


def is_sample(header):
    """A run whose kit libraries draw mismatch for every device (the *_mismatch sections)."""
    return any(line.lower().startswith(".lib") and line.lower().split()[-1].endswith("_mismatch")
               for line in header.splitlines() if line.split())


# DECKS

def inline(path, seen=()):
    """A deck's lines with its includes read in, each from beside the file that names it."""
    path = path.resolve()
    if path in seen:
        raise RunError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(path.parent / match.group(1), seen + (path,))
        else:
            lines.append(line.replace("$ROOT", "./root"))
    return lines


def compose(deck, header, cells, params):
    """The deck after the run's header, the merged cells and the earlier decks' figures."""
    lines = inline(deck)
    given = [f".param {name} = {value}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {cells}"] + given + lines[1:]) + "\n"


def failures(text):
    found = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if FIGURE.match(line):  # a figure such as error_lsb = 0.04
            continue
        if ERROR.match(lowered) or any(phrase in lowered for phrase in FAILURES):
            found.append(line.strip())
    return found


def figures(text):
    return [(match.group(1), match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match]


def run(folder, deck, header, cells, params):
    name = deck.stem
    (folder / f"{name}.sp").write_text(compose(deck, header, cells, params))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    found = failures(text)
    if done.returncode or found:
        raise RunError(f"{name}: ngspice failed (exit {done.returncode}); {found[:3]}; see {folder / name}.log")
    return text


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    post = None
    if args[:1] == ["--post"] and len(args) > 1:
        post, args = args[1], args[2:]
    if not args or any(arg.startswith("-") for arg in args):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"merged_run: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    # The register's d_cosim reaches $ROOT through a short link in the run folder, as in
    # signoff's own deck runs; the link goes when the decks are done, so that no copy of
    # the build follows it back into the project.
    link = folder / "root"
    try:
        cells = folder / "cells_merged.spice"
        extracted = Path(netlist).read_text()
        cells.write_text(extracted if is_sample(Path(header).read_text()) else merge_twins(extracted))
        if link.is_symlink():
            link.unlink()
        link.symlink_to(ROOT)
        params = OrderedDict()
        for deck in map(Path, args):
            text = run(folder, deck, header, cells, params)
            # the last deck's log is run.log, which a post script reads as a deck's
            (folder / "run.log").write_text(text)
            for name, value in figures(text):
                print(f"{name} = {value}")
                params[name] = value
    except (RunError, OSError) as error:
        print(f"merged_run: {error}", file=sys.stderr)
        return 1
    finally:
        if link.is_symlink():
            link.unlink()
    if post:
        sys.stdout.flush()
        done = subprocess.run(post, shell=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        if done.returncode:
            print(f"merged_run: '{post}' failed (exit {done.returncode})", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
