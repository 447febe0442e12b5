#!/usr/bin/env python3
"""Types out the stimuli in benches/stimulus/: register sequences, the switch-gate drive and the carry steps."""
from pathlib import Path

EDGE = 2e-9          # input rise and fall time
SETUP = 50e-9        # data and LOAD ahead of the clock edge
CLOCK_HIGH = 50e-9   # 10 MHz clock, only around a load unless the sequence runs it
CLOCK_PERIOD = 100e-9
RAMP_START = 0.1e-6  # supplies and reference rise from 0 V, so runs start with uic
RAMP_END = 5.1e-6
RESET_RELEASE = 9e-6
RELEASE_CLOCKS = (10e-6, 10.5e-6)  # the reset synchroniser needs two edges before the first load

# SEQUENCES
# (code, range[, rate]) loaded at start + index * window; reset leaves code 0, gain 1, rate 0
SEQUENCES = {
    "function": dict(start=12e-6, window=5e-6, loads=[
        (255, 0), (16, 0), (85, 0), (170, 0), (255, 1), (127, 1), (128, 1), (64, 0)]),
    # After the 64-code steps of the settling row, four steps down to the bottom codes,
    # each measured over 5 us; the loads between them get 3 us.
    "settling": dict(start=12e-6, window=[5e-6] * 8 + [3e-6, 5e-6, 3e-6, 5e-6, 3e-6, 5e-6], loads=[
        (64, 0), (128, 0), (64, 0), (0, 1), (64, 1), (128, 1), (64, 1),
        (0, 1), (66, 0), (2, 0), (65, 0), (1, 0), (64, 0), (0, 0)]),
    "supply": dict(start=16e-6, window=5e-6, loads=[(255, 0), (255, 1), (0, 1)]),
    # Each ramp gets 2.9 us after its last step: the switch closes 0.5 us after it, which
    # ends BUSY, and a settling time past 2 us must still show. Steps come every 8 x rate
    # clocks, so 2 steps at rate 1 take 1.6 us and 2 at rate 2 take 3.2 us. Each ramp
    # takes one step into a carry and one out of it (the swap, in the third), since every
    # held step costs the whole-circuit run about 3 switching events of the shifters.
    "ramp": dict(start=12e-6, window=[2.5e-6, 4.5e-6, 6.1e-6, 4.5e-6], running=True, loads=[
        (126, 0, 0), (128, 0, 1), (126, 0, 2), (64, 1, 1)]),
}


def load_times(start, window, loads, **_):
    """Data times and clock edges of a sequence's loads, and its window lengths."""
    windows = window if isinstance(window, list) else [window] * len(loads)
    data_times = [start + sum(windows[:index]) for index in range(len(loads))]
    return data_times, [time + SETUP for time in data_times], windows


