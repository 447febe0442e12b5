"""Synthetic runs of the carry bench: register outputs, the switch's control, BUF and VOUT.

BUF follows the applied code with one time constant. VOUT follows BUF while the switch
is closed, and holds its value plus a pedestal while it is open, as out_switch does.
"""
import math
from pathlib import Path

import numpy as np

VREF = 1.2
DVDD = 1.2
STEP = 1e-9
PERIOD = 100e-9       # 10 MHz clock
HOLD_CYCLES = 5
STEP_EDGES = 8
TAU = 60e-9           # BUF's time constant; a one-LSB step is 0.0003 LSB off after 500 ns
VECTORS = ["v(vout)", "v(xcore.buf)", "v(vref)", "v(dvdd)", "v(qrange)", "v(qtrack)"] + \
          [f"v(q{bit})" for bit in range(8)]


def schedule(segments, first_step=1e-6, jump_settle=1e-6):
    """Pairs, held steps and the end of a run, as benches/make_stimulus.py lays out the carry bench.

    segments: (gain, codes); the first code is loaded with the switch closed, then one held
    step to each next code, every STEP_EDGES clocks.
    """
    pairs, steps, time = [(0.0, segments[0][1][0], segments[0][0])], [], first_step
    for number, (gain, codes) in enumerate(segments):
        if number:
            pairs.append((time, codes[0], gain))
            time += jump_settle
        for code in codes[1:]:
            pairs.append((time, code, gain))
            steps.append(time)
            time += STEP_EDGES * PERIOD
    return pairs, steps, time


def build(segments, pedestal=0.0, glitches=(), tau=TAU, open_before=PERIOD, hold=HOLD_CYCLES * PERIOD,
          unheld=()):
    """Signals of a run. pedestal: VOUT's move as the switch opens, LSB of the range applied.
    glitches: (time, LSB, width) added to VOUT. unheld: step times at which the switch stays closed.
    """
    pairs, steps, end = schedule(segments)
    time = np.arange(0, end + STEP / 2, STEP)
    code = np.zeros(time.size, dtype=int)
    gain = np.ones(time.size, dtype=int)
    for moment, new_code, new_gain in pairs:
        after = time >= moment - STEP / 2
        code[after], gain[after] = new_code, new_gain
    track = np.ones(time.size, dtype=int)
    for moment in steps:
        if any(abs(moment - other) < STEP for other in unheld):
            continue
        track[(time >= moment - open_before - STEP / 2) & (time < moment + hold - STEP / 2)] = 0

    lsb = VREF * gain / 256
    target = code * lsb
    buf = np.empty(time.size)
    vout = np.empty(time.size)
    buf[0] = vout[0] = target[0]
    decay = math.exp(-STEP / tau)
    for index in range(1, time.size):
        buf[index] = target[index] + (buf[index - 1] - target[index]) * decay
        if track[index]:
            vout[index] = buf[index]
        elif track[index - 1]:
            vout[index] = vout[index - 1] + pedestal * lsb[index]
        else:
            vout[index] = vout[index - 1]
    for moment, size, width in glitches:
        inside = (time >= moment) & (time < moment + width)
        vout[inside] += size * lsb[inside]

    signals = {"time": time, "v(vout)": vout, "v(xcore.buf)": buf,
               "v(vref)": np.full(time.size, VREF), "v(dvdd)": np.full(time.size, DVDD),
               "v(qrange)": DVDD * (gain - 1), "v(qtrack)": DVDD * track}
    for bit in range(8):
        signals[f"v(q{bit})"] = DVDD * ((code >> bit) & 1)
    return signals, steps


# the bench's kinds of step, shortened: low gain-1 codes, both carries in both ranges, gain-2 code 255
SEGMENTS = [(1, [0, 1, 2]), (1, [127, 128, 127]), (2, [128, 127, 128]), (2, [254, 255, 254])]


def write_raw(path, signals):
    """ASCII raw file as ngspice writes it."""
    points = signals["time"].size
    lines = ["Title: made by tests/cases/make_carry_cases.py", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(VECTORS) + 1}", f"No. Points: {points}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(VECTORS, start=1)]
    lines.append("Values:")
    for index in range(points):
        lines.append(f" {index}\t{signals['time'][index]:.9e}")
        lines += [f"\t{signals[name][index]:.9e}" for name in VECTORS]
    Path(path).write_text("\n".join(lines) + "\n")
