import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 256
FIRST = 16
LAST = 255


class SweepError(ValueError):
    pass


@dataclass
class Linearity:
    inl: np.ndarray  # codes first..last
    dnl: np.ndarray  # codes first+1..last
    inl_peak: float
    dnl_peak: float
    inl_code: int
    dnl_code: int
    monotonic: bool
    falling: list  # codes whose step does not rise
    lsb: float
    slope: float
    first: int
    last: int

    @property
    def inl_codes(self):
        return np.arange(self.first, self.last + 1)

    @property
    def dnl_codes(self):
        return np.arange(self.first + 1, self.last + 1)

    def inl_at(self, code):
        if not self.first <= code <= self.last:
            raise IndexError(f"INL is formed only for codes {self.first} to {self.last}")
        return float(self.inl[code - self.first])

    def dnl_at(self, code):
        if not self.first < code <= self.last:
            raise IndexError(f"DNL is formed only for codes {self.first + 1} to {self.last}")
        return float(self.dnl[code - self.first - 1])


def _parse_code(text, where):
    try:
        return int(text)
    except ValueError:
        pass
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: code '{text}' is not a number") from None
    if not math.isfinite(value) or value != int(value):
        raise SweepError(f"{where}: code '{text}' is not an integer")
    return int(value)


def _parse_volts(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: voltage '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: voltage '{text}' is not finite")
    return value


def _ranges(codes):
    spans = []
    start = previous = codes[0]
    for code in codes[1:] + [None]:
        if code is not None and code == previous + 1:
            previous = code
            continue
        spans.append(str(start) if start == previous else f"{start}-{previous}")
        if code is not None:
            start = previous = code
    return ", ".join(spans)


def _records(path, what):
    """Line number, place and fields of every line that is neither blank nor a comment."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read {what} ({error})") from None
    records = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text and text[0] not in "*#":
            records.append((number, f"{path} line {number}", text.split()))
    return records


def read_sweep(path):
    """Output voltage at each code 0..255, from a two-column text file in any code order."""
    volts = np.full(CODES, np.nan)
    seen = {}
    for number, where, fields in _records(path, "sweep"):
        if len(fields) != 2:
            raise SweepError(f"{where}: expected code and voltage, found {len(fields)} fields")
        code = _parse_code(fields[0], where)
        value = _parse_volts(fields[1], where)
        if not 0 <= code < CODES:
            raise SweepError(f"{where}: code {code} is outside 0 to {CODES - 1}")
        if code in seen:
            raise SweepError(f"{where}: code {code} repeats line {seen[code]}")
        seen[code] = number
        volts[code] = value

    if not seen:
        raise SweepError(f"{path}: no points")
    missing = [code for code in range(CODES) if code not in seen]
    if missing:
        raise SweepError(f"{path}: missing codes {_ranges(missing)}")
    return volts


def analyse(volts, first=FIRST, last=LAST):
    """Endpoint-fitted INL and DNL in LSB over codes first..last."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or not 0 <= first < last < volts.size:
        raise SweepError(f"sweep of {volts.size} points does not cover codes {first} to {last}")
    span = volts[first:last + 1]
    if not np.all(np.isfinite(span)):
        raise SweepError("sweep holds a non-finite voltage")

    # endpoint line
    slope = (span[-1] - span[0]) / (last - first)
    if not slope > 0:
        raise SweepError(
            f"endpoint slope {slope:.6g} V per code is not positive, so no LSB can be formed")
    lsb = slope
    line = span[0] + slope * np.arange(span.size)

    inl = (span - line) / lsb
    steps = np.diff(span)
    dnl = steps / lsb - 1.0

    # worst codes
    inl_index = int(np.argmax(np.abs(inl)))
    dnl_index = int(np.argmax(np.abs(dnl)))
    return Linearity(
        inl=inl,
        dnl=dnl,
        inl_peak=float(abs(inl[inl_index])),
        dnl_peak=float(abs(dnl[dnl_index])),
        inl_code=first + inl_index,
        dnl_code=first + 1 + dnl_index,
        monotonic=bool(np.all(steps > 0)),
        falling=[first + 1 + int(index) for index in np.flatnonzero(steps <= 0)],
        lsb=float(lsb),
        slope=float(slope),
        first=first,
        last=last,
    )


def slope_ratio(low, high):
    """Endpoint slope of the gain-2 sweep over that of the gain-1 sweep."""
    if not isinstance(low, Linearity):
        low = analyse(low)
    if not isinstance(high, Linearity):
        high = analyse(high)
    if (low.first, low.last) != (high.first, high.last):
        raise SweepError("the two sweeps are fitted over different codes")
    return high.slope / low.slope


def _summary(label, result):
    lines = [
        f"* {label}: peak INL {result.inl_at(result.inl_code):+.4f} LSB at code {result.inl_code}",
        f"* {label}: peak DNL {result.dnl_at(result.dnl_code):+.4f} LSB at code {result.dnl_code}",
        f"* {label}: LSB {result.lsb * 1e3:.6g} mV",
    ]
    falling = result.falling
    if falling:
        shown = ", ".join(str(code) for code in falling[:10])
        more = f" and {len(falling) - 10} more" if len(falling) > 10 else ""
        lines.append(f"* {label}: output does not rise at codes {shown}{more}")
    return lines


TRANSIENT_FALLBACK = "Transient op started"

# A DC state of the buffer lies within its rails but for leakage, since every source
# in the deck does. The nonphysical solution in the tool notes put X at -620 V.
NODE_MARGIN = 0.5  # V beyond VSS or VDD
VSS = 0.0
GAINS = (1, 2)


@dataclass
class BufferNodes:
    path: str
    vdd: float
    names: list
    volts: dict  # (gain, code) to the node voltages, in the order of names

    def extremes(self):
        """Lowest and highest node voltage over the sweep, each as (volts, node, gain, code)."""
        points = [(value, name, gain, code)
                  for (gain, code), values in self.volts.items()
                  for name, value in zip(self.names, values)]
        return min(points), max(points)


def check_log(path):
    """A point that ngspice settled by its transient fallback leaves latches unsettled, so the sweep is refused."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"{path}: cannot read the simulation log ({error.strerror})") from None
    count = text.count(TRANSIENT_FALLBACK)
    if count:
        raise SweepError(f"{path}: {count} operating point(s) fell back to a transient")


def read_nodes(path):
    """Buffer node voltages at every code of both ranges, as the linearity deck writes them."""
    vdd = None
    names = None
    volts = {}
    for _, where, fields in _records(path, "buffer nodes"):
        # header lines
        if fields[0] == "vdd":
            if vdd is not None or len(fields) != 2:
                raise SweepError(f"{where}: expected one 'vdd VOLTS' line")
            vdd = _parse_volts(fields[1], where)
            continue
        if fields[0] == "nodes":
            if names is not None or len(fields) < 2:
                raise SweepError(f"{where}: expected one 'nodes NAME...' line")
            names = fields[1:]
            continue
        if vdd is None or names is None:
            raise SweepError(f"{where}: point before the vdd and nodes lines")

        # one point
        if len(fields) != 2 + len(names):
            raise SweepError(f"{where}: expected gain, code and {len(names)} voltages, found {len(fields)} fields")
        gain = _parse_code(fields[0], where)
        code = _parse_code(fields[1], where)
        if gain not in GAINS:
            raise SweepError(f"{where}: gain {gain} is not 1 or 2")
        if not 0 <= code < CODES:
            raise SweepError(f"{where}: code {code} is outside 0 to {CODES - 1}")
        if (gain, code) in volts:
            raise SweepError(f"{where}: gain-{gain} code {code} repeats")
        volts[(gain, code)] = [_parse_volts(field, where) for field in fields[2:]]

    if vdd is None or names is None:
        raise SweepError(f"{path}: no vdd or nodes line")
    for gain in GAINS:
        missing = [code for code in range(CODES) if (gain, code) not in volts]
        if missing:
            raise SweepError(f"{path}: gain {gain} misses codes {_ranges(missing)}")
    return BufferNodes(path=str(path), vdd=vdd, names=names, volts=volts)


def check_nodes(nodes, margin=NODE_MARGIN):
    """Refuse a sweep in which any buffer node lies more than margin outside VSS to VDD."""
    for (gain, code), values in sorted(nodes.volts.items()):
        for name, value in zip(nodes.names, values):
            if value < VSS - margin:
                side = f"{VSS - value:.4g} V below VSS"
            elif value > nodes.vdd + margin:
                side = f"{value - nodes.vdd:.4g} V above VDD ({nodes.vdd:g} V)"
            else:
                continue
            raise SweepError(
                f"{nodes.path}: gain-{gain} code {code}: buffer node {name} at {value:.6g} V lies {side}, "
                f"beyond the {margin:g} V margin, so the point is not a physical DC state")


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    options = {"--log": None, "--nodes": None}
    while args[:1] and args[0] in options and len(args) > 1:
        options[args[0]], args = args[1], args[2:]
    log, node_file = options["--log"], options["--nodes"]
    if len(args) not in (1, 2):
        print("usage: python3 -m coqladder.linearity [--log RUN_LOG] [--nodes BUFFER_NODES] "
              "SWEEP | GAIN1_FILE GAIN2_FILE", file=sys.stderr)
        return 2

    # every figure is formed before any is printed
    try:
        if log is not None:
            check_log(log)
        nodes = None
        if node_file is not None:
            nodes = read_nodes(node_file)
            check_nodes(nodes)
        results = [analyse(read_sweep(path)) for path in args]
        ratio = slope_ratio(*results) if len(results) == 2 else None
    except SweepError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(f"inl_lsb = {result.inl_peak:.6g}")
    for result in results:
        print(f"dnl_lsb = {result.dnl_peak:.6g}")
    for result in results:
        print(f"monotonic = {int(result.monotonic)}")
    if ratio is not None:
        print(f"slope_ratio = {ratio:.6g}")
    labels = ["gain 1", "gain 2"] if len(results) == 2 else ["sweep"]
    for label, result in zip(labels, results):
        for line in _summary(label, result):
            print(line)
    if nodes is not None:
        low, high = nodes.extremes()
        print(f"* buffer nodes: lowest {low[0]:.6g} V ({low[1]}, gain-{low[2]} code {low[3]}), "
              f"highest {high[0]:.6g} V ({high[1]}, gain-{high[2]} code {high[3]}), VDD {nodes.vdd:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