def write(name, start, window, loads, running=False):
    data_times, clock_times, windows = load_times(start, window, loads)
    lines = [f"* typed out by benches/make_stimulus.py for the {name} bench, do not edit by hand",
             "* LOAD TIMES (clock rising edges, s)"]
    lines += [f"* {clock:.4g} code {load[0]} gain {load[1] + 1}" + (f" rate {load[2]}" if len(load) > 2 else "")
              for clock, load in zip(clock_times, loads)]

    lines += ["* POWER-UP", f"vdd vdd 0 pwl(0 0 {RAMP_START:.4g} 0 {RAMP_END:.4g} {{vdd}})",
              f"vdvdd dvdd 0 pwl(0 0 {RAMP_START:.4g} 0 {RAMP_END:.4g} {{dvdd}})",
              f"vrefsrc vrefsrc 0 pwl(0 0 {RAMP_START:.4g} 0 {RAMP_END:.4g} 1.2)", "rref vrefsrc vref 2",
              "* REGISTER INPUTS"]
    clock, load = [(0, 0)], [(0, 0)]
    for edge in RELEASE_CLOCKS:
        clock += [(edge - EDGE, 0), (edge, "{dvdd}"), (edge + CLOCK_HIGH, "{dvdd}"), (edge + CLOCK_HIGH + EDGE, 0)]
    for data, edge in zip(data_times, clock_times):
        load += [(data - EDGE, 0), (data, "{dvdd}"), (edge + CLOCK_HIGH, "{dvdd}"), (edge + CLOCK_HIGH + EDGE, 0)]
    edges = clock_times
    if running:
        count = round((data_times[-1] + windows[-1] - clock_times[0]) / CLOCK_PERIOD)
        edges = [clock_times[0] + index * CLOCK_PERIOD for index in range(count)]
        if any(min(abs(edge - time) for edge in edges) > 1e-12 for time in clock_times):
            raise ValueError(f"{name}: a load falls between the edges of the running clock")
    for edge in edges:
        clock += [(edge - EDGE, 0), (edge, "{dvdd}"), (edge + CLOCK_HIGH, "{dvdd}"), (edge + CLOCK_HIGH + EDGE, 0)]
    reset = [(0, 0), (RESET_RELEASE - EDGE, 0), (RESET_RELEASE, "{dvdd}")]

    def sources(node, points):
        pairs = [f"{time:.6g} {value}" for time, value in points]
        text = "\n+ ".join(" ".join(pairs[index:index + 48]) for index in range(0, len(pairs), 48))
        return [f"v{node} {node}_drive 0 pwl({text})", f"r{node} {node}_drive {node} 100"]

    lines += sources("clk", clock) + sources("load", load) + sources("rst_n", reset)
    loads = [tuple(load) + (0,) * (3 - len(load)) for load in loads]
    bits = {f"code{bit}": [(code >> bit) & 1 for code, _, _ in loads] for bit in range(8)}
    bits["range"] = [range_bit for _, range_bit, _ in loads]
    bits.update({f"rate{bit}": [(rate >> bit) & 1 for _, _, rate in loads] for bit in range(4)})
    for node, values in bits.items():
        points, level = [(0, 0)], 0
        for value, data in zip(values, data_times):
            if value != level:
                points += [(data - EDGE, "{dvdd}" if level else 0), (data, "{dvdd}" if value else 0)]
                level = value
        lines += sources(node, points)
    Path(__file__).with_name("stimulus").joinpath(f"{name}.spice").write_text("\n".join(lines) + "\n")


def bit(value, weight):
    return f"(floor(({value})/{weight}) - 2*floor(({value})/{2 * weight}))"


def write_gate_drive():
    """Bits of v(code) at the level of the clamp's rail v(vdrv), bit 8 being the range,
    and the output switch's gates.

    Between whole codes every bit moves linearly from its value at the code
    below to its value at the code above, so a DC sweep in fractional steps
    follows one continuous path and each whole code is exact.
    """
    lower = "floor(v(code))"
    lines = ["* typed out by benches/make_stimulus.py, do not edit by hand",
             "* switch gates of coqladder_analog from the code node, through 1 kOhm",
             "vcode code 0 dc 0"]
    names = [str(index) for index in range(8)] + ["r"]
    for index, name in enumerate(names):
        weight = 2 ** index
        here, above = bit(lower, weight), bit(lower + "+1", weight)
        lines.append(f"bp{name} p{name}s 0 v = v(vdrv)*({here} + (v(code) - {lower})*({above} - {here}))")
        lines.append(f"bn{name} n{name}s 0 v = v(vdrv) - v(p{name}s)")
    for name in names:
        lines.append(f"rp{name} p{name}s p{name} 1k")
        lines.append(f"rn{name} n{name}s n{name} 1k")
    lines += ["* output switch: v(track) 1 closes it, 0 holds; the park stays off",
              "vtrack track 0 dc 1",
              "bton tons 0 v = v(vdrv)*v(track)",
              "btoff toffs 0 v = v(vdrv)*(1 - v(track))",
              "rton tons ton 1k",
              "rtoff toffs toff 1k",
              "rpark 0 park 1k"]
    Path(__file__).with_name("stimulus").joinpath("gate_drive.spice").write_text("\n".join(lines) + "\n")


