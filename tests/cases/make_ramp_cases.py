import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VREF = 1.2
DVDD = 1.2
STEP = 5e-9
TAU = 0.1e-6  # output time constant, so a one-LSB step is within 0.5 LSB after TAU ln 2
DELAY = 20e-9  # from the register's outputs to VOUT, longer than any skew of the bits
VECTORS = ["v(vout)", "v(vref)", "v(dvdd)", "v(busy)", "v(xdac.qrange)"] + [f"v(xdac.q{bit})" for bit in range(8)]


def build(events, end, errors=None, glitches=(), skew=0.0, start=(0, 1), step=STEP, hold=None):
    """Register outputs and a first-order VOUT for a sequence of applied pairs.

    events: (time, code, gain, busy); code or gain None keeps the applied pair and
    busy None keeps BUSY. errors: {(code, gain): settled error in LSB}. glitches:
    (time, LSB of the range applied then, width) added to VOUT. skew: the bits
    that rise do so this much later than those that fall. hold: (time before, time
    after, pedestal in LSB) opens the output switch around each step taken while
    BUSY is high, as dac_ctrl does; VOUT then holds its value plus the pedestal, and
    the run carries the switch's control v(xdac.track).
    """
    errors = errors or {}
    time = np.arange(0, end + step / 2, step)
    code = np.full(time.size, start[0])
    gain = np.full(time.size, start[1])
    busy = np.zeros(time.size, dtype=int)
    for moment, new_code, new_gain, new_busy in events:
        after = time >= moment - step / 2
        if new_code is not None:
            code[after] = new_code
        if new_gain is not None:
            gain[after] = new_gain
        if new_busy is not None:
            busy[after] = new_busy

    # bits, the rising ones late by the skew
    signals = {"time": time}
    shift = int(round(skew / step))
    for bit in range(8):
        level = (code >> bit) & 1
        late = level.copy()
        if shift:
            late[shift:] = level[:-shift]
            late = np.where(level < late, level, late)  # a falling bit is not delayed
        signals[f"v(xdac.q{bit})"] = DVDD * late
    signals["v(xdac.qrange)"] = DVDD * (gain - 1)
    signals["v(busy)"] = DVDD * busy
    signals["v(dvdd)"] = np.full(time.size, DVDD)
    signals["v(vref)"] = np.full(time.size, VREF)

    # output, first order towards code x LSB plus the settled error, after the delay
    lsb = VREF * gain / 256
    target = code * lsb + np.array([errors.get((c, g), 0.0) for c, g in zip(code, gain)]) * lsb
    late = int(round(DELAY / step))
    target[late:] = target[:-late].copy()
    track = np.ones(time.size, dtype=int)
    if hold:
        before, after, _ = hold
        for moment, new_code, new_gain, _ in events:
            index = int(np.searchsorted(time, moment - step / 2))
            if (new_code is not None or new_gain is not None) and index > 0 and busy[index - 1]:
                track[(time >= moment - before - step / 2) & (time < moment + after - step / 2)] = 0
    vout = np.empty(time.size)
    vout[0] = target[0]
    decay = math.exp(-step / TAU)
    for index in range(1, time.size):
        if not track[index]:
            vout[index] = vout[index - 1] + (hold[2] * lsb[index] if track[index - 1] else 0)
            continue
        vout[index] = target[index] + (vout[index - 1] - target[index]) * decay
    for moment, size, width in glitches:
        inside = (time >= moment) & (time < moment + width)
        vout[inside] += size * lsb[inside]
    signals["v(vout)"] = vout
    if hold:
        signals["v(xdac.track)"] = DVDD * track
    return signals


def ramp(first, last, gain=1, step=1e-6, lead=0.5e-6, window=2.5e-6, start_time=0.0):
    """Events of one ramp of one code a step from first to last, after a lead-in at first."""
    direction = 1 if last > first else -1
    events = [(start_time, first, gain, 0), (start_time + lead, None, None, 1)]
    moment = start_time + lead
    for code in range(first + direction, last + direction, direction):
        moment += step
        events.append((moment, code, gain, None))
    events.append((moment, None, None, 0))
    return events, moment + window


def write_raw(path, signals):
    """ASCII raw file as ngspice writes it."""
    names = VECTORS
    points = signals["time"].size
    lines = ["Title: made by tests/cases/make_ramp_cases.py", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for index in range(points):
        lines.append(f" {index}\t{signals['time'][index]:.7e}")
        lines += [f"\t{signals[name][index]:.7e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def write_good(path):
    """One ramp from code 20 to 23, settled 0.25 LSB high at code 21."""
    events, end = ramp(20, 23, step=0.6e-6, window=2.2e-6)
    write_raw(path, build(events, end, errors={(21, 1): 0.25}, step=20e-9))


if __name__ == "__main__":
    write_good(HERE / "ramp_good.raw")
