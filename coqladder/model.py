import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from coqladder import linearity

BITS = 8
CODES = 2 ** BITS
GAINS = (1, 2)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GROUND = "VSS"
SOURCE = "SOURCE"  # the ideal reference, behind the source resistance
LADDER_OUTPUT = "OUT"
NOISE_BAND_HZ = (10.0, 1e6)


class ModelError(ValueError):
    pass


@dataclass
class Resistor:
    name: str
    node_a: str
    node_b: str
    resistance_ohm: float


@dataclass
class Switch:
    name: str
    node_a: str
    node_b: str
    resistance_ohm: float
    leg: int = -1  # -1 is the terminating leg's switch, which is always on
    side: str = "ground"  # "reference" or "ground"

    def is_on(self, codes):
        codes = np.asarray(codes)
        if self.leg < 0:
            return np.ones(codes.shape, dtype=bool)
        bit = (codes >> self.leg) & 1
        return bit == 1 if self.side == "reference" else bit == 0


@dataclass
class Buffer:
    """The buffer's input difference, v(inp) - v(inn) = offset_v + input_per_output x VOUT.

    input_per_output is 1/A for an open-loop gain A, plus the offset's change with the
    common mode. A closed loop cannot tell the two apart, and in mismatch samples the
    second often wins, so the slope can be negative.
    """
    offset_v: float
    input_per_output: float


@dataclass
class Converter:
    units: list
    switches: list
    straps: list
    reference_v: float
    source_resistance_ohm: float
    divider_ratio: float  # feedback fraction in gain 2
    buffers: dict = field(default_factory=dict)  # by gain

    def feedback(self, gain):
        return 1.0 if gain == 1 else self.divider_ratio


# NODAL EQUATIONS

def _elements(converter):
    """Every fixed resistor of the ladder, with the reference source resistance."""
    source = Resistor("source", SOURCE, "VREF", converter.source_resistance_ohm)
    return [source] + list(converter.units) + list(converter.straps)


def _merge(pairs):
    """Node groups joined by zero-ohm elements, as a map from each node to its group's name."""
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for node_a, node_b in pairs:
        root_a, root_b = find(node_a), find(node_b)
        if root_a != root_b:
            # a group that holds a fixed node is named by it
            if root_b in (GROUND, SOURCE):
                root_a, root_b = root_b, root_a
            if root_a in (GROUND, SOURCE) and root_b in (GROUND, SOURCE):
                raise ModelError("a zero-ohm path joins the reference to ground")
            parent[root_b] = root_a
    return {node: find(node) for node in parent}


def _check(resistors):
    for resistor in resistors:
        ohms = resistor.resistance_ohm
        if not (math.isfinite(ohms) and ohms >= 0):
            raise ModelError(f"{resistor.name}: resistance {ohms} ohm is not a finite, non-negative value")


def _network(converter, codes):
    """Conductance matrices for a group of codes that share one set of zero-ohm joins.

    Returns the free nodes with their index, the matrices (codes, n, n), the
    right-hand sides from the fixed nodes, the elements with their per-code
    conductances, and the node that the ladder output joins.
    """
    fixed = _elements(converter)
    switches = converter.switches
    states = np.array([switch.is_on(codes) for switch in switches])  # (switches, codes)

    # zero-ohm elements become joins, which every code of the group shares
    shorts = [(element.node_a, element.node_b) for element in fixed if element.resistance_ohm == 0]
    shorts += [(switch.node_a, switch.node_b) for switch, on in zip(switches, states)
               if switch.resistance_ohm == 0 and on[0]]
    group = _merge(shorts)

    def name(node):
        return group.get(node, node)

    nodes = sorted({name(node) for element in fixed + switches for node in (element.node_a, element.node_b)}
                   - {GROUND, SOURCE})
    index = {node: position for position, node in enumerate(nodes)}
    count = len(codes)
    matrix = np.zeros((count, len(nodes), len(nodes)))
    current = np.zeros((count, len(nodes)))
    volts = {GROUND: 0.0, SOURCE: converter.reference_v}

    branches = []
    always = np.ones(count, dtype=bool)
    for element, on in [(element, always) for element in fixed] + list(zip(switches, states)):
        a, b = name(element.node_a), name(element.node_b)
        if element.resistance_ohm == 0 or a == b:
            continue
        conductance = np.where(on, 1.0 / element.resistance_ohm, 0.0)
        branches.append((element, a, b, conductance))
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            matrix[:, index[here], index[here]] += conductance
            if there in index:
                matrix[:, index[here], index[there]] -= conductance
            else:
                current[:, index[here]] += conductance * volts[there]
    return index, matrix, current, branches, name(LADDER_OUTPUT)


