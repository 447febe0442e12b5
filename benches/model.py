#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# one BLAS thread, since the batched solves crawl when their threads share a busy machine
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import drawn_core  # noqa: E402
from coqladder import linearity, model, straps  # noqa: E402

DECK = ROOT / "benches" / "model.sp"
STRAP_REPORT = ROOT / "build" / "layout" / "r2r_core_straps.spice"
LADDER = "xdac.xladder"
BUFFER_CODES = (16, 64, 128, 192, 255)
NOISE_POINTS = ((1, 128), (1, 255), (2, 128), (2, 255))
SWEEP_CORNER = "tt"
VALUE = re.compile(r"^(\S.*?)\s+=\s+(\S+)\s*$")
SWEEP_INDEX = re.compile(r"\[\d+\]$")  # a value read from one point of a sweep


class BenchError(RuntimeError):
    pass


# LADDER DEVICES

def ladder_devices(cells):
    """Units and switch fingers of r2r_core in the strapped netlist, with upper-case nodes."""
    lines = cells.replace("\n+", " ").splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "r2r_core"]), None)
    if start is None:
        raise BenchError("the cells have no subcircuit r2r_core")
    units, fingers = [], {}
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower().startswith(".ends"):
            break
        lowered = [field.lower() for field in fields]
        if fields[0][0] not in "Xx":
            continue
        if "rppd" in lowered:
            node_a, node_b = fields[1].upper(), fields[2].upper()
            if node_a != "VSS" or node_b != "VSS":  # the dummies lie between VSS and VSS
                units.append((fields[0].lower(), node_a, node_b))
        elif "sg13_hv_nmos" in lowered:
            gate = fields[2].upper()
            fingers.setdefault(gate, []).append((fields[0].lower(), fields[1].upper(), fields[3].upper()))
    return units, fingers


def base_net(node):
    """The schematic net of a strap stub node (N5_N6 is on net N5)."""
    return node.split("_", 1)[0]


def unit_name(node_a, node_b):
    nets = {base_net(node_a), base_net(node_b)}
    for k in range(model.BITS):
        top = model.LADDER_OUTPUT if k == model.BITS - 1 else f"N{k}"
        if nets == {f"L{k}", f"M{k}"}:
            return f"leg {k} lower unit"
        if nets == {f"M{k}", top}:
            return f"leg {k} upper unit"
        if k and nets == {top, f"N{k - 1}"}:
            return f"series unit {k}"
    if nets == {"LT", "MT"}:
        return "terminating lower unit"
    if nets == {"MT", "N0"}:
        return "terminating upper unit"
    raise BenchError(f"a unit between {node_a} and {node_b} has no place in the ladder")


def switch_place(gate):
    """Leg and side of a switch, by its gate net."""
    match = re.fullmatch(r"(REF|GND)_ON(\d)", gate)
    if match and int(match.group(2)) < model.BITS:
        return int(match.group(2)), "reference" if match.group(1) == "REF" else "ground"
    if gate == "VDRV":
        return -1, "ground"
    raise BenchError(f"a switch of r2r_core has gate {gate}, which drives no leg")


# DECK

def r_dc(instance):
    return f"@n.{LADDER}.{instance}.nr1[r_dc]"


def gds(instance):
    return f"@n.{LADDER}.{instance}.nsg13_hv_nmos[gds]"


def vcode(gain, code):
    return code + 256 * (gain - 1)


def sweeps_for(sweep):
    """DC sweeps that hold every element and buffer point, as (start, stop, step) in sweep codes.

    Only the first point of a sweep is a cold operating point, which falls back to gmin
    stepping. Every later point starts from the one before it.
    """
    if sweep:
        # whole codes, each point starting from the code below, as the linearity bench sweeps
        return [(0, 511, 1)]
    return [(0, 192, 64), (16, 272, 256), (255, 511, 256), (320, 448, 64)]


def dc_points():
    """Point names of the log at each sweep code, elements first."""
    points = {code: [f"elements {code}"] for code in (0, 255)}
    for gain in model.GAINS:
        for code in BUFFER_CODES:
            points.setdefault(vcode(gain, code), []).append(f"buffer {gain} {code}")
    return points


