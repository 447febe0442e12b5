#!/usr/bin/env python3
"""Compares two values.csv of a signoff run, figure by figure, against the tolerance that
a change to the benches alone must keep."""
import argparse
import csv
import sys
from collections import defaultdict

# ABSOLUTE AND RELATIVE TOLERANCE BY UNIT
# A figure passes when |new - old| <= max(absolute, relative x |old|).
TOLERANCE = {
    "LSB": (0.005, 0.0),
    "us": (0.01, 0.01),
    "deg": (0.2, 0.0),
    "dB": (0.2, 0.0),
    "uV": (1.0, 0.0),
    "uA": (0.5, 0.01),
    "mA": (0.0005, 0.01),
    "V": (0.002, 0.0),
    "ohm": (0.0, 0.01),
    "%": (0.0, 0.01),
    "ppm/C": (0.0, 0.01),
    "ns": (0.0, 0.0),
}
SLOPE_RATIO = (5e-5, 0.0)
RESIDUAL_RATIO = (0.01, 0.0)
EXACT = (0.0, 0.0)


def tolerance(row, unit):
    if unit in TOLERANCE:
        return TOLERANCE[unit]
    if row.startswith("slope_ratio"):
        return SLOPE_RATIO
    if row.startswith("model_residual"):
        return RESIDUAL_RATIO
    if row.startswith("noise_check"):
        return (0.0, 0.001)
    return EXACT


def read(path):
    """Figures of each row and place, in the order printed, with their unit."""
    figures = defaultdict(list)
    with open(path, newline="", encoding="utf-8") as handle:
        for record in csv.DictReader(handle):
            figures[(record["row"], record["where"])].append((float(record["value"]), record["unit"]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("before", help="values.csv of the earlier run")
    parser.add_argument("after", help="values.csv of the later run")
    args = parser.parse_args(argv)
    before, after = read(args.before), read(args.after)

    outside, compared, recounted, missing = [], 0, [], []
    for key in sorted(set(before) | set(after)):
        old, new = before.get(key, []), after.get(key, [])
        if not old or not new:
            missing.append(f"{key[0]} at {key[1]}: {len(old)} figures before, {len(new)} after")
            continue
        # signoff lists a row's equal values once, so where the counts differ every
        # figure is held against the nearest figure of the other run
        if len(old) == len(new):
            pairs = list(zip(old, new))
        else:
            recounted.append(f"{key[0]} at {key[1]}: {len(old)} figures before, {len(new)} after")
            pairs = [(min(old, key=lambda item: abs(item[0] - value)), (value, unit)) for value, unit in new]
            pairs += [((value, unit), min(new, key=lambda item: abs(item[0] - value))) for value, unit in old]
        for index, ((old_value, unit), (new_value, _)) in enumerate(pairs):
            absolute, relative = tolerance(key[0], unit)
            allowed = max(absolute, relative * abs(old_value))
            compared += 1
            if abs(new_value - old_value) > allowed:
                outside.append(f"{key[0]} at {key[1]} #{index + 1}: {old_value:.6g} to {new_value:.6g} {unit} "
                               f"(moved {new_value - old_value:+.3g}, tolerance {allowed:.3g})")

    for line in missing + recounted + outside:
        print(line)
    print(f"{compared} comparisons, {len(outside)} outside the tolerance, {len(missing)} rows or places "
          f"missing on one side, {len(recounted)} with another count of distinct figures")
    return 1 if outside or missing else 0


if __name__ == "__main__":
    sys.exit(main())