def _groups(converter, codes):
    """Positions of the codes grouped by the zero-ohm switches that they close, one batch each."""
    zero = [switch for switch in converter.switches if switch.resistance_ohm == 0]
    keys = {}
    for position, code in enumerate(codes):
        key = tuple(bool(switch.is_on(code)) for switch in zero)
        keys.setdefault(key, []).append(position)
    return [np.array(group) for group in keys.values()]


def ladder_volts(converter, codes=range(CODES)):
    """Ladder output voltage at each code, from the nodal equations G v = i."""
    _check(_elements(converter) + list(converter.switches))
    codes = np.asarray(list(codes))
    out = np.empty(codes.size)
    for positions in _groups(converter, codes):
        index, matrix, current, _, output = _network(converter, codes[positions])
        if output == GROUND or output == SOURCE:
            out[positions] = 0.0 if output == GROUND else converter.reference_v
            continue
        if output not in index:
            raise ModelError(f"the ladder has no output node {LADDER_OUTPUT}")
        try:
            solution = np.linalg.solve(matrix, current[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise ModelError("the ladder's conductance matrix is singular (a node floats)") from None
        out[positions] = solution[:, index[output]]
    return out


def output_volts(converter, gain, codes=range(CODES)):
    """VOUT of the closed loop, (v_ladder - offset) / (beta + input_per_output), at each code."""
    return closed_loop(converter, gain, ladder_volts(converter, codes))


def closed_loop(converter, gain, ladder):
    buffer = converter.buffers[gain]
    return (np.asarray(ladder) - buffer.offset_v) / (converter.feedback(gain) + buffer.input_per_output)


def with_equal_units(converter):
    """The same converter with every unit set to the mean of its units."""
    mean_ohm = float(np.mean([unit.resistance_ohm for unit in converter.units]))
    return replace(converter, units=[replace(unit, resistance_ohm=mean_ohm) for unit in converter.units])


# LINEARITY AND COMPARISON

def inl_error_lsb(model, transistor):
    """|model peak INL - transistor peak INL| in LSB, from two sweeps of one range."""
    return abs(linearity.analyse(model).inl_peak - linearity.analyse(transistor).inl_peak)


def residual_ratio(model, transistor, equal_units):
    """rms of (model INL - transistor INL) over that of the equal-unit model, codes 16 to 255."""
    transistor_inl = linearity.analyse(transistor).inl
    residual = linearity.analyse(model).inl - transistor_inl
    baseline = linearity.analyse(equal_units).inl - transistor_inl
    baseline_rms = float(np.sqrt(np.mean(baseline ** 2)))
    if baseline_rms == 0:
        raise ModelError("the equal-unit model matches the transistors exactly, so the ratio has no scale")
    return float(np.sqrt(np.mean(residual ** 2))) / baseline_rms


# NOISE

def ladder_noise(converter, code, temperature_c):
    """Output noise density of the ladder (V^2/Hz) at one code, and each element's share.

    A resistor R between nodes a and b adds a noise current of 4kT/R across them, which
    reaches the ladder output through the transfer impedance z[a] - z[b], where z is
    the output's row of the inverse conductance matrix.
    """
    kt = BOLTZMANN * (temperature_c + KELVIN)
    _check(_elements(converter) + list(converter.switches))
    index, matrix, _, branches, output = _network(converter, np.array([code]))
    if output not in index:
        return 0.0, {}
    unit_vector = np.zeros(len(index))
    unit_vector[index[output]] = 1.0
    transfer = np.linalg.solve(matrix[0], unit_vector)  # symmetric, so the row is a column
    shares = {}
    for element, a, b, conductance in branches:
        if conductance[0] == 0:
            continue
        z = transfer[index[a]] if a in index else 0.0
        z -= transfer[index[b]] if b in index else 0.0
        shares[element.name] = shares.get(element.name, 0.0) + 4 * kt * conductance[0] * z ** 2
    return float(sum(shares.values())), shares


def output_noise(converter, gain, code, temperature_c, amplifier_shares, band_hz=NOISE_BAND_HZ):
    """Integrated output noise in V rms, and every contributor's rms, largest first.

    amplifier_shares holds the rms output noise of each device outside the ladder over
    the band, from the transistor-level .noise.
    """
    bandwidth_hz = band_hz[1] - band_hz[0]

    # the ladder's density is taken as flat up to 1 MHz and times the range gain, which
    # reads a few percent high in gain 2, where the loop already trims it below 1 MHz
    _, shares = ladder_noise(converter, code, temperature_c)
    contributors = {name: math.sqrt(density * bandwidth_hz) * gain for name, density in shares.items()}
    for name, rms_v in amplifier_shares.items():
        contributors[name] = math.hypot(contributors.get(name, 0.0), rms_v)
    total_v = math.sqrt(sum(rms_v ** 2 for rms_v in contributors.values()))
    ranked = sorted(contributors.items(), key=lambda item: item[1], reverse=True)
    return total_v, ranked


# ELEMENT FILES

def to_json(converter):
    data = asdict(converter)
    data["buffers"] = {str(gain): asdict(buffer) for gain, buffer in converter.buffers.items()}
    return data


def from_json(data):
    try:
        return Converter(
            units=[Resistor(**unit) for unit in data["units"]],
            switches=[Switch(**switch) for switch in data["switches"]],
            straps=[Resistor(**strap) for strap in data["straps"]],
            reference_v=float(data["reference_v"]),
            source_resistance_ohm=float(data["source_resistance_ohm"]),
            divider_ratio=float(data["divider_ratio"]),
            buffers={int(gain): Buffer(**buffer) for gain, buffer in data["buffers"].items()},
        )
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"element data is incomplete or malformed ({error})") from None


def read_elements(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read element values ({error})") from None
    return from_json(data.get("converter", data)), data


# IDEAL LADDER

def ideal_converter(unit_ohm=26e3, reference_v=1.2):
    """The schematic's ladder with equal units, ideal switches, no straps and an ideal buffer."""
    units, switches = [], []
    for k in range(BITS):
        top = LADDER_OUTPUT if k == BITS - 1 else f"N{k}"
        units += [Resistor(f"leg {k} lower", f"L{k}", f"M{k}", unit_ohm),
                  Resistor(f"leg {k} upper", f"M{k}", top, unit_ohm)]
        if k:
            units.append(Resistor(f"series {k}", top, f"N{k - 1}", unit_ohm))
        switches += [Switch(f"REF_ON{k}", "VREF", f"L{k}", 0.0, k, "reference"),
                     Switch(f"GND_ON{k}", f"L{k}", GROUND, 0.0, k, "ground")]
    units += [Resistor("terminating lower", "LT", "MT", unit_ohm),
              Resistor("terminating upper", "MT", "N0", unit_ohm)]
    switches.append(Switch("VDRV", "LT", GROUND, 0.0))
    buffers = {gain: Buffer(0.0, 0.0) for gain in GAINS}
    return Converter(units, switches, [], reference_v, 0.0, 0.5, buffers)
