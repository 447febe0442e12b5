import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
GATE_PIN = 1  # pins d g s b
SOURCE_PIN = 2
GROUND = "0"
GROUND_NAMES = ("0", "gnd")
STDCELL_PREFIX = "sg13g2_"
STDCELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"
SHOWN = 10


class StressError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list
    where: str

    def signature(self):
        return (tuple(self.ports),
                tuple((item.name, tuple(item.nodes), item.subckt) for item in self.instances))


@dataclass
class Netlist:
    subckts: dict
    top: list
    globals: set


@dataclass
class Device:
    name: str
    model: str
    gate: str
    source: str


@dataclass
class Plot:
    name: str
    names: list
    types: list
    data: np.ndarray  # points by variables


@dataclass
class Peak:
    device: Device
    vgs: float  # signed, at the worst time
    time: float
    plot: int

    @property
    def magnitude(self):
        return abs(self.vgs)


# NETLIST TEXT

def _strip_inline_comment(text):
    match = re.search(r"(\s\$|;|\s//)", text)
    return text[:match.start()] if match else text


def _logical_lines(path, title):
    """Lines of one file with continuations joined, comments and .control sections dropped."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise StressError(f"{path}: cannot read netlist ({error.strerror})") from None

    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{path} line {number}"
        stripped = raw.strip()

        # ngspice takes the first line of a deck as its title, but a bare library may open
        # with a dot command
        if number == 1 and title and not stripped.startswith("."):
            continue
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _strip_inline_comment(stripped).strip()
        if not stripped:
            continue

        keyword = stripped.split(None, 1)[0].lower()
        if in_control:
            if keyword == ".endc":
                in_control = False
            continue
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".end":
            break

        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"{where}: continuation line with no line to continue")
            previous, origin = lines[-1]
            lines[-1] = (previous + " " + stripped[1:].strip(), origin)
            continue
        lines.append((stripped, where))

    if in_control:
        raise StressError(f"{path}: .control section has no .endc")
    return lines


def _include_target(text, where, base):
    parts = text.split(None, 1)
    if len(parts) != 2:
        raise StressError(f"{where}: .include names no file")
    name = parts[1].strip()
    if len(name) >= 2 and name[0] == name[-1] and name[0] in "\"'":
        name = name[1:-1]
    if not name or any(quote in name for quote in "\"'"):
        raise StressError(f"{where}: cannot read the file name in '{text}'")
    target = Path(name)
    if not target.is_absolute():
        target = base / target
    return target.resolve()


def _expanded(path, title, seen):
    for text, where in _logical_lines(path, title):
        keyword = text.split(None, 1)[0].lower()
        if keyword in (".include", ".inc"):
            target = _include_target(text, where, path.parent)
            if not target.is_file():
                raise StressError(f"{where}: included file {target} does not exist")
            if target in seen:
                continue
            seen.add(target)
            yield from _expanded(target, False, seen)
        else:
            yield text, where


def _tokens(text, where):
    """Split on blanks outside braces, parentheses and quotes, and join 'name = value'."""
    tokens = []
    current = ""
    closing = {"{": "}", "(": ")"}
    stack = []
    quote = None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
            continue
        if char in "\"'":
            quote = char
        elif char in closing:
            stack.append(closing[char])
        elif char in "})":
            if not stack or stack.pop() != char:
                raise StressError(f"{where}: unbalanced '{char}'")
        elif char.isspace() and not stack:
            if current:
                tokens.append(current)
                current = ""
            continue
        current += char
    if quote or stack:
        raise StressError(f"{where}: unclosed {'quote' if quote else 'bracket'}")
    if current:
        tokens.append(current)

    joined = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        while index + 1 < len(tokens) and (token.endswith("=") or tokens[index + 1].startswith("=")):
            index += 1
            token += tokens[index]
        if token.startswith("=") or token.endswith("="):
            raise StressError(f"{where}: '=' without a name or value")
        joined.append(token)
        index += 1
    return joined


def _split_parameters(tokens, where):
    """Positional tokens before a params: or name=value tail."""
    for index, token in enumerate(tokens):
        if token == "params:" or "=" in token:
            tail = tokens[index + 1:] if token == "params:" else tokens[index:]
            for item in tail:
                if "=" not in item:
                    raise StressError(f"{where}: '{item}' stands among the parameters")
            return tokens[:index]
    return tokens


def _check_nodes(nodes, where):
    for node in nodes:
        if re.search(r"[{}()\[\]'\"=,]", node):
            raise StressError(f"{where}: '{node}' is not a net name")


def parse_files(paths, title=True):
    """Subcircuits, top-level instances and global nets of the given netlists."""
    netlist = Netlist(subckts={}, top=[], globals=set())
    seen = set()
    for path in paths:
        path = Path(path).resolve()
        if path in seen:
            continue
        seen.add(path)
        _parse_stream(_expanded(path, title, seen), netlist, str(path))
    return netlist


def _parse_stream(stream, netlist, label):
    current = None
    top_names = {item.name for item in netlist.top}
    for text, where in stream:
        head = text.split(None, 1)[0].lower()

        # dot commands
        if head.startswith("."):
            if head == ".subckt":
                if current is not None:
                    raise StressError(f"{where}: nested .subckt inside {current.name}")
                tokens = _split_parameters(_tokens(text.lower(), where), where)
                if len(tokens) < 2:
                    raise StressError(f"{where}: .subckt without a name")
                _check_nodes(tokens[2:], where)
                current = Subckt(name=tokens[1], ports=tokens[2:], instances=[], where=where)
            elif head == ".ends":
                tokens = text.lower().split()
                if current is None:
                    raise StressError(f"{where}: .ends outside any .subckt")
                if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                    raise StressError(f"{where}: '{text}' does not close {current.name}")
                _add_subckt(netlist, current)
                current = None
            elif head == ".global":
                netlist.globals.update(text.lower().split()[1:])
            elif head in (".if", ".elseif", ".else", ".endif"):
                raise StressError(f"{where}: conditional netlists ({head}) are not supported")
            continue

        # elements
        letter = head[0]
        if letter == "x":
            instance = _parse_instance(text.lower(), where)
            names = {item.name for item in current.instances} if current else top_names
            if instance.name in names:
                raise StressError(f"{where}: instance {instance.name} appears twice")
            names.add(instance.name)
            (current.instances if current else netlist.top).append(instance)
        elif letter == "m":
            raise StressError(f"{where}: {head} is a native MOS element, not one of the kit's "
                              f"MOS subcircuits, so its stress cannot be judged")
        elif not letter.isalpha():
            raise StressError(f"{where}: cannot read '{text}'")

    if current is not None:
        raise StressError(f"{label}: .subckt {current.name} ({current.where}) has no .ends")


def _parse_instance(text, where):
    tokens = _tokens(text, where)
    positional = _split_parameters(tokens[1:], where)
    if not positional:
        raise StressError(f"{where}: instance {tokens[0]} names no subcircuit")
    _check_nodes(positional, where)
    return Instance(name=tokens[0], nodes=positional[:-1], subckt=positional[-1], where=where)


def _add_subckt(netlist, subckt):
    known = netlist.subckts.get(subckt.name)
    if known is not None and known.signature() != subckt.signature():
        raise StressError(f"{subckt.where}: subcircuit {subckt.name} is defined differently "
                          f"at {known.where}")
    if known is None:
        netlist.subckts[subckt.name] = subckt


# KIT LIBRARIES

class Kit:
    """Standard cells and device names of the PDK, read on first use."""

    def __init__(self, root):
        self.root = Path(root) if root else None
        self._cells = None
        self._devices = None

    @classmethod
    def from_environment(cls):
        return cls(os.environ.get("PDK_ROOT"))

    def _require_root(self, name):
        if self.root is None:
            raise StressError(f"PDK_ROOT is not set, so subcircuit {name} cannot be looked up in the kit")

    def cell(self, name):
        self._require_root(name)
        if self._cells is None:
            library = self.root / STDCELL_LIBRARY
            if not library.is_file():
                raise StressError(f"standard-cell library {library} does not exist")
            self._cells = parse_files([library], title=False).subckts
        return self._cells.get(name)

    def is_device(self, name):
        self._require_root(name)
        if self._devices is None:
            folder = self.root / MODEL_FOLDER
            libraries = sorted(folder.glob("*.lib"))
            if not libraries:
                raise StressError(f"no model libraries under {folder}")
            pattern = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
            self._devices = set()
            for library in libraries:
                text = library.read_text(encoding="utf-8", errors="replace")
                self._devices.update(name.lower() for name in pattern.findall(text))
        return name in self._devices


# HIERARCHY

def flatten(netlist, kit):
    """Every kit MOS device under the top-level instances, with full gate and source nets."""
    devices = []
    names = set()

    def resolve(node, prefix, ports):
        if node in GROUND_NAMES:
            return GROUND
        if node in netlist.globals:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def visit(instance, prefix, ports, stack):
        full = prefix + instance.name
        nets = [resolve(node, prefix, ports) for node in instance.nodes]
        model = instance.subckt

        if model in MOS_MODELS:
            if len(nets) != 4:
                raise StressError(f"{instance.where}: {instance.name} connects {len(nets)} nets, "
                                  f"but {model} has 4 pins (d g s b)")
            if full in names:
                raise StressError(f"{instance.where}: device {full} appears twice")
            names.add(full)
            devices.append(Device(full, model, nets[GATE_PIN], nets[SOURCE_PIN]))
            return

        definition = netlist.subckts.get(model)
        if definition is None and model.startswith(STDCELL_PREFIX):
            definition = kit.cell(model)
        if definition is None:
            if kit.is_device(model):
                return
            raise StressError(f"{instance.where}: subcircuit {model} of {full} is defined nowhere")

        if len(nets) != len(definition.ports):
            raise StressError(f"{instance.where}: {instance.name} connects {len(nets)} nets, "
                              f"but {model} has {len(definition.ports)} ports")
        if model in stack:
            raise StressError(f"{instance.where}: {model} instantiates itself")
        inner = dict(zip(definition.ports, nets))
        for child in definition.instances:
            visit(child, full + ".", inner, stack + (model,))

    for instance in netlist.top:
        visit(instance, "", {}, ())
    return devices


def read_devices(paths, kit=None):
    devices = flatten(parse_files(paths), kit or Kit.from_environment())
    if not devices:
        raise StressError("no MOS devices under the top-level instances of "
                          + ", ".join(str(path) for path in paths))
    return devices


# RAW FILE

def _line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise StressError(f"{path}: truncated raw file (a header line has no end)")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(header, key, path):
    try:
        value = int(header[key])
    except KeyError:
        raise StressError(f"{path}: raw file header lacks '{key}'") from None
    except ValueError:
        raise StressError(f"{path}: '{key}: {header[key]}' is not a count") from None
    if value < 1:
        raise StressError(f"{path}: {key.lower()} is {value}")
    return value


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"{path}: cannot read raw file ({error.strerror})") from None

    plots = []
    position = 0
    while True:
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
        if position >= len(blob):
            break
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)

    if not plots:
        raise StressError(f"{path}: raw file holds no plot")
    return plots


def _read_plot(blob, position, path):
    # header
    header = {}
    line, position = _line(blob, position, path)
    if not line.startswith("Title:"):
        raise StressError(f"{path}: not an ngspice raw file (found '{line[:40]}')")
    while line != "Variables:":
        key, colon, value = line.partition(":")
        if not colon:
            raise StressError(f"{path}: cannot read raw header line '{line[:60]}'")
        header[key.strip()] = value.strip()
        line, position = _line(blob, position, path)

    variables = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    flags = header.get("Flags", "").lower().split()
    if "complex" in flags:
        raise StressError(f"{path}: plot '{header.get('Plotname', '')}' is complex, not a transient")

    # variable list
    names, types = [], []
    for index in range(variables):
        line, position = _line(blob, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise StressError(f"{path}: variable {index} is listed as '{line.strip()}'")
        names.append(fields[1].lower())
        types.append(fields[2].lower())

    # values
    line, position = _line(blob, position, path)
    size = points * variables
    if line == "Binary:":
        if len(blob) - position < 8 * size:
            held = (len(blob) - position) // (8 * variables)
            raise StressError(f"{path}: truncated raw file ({held} of {points} points)")
        data = np.frombuffer(blob, dtype="<f8", count=size, offset=position).reshape(points, variables)
        position += 8 * size
    elif line == "Values:":
        data, position = _read_values(blob, position, points, variables, path)
    else:
        raise StressError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:40]}'")

    rest = blob[position:].lstrip(b"\r\n ")
    if rest and not rest.startswith(b"Title:"):
        raise StressError(f"{path}: unexpected data after plot '{header.get('Plotname', '')}'")
    return Plot(header.get("Plotname", ""), names, types, np.array(data)), position


def _read_values(blob, position, points, variables, path):
    data = np.empty((points, variables))
    for point in range(points):
        fields = []
        while len(fields) < variables + 1:
            end = blob.find(b"\n", position)
            if end < 0 or blob.startswith(b"Title:", position):
                raise StressError(f"{path}: truncated raw file ({point} of {points} points)")
            fields += blob[position:end].decode("latin-1").split()
            position = end + 1
        if len(fields) != variables + 1 or fields[0] != str(point):
            raise StressError(f"{path}: point {point} of the ASCII values is malformed")
        try:
            data[point] = [float(field) for field in fields[1:]]
        except ValueError:
            raise StressError(f"{path}: point {point} holds a value that is not a number") from None
    return data, position


def _voltage_index(plot):
    """Net name to column, for names written as v(net) or as a bare node voltage."""
    index = {}
    for column, (name, kind) in enumerate(zip(plot.names, plot.types)):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            index[match.group(1)] = column
        elif kind == "voltage" and "#" not in name:
            index.setdefault(name, column)
    return index


# MEASUREMENT

def measure(devices, plots, label="the raw file"):
    """Each device's largest |v(gate) - v(source)| over every transient plot."""
    transient = [(number, plot) for number, plot in enumerate(plots)
                 if plot.names and plot.names[0] == "time"]
    if not transient:
        raise StressError(f"{label} holds no transient plot (no time scale)")

    peaks = {}
    for number, plot in transient:
        time = plot.data[:, 0]
        if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
            raise StressError(f"{label}: the time of plot {number + 1} is not finite and rising")

        # every net a device needs
        columns = _voltage_index(plot)
        missing = {}
        for device in devices:
            for role, net in (("gate", device.gate), ("source", device.source)):
                if net != GROUND and net not in columns:
                    missing.setdefault(net, f"{role} of {device.name}")
        if missing:
            shown = ", ".join(f"{net} ({user})" for net, user in list(missing.items())[:SHOWN])
            more = f" and {len(missing) - SHOWN} more" if len(missing) > SHOWN else ""
            raise StressError(f"{label} lacks net {shown}{more}")

        zero = np.zeros_like(time)
        for device in devices:
            gate = zero if device.gate == GROUND else plot.data[:, columns[device.gate]]
            source = zero if device.source == GROUND else plot.data[:, columns[device.source]]
            vgs = gate - source
            if not np.all(np.isfinite(vgs)):
                raise StressError(f"{label}: net {device.gate} or {device.source} "
                                  f"holds a value that is not finite")
            worst = int(np.argmax(np.abs(vgs)))
            known = peaks.get(device.name)
            if known is None or abs(vgs[worst]) > known.magnitude:
                peaks[device.name] = Peak(device, float(vgs[worst]), float(time[worst]), number)
    return [peaks[device.name] for device in devices]