def control(units, fingers, sweep):
    """The control section: element and buffer points from DC sweeps, the sweep of every code at tt, then noise."""
    lines = [".control"]
    on_at = {0: [name for gate, group in fingers.items() if switch_place(gate)[1] == "ground"
                 for name, _, _ in group],
             255: [name for gate, group in fingers.items()
                   if switch_place(gate)[1] == "reference" or gate == "VDRV" for name, _, _ in group]}
    reference = ["v(vrefsrc)", "v(vref)", "i(vrefsrc)"]
    units_dc = [r_dc(unit) for unit, _, _ in units]
    buffer = ["v(xdac.ladder)", "v(xdac.fb)", "v(vout)", "v(xdac.xdivider.mid)"]

    # SAVED VECTORS
    # a DC sweep keeps a device parameter only when it is saved, and a save list keeps nothing else
    saves = reference + buffer + units_dc + [gds(name) for group in fingers.values() for name, _, _ in group]
    lines += [f"save {' '.join(saves[n:n + 8])}" for n in range(0, len(saves), 8)]

    # ELEMENT AND BUFFER POINTS
    points = dc_points()
    for start, stop, step in sweeps_for(sweep):
        lines.append(f"dc vcode {start} {stop} {step}")
        for code in range(start, stop + 1, step):
            index = (code - start) // step
            for point in points.get(code, []):
                probes = reference + units_dc + [gds(name) for name in on_at[code]] \
                    if point.startswith("elements") else buffer
                lines.append(f"echo \"point {point}\"")
                lines += [f"print {' '.join(f'{probe}[{index}]' for probe in probes[n:n + 8])}"
                          for n in range(0, len(probes), 8)]

    # SWEEP FILES
    if sweep:
        lines += ["shell rm -f sweep_gain1.txt sweep_gain2.txt",
                  "let step = 0",
                  "while step < 512",
                  "  let out = v(vout)[step]",
                  "  if step < 256",
                  "    echo \"$&step $&out\" >> sweep_gain1.txt",
                  "  else",
                  "    let range_code = step - 256",
                  "    echo \"$&range_code $&out\" >> sweep_gain2.txt",
                  "  end",
                  "  let step = step + 1",
                  "end"]
    # the save list would also drop the noise plots
    lines.append("delete all")

    # NOISE
    low, high = model.NOISE_BAND_HZ
    # each .noise makes a spectrum plot and then a plot of totals, which is current;
    # the spectrum just before it is written out for the datasheet's curve
    for gain, code in NOISE_POINTS:
        lines += [f"alter vcode dc = {vcode(gain, code)}",
                  f"noise v(vout) vdd dec 10 {low:g} {high:g} 1",
                  f"echo \"point noise {gain} {code}\"", "print all", "echo \"point end\"",
                  "setplot previous", f"wrdata noise_gain{gain}_code{code}.txt onoise_spectrum"]
    return lines + [".endc"]


def write_deck(folder, header, cells_path, units, fingers, sweep):
    text = drawn_core.compose(DECK, header, cells_path).rstrip().splitlines()
    if text[-1].strip().lower() != ".end":
        raise BenchError(f"{DECK} does not end with .end")
    (folder / "run.sp").write_text("\n".join(text[:-1] + control(units, fingers, sweep) + [".end"]) + "\n")


# LOG

def read_points(text):
    """Printed values of each point of the log, as (name, value) pairs by point name.

    Names can repeat, since ngspice labels some noise components of OSDI devices twice.
    """
    points, current = {}, None
    for line in text.splitlines():
        if line.startswith("point "):
            current = line[len("point "):].strip()
            points[current] = []
            continue
        match = VALUE.match(line.strip())
        if current is None or current == "end" or not match:
            continue
        try:
            points[current].append((SWEEP_INDEX.sub("", match.group(1).lower()), float(match.group(2))))
        except ValueError:
            raise BenchError(f"point {current}: '{line.strip()}' holds no number") from None
    return points


def value(points, point, name):
    found = [number for key, number in points.get(point, []) if key == name.lower()]
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} values of {name} at point {point}, not one")
    number = found[0]
    if not math.isfinite(number):
        raise BenchError(f"{name} at point {point} is {number}")
    return number


def noise_devices(entries):
    """Integrated output noise of each device in V rms, from the .noise component totals.

    ngspice prints each device's total and then its components, named after it. The
    total that it gives an OSDI device counts the body noise twice, so every device
    is summed from its components instead.
    """
    prefix = "onoise_total_"
    devices, current, parts = {}, None, []

    def close():
        if current is not None:
            shares = parts or [current_total]
            devices[current] = math.sqrt(sum(rms_v ** 2 for rms_v in shares))

    current_total = 0.0
    for name, rms_v in entries:
        if not name.startswith(prefix):
            continue
        name = name[len(prefix):]
        if not math.isfinite(rms_v):
            raise BenchError(f".noise gives {name} a total of {rms_v}")
        if current is not None and name.startswith(current + "_"):
            parts.append(rms_v)
            continue
        close()
        current, current_total, parts = name, rms_v, []
    close()
    return devices