# CARRY STEPS
# The carry bench drives coqladder_core's inputs straight, with the switch timed as
# dac_ctrl times it at RATE 1 and its default HOLD_CYCLES: TRACK falls on the edge
# before each step and rises HOLD_CYCLES edges after it, and a step comes every
# 8 edges. Between segments a RATE 0 load moves the pair with the switch closed.
HOLD_CYCLES = 5
STEP_EDGES = 8
CARRY_FIRST_STEP = 10e-6  # supplies are up at 1.1 us; the supervisor releases the park 5 to 8 us later
# The low codes are walked down, from code 16 to 0 (design notes, section Low codes
# walked down).
CARRY_JUMP_SETTLE = 2e-6  # a RATE 0 load lands within 2 us (settling row)
CARRY_SEGMENTS = [         # (range bit, codes): the first code, then one step to each next
    (0, list(range(16, -1, -1))),  # gain-1 codes 16 to 0: only the NMOS of the gate holds charge
    (0, [127, 128, 127]),       # gain-1 carry, up and down
    (1, [128, 127, 128]),       # gain-2 carry, down first, the hold's derivation
    (1, [254, 255, 254]),       # gain-2 code 255: only the PMOS holds charge
]


def write_carry():
    period = CLOCK_PERIOD
    edge_up = 1.1e-6
    pairs, track, steps = [(0.0, CARRY_SEGMENTS[0][1][0], CARRY_SEGMENTS[0][0])], [(0, 0), (edge_up, 1)], []
    time = CARRY_FIRST_STEP
    for number, (range_bit, codes) in enumerate(CARRY_SEGMENTS):
        if number:
            pairs.append((time, codes[0], range_bit))   # RATE 0 load, switch closed
            time += CARRY_JUMP_SETTLE
        for code in codes[1:]:
            track += [(time - period, 0), (time + HOLD_CYCLES * period, 1)]
            pairs.append((time, code, range_bit))
            steps.append((time, code, range_bit))
            time += STEP_EDGES * period
    end = time

    def pwl(node, levels):
        points, level = [(0, 0)], 0
        for at, value in levels:
            if value != level:
                points += [(at - EDGE, "{dvdd}" if level else 0), (at, "{dvdd}" if value else 0)]
                level = value
        pairs_text = [f"{at:.6g} {value}" for at, value in points]
        text = "\n+ ".join(" ".join(pairs_text[index:index + 48]) for index in range(0, len(pairs_text), 48))
        return [f"v{node} {node}_drive 0 pwl({text})", f"r{node} {node}_drive {node} 100"]

    lines = ["* typed out by benches/make_stimulus.py for the carry bench, do not edit by hand",
             f"* steps every {STEP_EDGES} clocks of {period * 1e9:.0f} ns, the switch open from one clock"
             f" before each step to {HOLD_CYCLES} after it; run for {end * 1e6:.4g} us",
             "* STEPS (s, code, gain)"]
    lines += [f"* {at:.6g} code {code} gain {range_bit + 1}" for at, code, range_bit in steps]
    lines += ["* POWER-UP, from rest over 1 us, so the run starts with uic",
              f"vdd vdd 0 pwl(0 0 {RAMP_START:.4g} 0 {edge_up:.4g} {{vdd}})",
              f"vdvdd dvdd 0 pwl(0 0 {RAMP_START:.4g} 0 {edge_up:.4g} {{dvdd}})",
              f"vrefsrc vrefsrc 0 pwl(0 0 {RAMP_START:.4g} 0 {edge_up:.4g} 1.2)", "rref vrefsrc vref 2",
              "* REGISTER OUTPUTS"]
    for bit in range(8):
        lines += pwl(f"q{bit}", [(at, (code >> bit) & 1) for at, code, _ in pairs])
    lines += pwl("qrange", [(at, range_bit) for at, _, range_bit in pairs])
    lines += pwl("qtrack", track)
    lines += pwl("qpark_n", [(edge_up, 1)])
    lines.append(f".param carry_end = {end:.6g}")
    Path(__file__).with_name("stimulus").joinpath("carry.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for sequence, settings in SEQUENCES.items():
        write(sequence, **settings)
    write_gate_drive()
    write_carry()
