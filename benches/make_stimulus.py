#!/usr/bin/env python3
"""Types out the stimuli in benches/stimulus/: register sequences and the switch-gate drive."""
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
    "settling": dict(start=12e-6, window=5e-6, loads=[
        (64, 0), (128, 0), (64, 0), (0, 1), (64, 1), (128, 1), (64, 1)]),
    "supply": dict(start=16e-6, window=5e-6, loads=[(255, 0), (255, 1), (0, 1)]),
    # Each ramp gets 2.3 us after its last step, so that a settling time past 2 us shows.
    # Steps come every 8 x rate clocks, so 6 steps at rate 1 take 4.8 us, 5 at rate 2 take
    # 8 us, and the swap to gain 2 with 7 steps at rate 1 takes 6.4 us.
    "ramp": dict(start=12e-6, window=[2.5e-6, 7.1e-6, 10.3e-6, 8.7e-6], running=True, loads=[
        (125, 0, 0), (131, 0, 1), (126, 0, 2), (70, 1, 1)]),
}


def write(name, start, window, loads, running=False):
    windows = window if isinstance(window, list) else [window] * len(loads)
    data_times = [start + sum(windows[:index]) for index in range(len(loads))]
    clock_times = [time + SETUP for time in data_times]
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
    """Bits of v(code) at the level of the clamp's rail v(vdrv), bit 8 being the range.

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
    Path(__file__).with_name("stimulus").joinpath("gate_drive.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for sequence, settings in SEQUENCES.items():
        write(sequence, **settings)
    write_gate_drive()