def worst(peaks):
    """Largest peak, the first one listed on a tie."""
    best = None
    for peak in peaks:
        if best is None or peak.magnitude > best.magnitude:
            best = peak
    return best


def report(peaks, plots=1):
    top = worst(peaks)
    device = top.device
    where = f" of plot {top.plot + 1}" if plots > 1 else ""
    lines = [
        f"vgs_max = {top.magnitude:.6g}",
        f"* worst {device.name} ({device.model}): vgs {top.vgs:.6g} V at {top.time:.6g} s{where}, "
        f"gate {device.gate}, source {device.source}",
        f"* {len(peaks)} devices read",
    ]
    for model in MOS_MODELS:
        group = worst(peak for peak in peaks if peak.device.model == model)
        if group is not None:
            lines.append(f"* {model}: {group.magnitude:.6g} V on {group.device.name} "
                         f"at {group.time:.6g} s")
    return lines


def save_lines(devices, per_line=8):
    """.save cards for every gate and source net, so that a run writes no more than the measure reads."""
    nets = sorted({net for device in devices for net in (device.gate, device.source) if net != GROUND})
    return [".save " + " ".join(f"v({net})" for net in nets[start:start + per_line])
            for start in range(0, len(nets), per_line)]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if args[:1] == ["--save"] and len(args) > 1:
        try:
            lines = save_lines(read_devices(args[1:]))
        except StressError as error:
            print(f"stress: {error}", file=sys.stderr)
            return 1
        print("* typed out by python3 -m coqladder.stress --save, do not edit by hand")
        print("\n".join(lines))
        return 0
    if len(args) < 2:
        print("usage: python3 -m coqladder.stress RAWFILE NETLIST [NETLIST ...]\n"
              "       python3 -m coqladder.stress --save NETLIST [NETLIST ...]", file=sys.stderr)
        return 2

    try:
        devices = read_devices(args[1:])
        plots = read_raw(args[0])
        peaks = measure(devices, plots, args[0])
        transient = sum(1 for plot in plots if plot.names and plot.names[0] == "time")
        lines = report(peaks, transient)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