def is_ladder_device(device):
    return f".{LADDER}." in f".{device}" or device in ("rref", "r.rref")


def short_name(device):
    parts = [part for part in device.split(".") if part not in ("n", "r", "xdac")]
    return ".".join(part for part in parts if not part.startswith("nsg13") and part != "nr1") or device


# ELEMENTS

def converter_from(points, units, fingers, network):
    low, high = "elements 0", "elements 255"
    reference_v = value(points, high, "v(vrefsrc)")
    drop_v = reference_v - value(points, high, "v(vref)")
    source_current_a = -value(points, high, "i(vrefsrc)")
    if not source_current_a > 0:
        raise BenchError(f"the reference delivers {source_current_a} A at code 255")

    unit_list = []
    for instance, node_a, node_b in units:
        ohms = 0.5 * (value(points, low, r_dc(instance)) + value(points, high, r_dc(instance)))
        unit_list.append(model.Resistor(unit_name(node_a, node_b), node_a, node_b, ohms))

    switch_list = []
    for gate, group in sorted(fingers.items()):
        leg, side = switch_place(gate)
        pairs = {frozenset((node_a, node_b)) for _, node_a, node_b in group}
        if len(pairs) != 1 or len(next(iter(pairs))) != 2:
            raise BenchError(f"the fingers of switch {gate} do not share one pair of nodes")
        node_a, node_b = sorted(next(iter(pairs)))
        codes = [0, 255] if leg < 0 else [255] if side == "reference" else [0]
        ohms = float(np.mean([1.0 / sum(value(points, f"elements {code}", gds(name)) for name, _, _ in group)
                              for code in codes]))
        switch_list.append(model.Switch(gate, node_a, node_b, ohms, leg, side))

    names = [unit.name for unit in unit_list]
    if len(names) != len(set(names)) or len(names) != 3 * model.BITS + 1:
        raise BenchError(f"r2r_core has {len(names)} units in {len(set(names))} places, not one in each "
                         f"of {3 * model.BITS + 1}")
    if len(switch_list) != 2 * model.BITS + 1:
        raise BenchError(f"r2r_core has {len(switch_list)} switches, not {2 * model.BITS + 1}")

    strap_list = [model.Resistor(strap.name, strap.node_a.upper(), strap.node_b.upper(), strap.ohms)
                  for strap in network]

    # buffer: v(ladder) - v(fb) = offset + slope x vout, a line fitted over the codes of each range
    buffers, ratios, fits = {}, [], {}
    for gain in model.GAINS:
        vout = np.array([value(points, f"buffer {gain} {code}", "v(vout)") for code in BUFFER_CODES])
        difference = np.array([value(points, f"buffer {gain} {code}", "v(xdac.ladder)")
                               - value(points, f"buffer {gain} {code}", "v(xdac.fb)") for code in BUFFER_CODES])
        slope, offset_v = np.polyfit(vout, difference, 1)
        buffers[gain] = model.Buffer(float(offset_v), float(slope))
        fits[gain] = float(np.max(np.abs(difference - (offset_v + slope * vout))))
        if gain == 2:
            ratios = [value(points, f"buffer 2 {code}", "v(xdac.xdivider.mid)")
                      / value(points, f"buffer 2 {code}", "v(vout)") for code in BUFFER_CODES]
    converter = model.Converter(unit_list, switch_list, strap_list, reference_v, drop_v / source_current_a,
                                float(np.mean(ratios)), buffers)
    return converter, fits


# MAIN

