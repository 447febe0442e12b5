import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

MOS_MODULES = ("psp103va", "pspnqs103va")  # the kit's MOS models are PSP, loaded through OSDI
CARD = re.compile(r"^\s*\d+ : (\S.*)$", re.MULTILINE)  # a card of ngspice's 'listing e'

# ngspice prints this on stderr for every card longer than its line buffer (the PSP
# .model cards). Without line-buffered stdout it lands inside a listing line, so it
# is cut out before the listing is read.
TRUNCATION = "Warning: output of command 'listing' will be truncated\n"


class StressError(ValueError):
    pass


Device = namedtuple("Device", "name model drain gate source bulk")


# LISTING

def read_devices(path):
    """Every MOS device in the expanded listing ('listing e') that a deck printed into its log."""
    text = Path(path).read_text(encoding="latin-1").replace(TRUNCATION, "")
    cards = [card.split() for card in CARD.findall(text)]
    if not cards:
        raise StressError(f"{path}: holds no expanded listing of the deck ('listing e')")

    modules = {card[1]: card[2].split("(")[0] for card in cards if card[0] == ".model" and len(card) > 2}
    devices = {}
    for card in cards:
        name = card[0]
        if name[0] == "m":
            raise StressError(f"{path}: {name} is a native MOS element, not one of the kit's devices")
        if name[0] != "n":
            continue
        end = next((index for index, token in enumerate(card) if "=" in token), len(card))
        model, nodes = card[end - 1], card[1:end - 1]
        if model not in modules:
            raise StressError(f"{path}: the listing defines no model {model} for {name}")
        if modules[model] not in MOS_MODULES:
            continue
        if len(nodes) != 4:
            raise StressError(f"{path}: {name} lists {len(nodes)} nodes, not drain, gate, source and bulk")
        device = Device(name, model.split(":")[-1], *nodes)
        if devices.setdefault(name, device) != device:
            raise StressError(f"{path}: {name} is listed twice with different nodes")
    if not devices:
        raise StressError(f"{path}: the listing holds no MOS device")
    return list(devices.values())


# RAW FILE

def _line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise StressError(f"{path}: truncated raw file (a header line has no end)")
    return blob[position:end].decode("latin-1").strip(), end + 1


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII, as (names, points by variables)."""
    blob = Path(path).read_bytes()
    plots = []
    position = 0
    while blob[position:].strip():
        # header
        end = blob.find(b"\nVariables:", position)
        if not blob.startswith(b"Title:", position) or end < 0:
            raise StressError(f"{path}: not an ngspice raw file, or its header is cut short")
        header = dict(line.partition(":")[::2] for line in blob[position:end].decode("latin-1").splitlines())
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise StressError(f"{path}: raw header gives no count of variables and points") from None
        if count < 1 or "complex" in header.get("Flags", ""):
            raise StressError(f"{path}: plot '{header.get('Plotname')}' is not a real transient")

        position = end + len(b"\nVariables:\n")
        names = []
        for index in range(count):
            line, position = _line(blob, position, path)
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(index):
                raise StressError(f"{path}: variable {index} is listed as '{line}'")
            names.append(fields[1].lower())

        # values
        line, position = _line(blob, position, path)
        size = count * points
        if line == "Binary:":
            if len(blob) - position < 8 * size:
                raise StressError(f"{path}: truncated raw file ({len(blob) - position} of {8 * size} bytes)")
            data = np.frombuffer(blob, "<f8", size, position).reshape(points, count)
            position += 8 * size
        elif line == "Values:":
            end = blob.find(b"\nTitle:", position)  # the next plot, if any
            end = len(blob) if end < 0 else end + 1
            try:
                table = np.array(blob[position:end].split(), dtype=float).reshape(points, count + 1)
            except ValueError:
                raise StressError(f"{path}: the ASCII values are truncated or garbled") from None
            if np.any(table[:, 0] != np.arange(points)):
                raise StressError(f"{path}: the ASCII points are not numbered in order")
            data, position = table[:, 1:], end
        else:
            raise StressError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:40]}'")
        plots.append((names, data))

    if not plots:
        raise StressError(f"{path}: raw file holds no plot")
    return plots


# MEASUREMENT

def measure(devices, plots, label):
    """Largest |v(gate) - v(source)| of each device over every transient plot, as (vgs, time, plot)."""
    transients = [plot for plot in plots if plot[0][0] == "time"]
    if not transients:
        raise StressError(f"{label}: holds no transient (no time scale)")

    peaks = {}
    for number, (names, data) in enumerate(transients, start=1):
        time = data[:, 0]
        if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
            raise StressError(f"{label}: the time of plot {number} is not finite and rising")
        columns = {match[1]: index for index, name in enumerate(names)
                   if (match := re.fullmatch(r"v\((.+)\)", name))}
        columns["0"] = None
        missing = sorted({node for device in devices for node in (device.gate, device.source)
                          if node not in columns})
        if missing:
            raise StressError(f"{label}: lacks {len(missing)} gate or source nodes ({', '.join(missing[:5])})")

        voltage = {node: np.zeros_like(time) if index is None else data[:, index]
                   for node, index in columns.items()}
        for device in devices:
            vgs = voltage[device.gate] - voltage[device.source]
            if not np.all(np.isfinite(vgs)):
                raise StressError(f"{label}: node {device.gate} or {device.source} is not finite")
            worst = int(np.argmax(np.abs(vgs)))
            if device.name not in peaks or abs(vgs[worst]) > abs(peaks[device.name][0]):
                peaks[device.name] = (float(vgs[worst]), float(time[worst]), number)
    return peaks


def report(devices, peaks):
    several = max(peak[2] for peak in peaks.values()) > 1

    def worst(group):
        device = max(group, key=lambda item: abs(peaks[item.name][0]))  # first listed on a tie
        vgs, time, plot = peaks[device.name]
        return device, vgs, f"{time:.6g} s" + (f" of plot {plot}" if several else "")

    device, vgs, when = worst(devices)
    lines = [f"vgs_max = {abs(vgs):.6g}",
             f"* worst {device.name} ({device.model}): vgs {vgs:.6g} V at {when}, "
             f"gate {device.gate}, source {device.source}",
             f"* {len(devices)} MOS devices listed"]
    for model in sorted({device.model for device in devices}):
        device, vgs, when = worst([device for device in devices if device.model == model])
        lines.append(f"* {model}: {abs(vgs):.6g} V on {device.name} at {when}")
    return lines


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m coqladder.stress LOG RAWFILE", file=sys.stderr)
        return 2
    try:
        devices = read_devices(args[0])
        lines = report(devices, measure(devices, read_raw(args[1]), args[1]))
    except OSError as error:
        print(f"stress: cannot read {error.filename} ({error.strerror})", file=sys.stderr)
        return 1
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
