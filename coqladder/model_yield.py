import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

# one BLAS thread, since the batched solves crawl when their threads share a busy machine
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402

from coqladder import linearity, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SAMPLES = 10
DRAWS = 1000
SEED = 20261225
INL_MAX_LSB = 0.5
DNL_MAX_LSB = 0.5
SLOPE_RATIO = (1.994, 2.006)
ROWS = ("inl", "dnl", "monotonic", "slope_ratio")
LIMITS = {"inl": (None, INL_MAX_LSB), "dnl": (None, DNL_MAX_LSB), "step": (0.0, None),
          "slope_ratio": SLOPE_RATIO}  # (low, high) of each row's figure, None where open
ROW_FIGURES = {"inl": "inl", "dnl": "dnl", "monotonic": "step", "slope_ratio": "slope_ratio"}
LISTED_FAILURES = 10


class YieldError(RuntimeError):
    pass


# SAMPLES

def simulate(corner, folder, jobs):
    command = ["signoff", "sim", "signoff/coqladder.toml", "model", "--corner", corner,
               "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(folder)]
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    start = time.monotonic()
    # signoff sim also exits 1 when a row misses at this corner (the stretch noise row at
    # ss_hot does) or goes unmeasured (the tt-only model rows at the other corners), so
    # the runs are judged by their element files, which the bench writes only when every
    # step of a run has passed
    done = subprocess.run(command, cwd=ROOT)
    print(f"{corner}: {SAMPLES} samples in {time.monotonic() - start:.0f} s wall time, signoff sim exit {done.returncode}")
    return " ".join(command)


def read_samples(corner, folder):
    paths = sorted((folder / "spec" / "model").glob(f"{corner}_sample_*/elements.json"))
    if len(paths) != SAMPLES:
        raise YieldError(f"{folder}: {len(paths)} element files of corner {corner}, expected {SAMPLES}")
    converters = []
    for path in paths:
        converter, _ = model.read_elements(path)
        converters.append(converter)
    return converters


def spreads(converters):
    """Centre and spread of each element over the samples.

    The units are alike, so their relative spread is pooled. Each switch keeps its own,
    since the legs' switches differ in size by a factor of 128.
    """
    units = np.array([[unit.resistance_ohm for unit in converter.units] for converter in converters])
    switches = np.array([[switch.resistance_ohm for switch in converter.switches] for converter in converters])
    offsets = np.array([[converter.buffers[gain].offset_v for gain in model.GAINS] for converter in converters])
    slopes = np.array([[converter.buffers[gain].input_per_output for gain in model.GAINS] for converter in converters])
    ratios = np.array([converter.divider_ratio for converter in converters])
    if len({units.shape[1]} | {len(converter.units) for converter in converters}) != 1:
        raise YieldError("the samples do not hold the same units")
    unit_centre = units.mean(axis=0)
    switch_centre = switches.mean(axis=0)
    return {
        "unit_ohm": unit_centre,
        "unit_sigma": float(np.std(units / unit_centre - 1.0, ddof=1)),
        "switch_ohm": switch_centre,
        "switch_sigma": np.std(switches / switch_centre - 1.0, axis=0, ddof=1),
        "offset_v": offsets.mean(axis=0),
        "offset_sigma_v": offsets.std(axis=0, ddof=1),
        "input_per_output": slopes.mean(axis=0),
        "divider_ratio": float(ratios.mean()),
        "divider_sigma": float(np.std(ratios, ddof=1)),
    }


# DRAWS

def draw(template, spread, generator):
    unit_ohm = spread["unit_ohm"] * (1.0 + spread["unit_sigma"] * generator.standard_normal(spread["unit_ohm"].size))
    switch_ohm = spread["switch_ohm"] * (1.0 + spread["switch_sigma"] * generator.standard_normal(spread["switch_ohm"].size))
    offset = generator.standard_normal()  # one amplifier, so both ranges share the draw
    buffers = {gain: model.Buffer(float(spread["offset_v"][n] + spread["offset_sigma_v"][n] * offset),
                                  float(spread["input_per_output"][n]))
               for n, gain in enumerate(model.GAINS)}
    return replace(
        template,
        units=[replace(unit, resistance_ohm=float(ohms)) for unit, ohms in zip(template.units, unit_ohm)],
        switches=[replace(switch, resistance_ohm=float(ohms)) for switch, ohms in zip(template.switches, switch_ohm)],
        divider_ratio=float(spread["divider_ratio"] + spread["divider_sigma"] * generator.standard_normal()),
        buffers=buffers,
    )


def judge(converter):
    """Figures of one instance and the rows that it fails."""
    ladder = model.ladder_volts(converter)
    results = {}
    for gain in model.GAINS:
        results[gain] = linearity.analyse(model.closed_loop(converter, gain, ladder))
    figures = {
        "inl": max(result.inl_peak for result in results.values()),
        "dnl": max(result.dnl_peak for result in results.values()),
        "monotonic": all(result.monotonic for result in results.values()),
        "step": min(1.0 + float(result.dnl.min()) for result in results.values()),
        "slope_ratio": linearity.slope_ratio(results[1], results[2]),
    }
    failed = [row for row, bad in (("inl", figures["inl"] > INL_MAX_LSB),
                                   ("dnl", figures["dnl"] > DNL_MAX_LSB),
                                   ("monotonic", not figures["monotonic"]),
                                   ("slope_ratio", not SLOPE_RATIO[0] <= figures["slope_ratio"] <= SLOPE_RATIO[1]))
              if bad]
    return figures, failed


def margin(values, low=None, high=None):
    """(limit - mean) / sigma of one figure over the draws, from the nearer limit."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise YieldError("a margin needs at least two draws")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    gaps = [gap for gap in (None if high is None else high - mean, None if low is None else mean - low)
            if gap is not None]
    if not gaps:
        raise YieldError("a margin needs a limit")
    if sigma == 0:
        return math.copysign(math.inf, min(gaps))
    return min(gaps) / sigma


def run_corner(corner, converters, draws, seed):
    spread = spreads(converters)
    generator = np.random.default_rng([seed, CORNERS.index(corner) if corner in CORNERS else len(CORNERS)])
    passes = {row: 0 for row in ROWS + ("all",)}
    failures, worst = [], {"inl": 0.0, "dnl": 0.0, "slope_low": np.inf, "slope_high": -np.inf}
    table = []
    samples = {figure: [] for figure in LIMITS}
    for number in range(draws):
        figures, failed = judge(draw(converters[0], spread, generator))
        table.append((figures["inl"], figures["dnl"], figures["slope_ratio"]))
        for figure in LIMITS:
            samples[figure].append(figures[figure])
        for row in ROWS:
            passes[row] += row not in failed
        passes["all"] += not failed
        worst["inl"] = max(worst["inl"], figures["inl"])
        worst["dnl"] = max(worst["dnl"], figures["dnl"])
        worst["slope_low"] = min(worst["slope_low"], figures["slope_ratio"])
        worst["slope_high"] = max(worst["slope_high"], figures["slope_ratio"])
        if failed:
            failures.append((number, failed, figures))
    margins = {row: margin(samples[figure], *LIMITS[figure]) for row, figure in ROW_FIGURES.items()}
    return spread, passes, failures, worst, margins, np.array(table)


def write_draws(path, table):
    """Each draw's peak INL, peak DNL and slope ratio, for the datasheet's histogram."""
    np.savetxt(path, table, delimiter=",", header="inl_lsb,dnl_lsb,slope_ratio", comments="")


# REPORT

def report(results, commands, draws, seed, date):
    lines = [
        "# Model yield",
        "",
        "This file is generated by coqladder/model_yield.py (`make yield`). Do not edit it by hand.",
        "",
        f"We draw {draws} instances of the error model at each corner and judge each one on both ranges.",
        f"The element spreads come from {SAMPLES} mismatch samples of the model bench at that corner.",
        "The units share one relative spread, each switch has its own, and the buffer offset and the",
        "divider ratio each have one. Straps, reference and the buffer's gain error stay at their sample means.",
        f"An instance passes when peak INL and peak DNL are at most {INL_MAX_LSB} LSB over codes "
        f"{linearity.FIRST} to {linearity.LAST},",
        f"every step rises, and the slope ratio lies between {SLOPE_RATIO[0]} and {SLOPE_RATIO[1]}.",
        "",
        f"The draws use seed {seed}. The draws were made on {date}.",
        "",
        "## Element spreads",
        "",
        "| Corner | Unit sigma (%) | Largest switch sigma (%) | Offset sigma, gain 1 (mV) | Divider ratio sigma (ppm) |",
        "|---|---|---|---|---|",
    ]
    for corner, (spread, *_) in results.items():
        lines.append(f"| {corner} | {100 * spread['unit_sigma']:.4f} | {100 * max(spread['switch_sigma']):.4f} | "
                     f"{1e3 * spread['offset_sigma_v'][0]:.4f} | {1e6 * spread['divider_sigma'] / spread['divider_ratio']:.1f} |")
    lines += [
        "", "## Yield", "",
        f"A yield of 100% in {draws} draws shows only that the true yield is above about "
        f"{100 * (1 - 3 / draws):.1f}% (95% confidence).",
        "Beside each yield, the margin tells how far that row's figure stays from its limit.",
        f"It is (limit - mean) / sigma of the figure over the {draws} draws at that corner, "
        "taken from the nearer limit where there are two.",
        "",
        "| Row | Figure of each draw | Limit |",
        "|---|---|---|",
        f"| INL | peak INL magnitude over both ranges (LSB) | at most {INL_MAX_LSB} |",
        f"| DNL | peak DNL magnitude over both ranges (LSB) | at most {DNL_MAX_LSB} |",
        "| Monotonic | smallest step over both ranges, 1 + lowest DNL (LSB) | above 0 |",
        f"| Slope ratio | gain-2 endpoint slope over gain-1 endpoint slope | {SLOPE_RATIO[0]} to {SLOPE_RATIO[1]} |",
        "",
        "The peak figures are maxima over many codes and are not normally distributed, so a margin",
        "should not be turned into a failure rate through the normal tail.",
        "",
        "| Corner | INL (%) | INL margin (sigma) | DNL (%) | DNL margin (sigma) | Monotonic (%) | "
        "Monotonic margin (sigma) | Slope ratio (%) | Slope ratio margin (sigma) | All rows (%) | "
        "Worst INL (LSB) | Worst DNL (LSB) | Slope ratio range |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, (_, passes, _, worst, margins, _) in results.items():
        shares = " | ".join(f"{100 * passes[row] / draws:.1f} | {margins[row]:.1f}" for row in ROWS)
        lines.append(f"| {corner} | {shares} | {100 * passes['all'] / draws:.1f} | {worst['inl']:.4f} | "
                     f"{worst['dnl']:.4f} | {worst['slope_low']:.5f} to {worst['slope_high']:.5f} |")
    lines += ["", "## Failing draws", ""]
    failing = [(corner, failures) for corner, (_, _, failures, *_) in results.items() if failures]
    if not failing:
        lines.append("No draw failed.")
    for corner, failures in failing:
        lines.append(f"At {corner}, {len(failures)} draws failed. The first ones are listed.")
        lines.append("")
        lines += ["| Draw | Rows | INL (LSB) | DNL (LSB) | Slope ratio |", "|---|---|---|---|---|"]
        for number, failed, figures in failures[:LISTED_FAILURES]:
            lines.append(f"| {number} | {', '.join(failed)} | {figures['inl']:.4f} | {figures['dnl']:.4f} | "
                         f"{figures['slope_ratio']:.5f} |")
        lines.append("")
    lines += ["", "## Commands", ""] + [f"    {command}" for command in commands] + [""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="model Monte Carlo yield from mismatch samples of the model bench")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/yield")
    parser.add_argument("--reuse", action="store_true", help="read the element files of an earlier run")
    parser.add_argument("--report", default="doc/yield.md")
    args = parser.parse_args(argv)

    date = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    results, commands = {}, []
    try:
        for corner in args.corners:
            folder = ROOT / args.out / corner
            if args.reuse:
                commands.append(f"signoff sim signoff/coqladder.toml model --corner {corner} --samples {SAMPLES} "
                                f"-j {args.jobs} --out {args.out}/{corner}")
            else:
                commands.append(simulate(corner, Path(args.out) / corner, args.jobs))
            results[corner] = run_corner(corner, read_samples(corner, folder), args.draws, args.seed)
            _, passes, failures, _, margins, table = results[corner]
            write_draws(folder / "draws.csv", table)
            print(f"{corner}: {passes['all']} of {args.draws} draws pass, {len(failures)} fail, margins "
                  + ", ".join(f"{row} {margins[row]:.1f}" for row in ROWS) + " sigma")
    except (YieldError, model.ModelError, linearity.SweepError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        return 1
    commands.append(f"python3 -m coqladder.model_yield --draws {args.draws} --seed {args.seed}")
    (ROOT / args.report).write_text(report(results, commands, args.draws, args.seed, date))
    return 0


if __name__ == "__main__":
    sys.exit(main())