def fail(message):
    print(f"model: {message}", file=sys.stderr)
    return 1


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} is not set or not a number; run this through signoff", file=sys.stderr)
        return 2
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    sample = bool(seed)
    sweep = corner == SWEEP_CORNER

    # CELLS WITH THE STRAP NETWORK
    try:
        network = straps.read_network(STRAP_REPORT)
        cells = straps.insert(Path(netlist).read_text(), network)
    except (straps.StrapError, OSError) as error:
        return fail(str(error))
    (folder / "cells_straps.spice").write_text(cells)
    try:
        units, fingers = ladder_devices(cells)
        write_deck(folder, header, folder / "cells_straps.spice", units, fingers, sweep)
    except BenchError as error:
        return fail(str(error))

    # SIMULATION
    for name in ("sweep_gain1.txt", "sweep_gain2.txt", "elements.json"):
        (folder / name).unlink(missing_ok=True)
    # ngspice's notes on stderr would break printed lines, so they go to their own file
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes)
    text = (folder / "run.log").read_text(errors="replace")
    lines = text.splitlines() + (folder / "run.err").read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    if done.returncode or errors:
        return fail(f"ngspice failed (exit {done.returncode}); {errors[:3]}")

    # ELEMENTS
    try:
        linearity.check_log(folder / "run.log")
        linearity.check_log(folder / "run.err")
        points = read_points(text)
        converter, fits = converter_from(points, units, fingers, network)
        noise = {}
        for gain, code in NOISE_POINTS:
            point = f"noise {gain} {code}"
            noise[(gain, code)] = (value(points, point, "onoise_total"), noise_devices(points.get(point, [])))
    except (BenchError, linearity.SweepError, model.ModelError) as error:
        return fail(str(error))

    # MODEL AGAINST THE TRANSISTORS
    figures, comments, record = [], [], {}
    try:
        model_volts = {gain: model.output_volts(converter, gain) for gain in model.GAINS}
        if sweep:
            equal = model.with_equal_units(converter)
            errors_lsb, ratios = [], []
            for gain in model.GAINS:
                transistor = linearity.read_sweep(folder / f"sweep_gain{gain}.txt")
                error_lsb = model.inl_error_lsb(model_volts[gain], transistor)
                peaks = [linearity.analyse(curve).inl_peak for curve in (model_volts[gain], transistor)]
                comments.append(f"* gain {gain}: peak INL {peaks[0]:.4f} LSB on the model, "
                                f"{peaks[1]:.4f} LSB on the transistors")
                errors_lsb.append(error_lsb)
                if sample:
                    ratio = model.residual_ratio(model_volts[gain], transistor, model.output_volts(equal, gain))
                    ratios.append(ratio)
                    comments.append(f"* gain {gain}: residual ratio {ratio:.4f}")
            figures.append(f"inl_error_lsb = {max(errors_lsb):.6g}")
            figures += [f"residual_ratio = {ratio:.6g}" for ratio in ratios]
            record.update(inl_error_lsb=errors_lsb, residual_ratio=ratios)
        model_inl = {gain: linearity.analyse(model_volts[gain]) for gain in model.GAINS}
    except (linearity.SweepError, model.ModelError) as error:
        return fail(str(error))

    # NOISE
    record["noise"] = []
    for (gain, code), (transistor_v, devices) in noise.items():
        amplifier = {short_name(device): rms_v for device, rms_v in devices.items() if not is_ladder_device(device)}
        ladder_rms_v = math.sqrt(sum(rms_v ** 2 for device, rms_v in devices.items() if is_ladder_device(device)))
        total_v, ranked = model.output_noise(converter, gain, code, temperature_c, amplifier)
        density, _ = model.ladder_noise(converter, code, temperature_c)
        model_ladder_v = gain * math.sqrt(density * (model.NOISE_BAND_HZ[1] - model.NOISE_BAND_HZ[0]))
        figures.append(f"noise_uvrms = {total_v * 1e6:.6g}")
        top = ", ".join(f"{name} {rms_v * 1e6:.2f} uV" for name, rms_v in ranked[:3])
        comments.append(f"* gain {gain} code {code}: {total_v * 1e6:.2f} uV, largest {top}")
        comments.append(f"* gain {gain} code {code}: ladder {model_ladder_v * 1e6:.2f} uV on the model, "
                        f"{ladder_rms_v * 1e6:.2f} uV from .noise; whole circuit {transistor_v * 1e6:.2f} uV "
                        f"from .noise")
        record["noise"].append({"gain": gain, "code": code, "total_uvrms": total_v * 1e6,
                                "transistor_uvrms": transistor_v * 1e6,
                                "ladder_model_uvrms": model_ladder_v * 1e6,
                                "ladder_transistor_uvrms": ladder_rms_v * 1e6,
                                "largest": [[name, rms_v * 1e6] for name, rms_v in ranked[:3]]})

    for gain in model.GAINS:
        buffer = converter.buffers[gain]
        comments.append(f"* gain {gain}: buffer offset {buffer.offset_v * 1e3:.4f} mV, input difference per output "
                        f"{buffer.input_per_output:.4g} V/V, fit within {fits[gain] * 1e6:.2f} uV; model peak INL "
                        f"{model_inl[gain].inl_peak:.4f} LSB")
    comments.append(f"* divider ratio {converter.divider_ratio:.6f}, reference source {converter.source_resistance_ohm:.4g} ohm")

    record.update(corner=corner, seed=seed or None, temperature_c=temperature_c,
                  converter=model.to_json(converter))
    (folder / "elements.json").write_text(json.dumps(record, indent=1) + "\n")
    for line in figures + comments:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
