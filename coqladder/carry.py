"""Moves of VOUT against each held step of the carry bench, with the pedestal, the
glitch impulse and BUF's distance from its new value when the output switch closes.

The carry bench drives coqladder_core's register outputs and the output switch's
control straight, as dac_ctrl drives them on a RATE 1 ramp: the switch opens on the
clock edge before each step and closes some edges after it. A pair change taken with
the switch closed is a RATE 0 load between the bench's segments and is not measured.
"""
import sys
from dataclasses import dataclass

import numpy as np

from coqladder.ramp import BITS, CODES, GUARD, RampError, edges, held_step, hold_window, settled_runs
from coqladder.ramp import read_signals as ramp_signals

BUF = "v(xcore.buf)"
VECTORS = ["v(vout)", BUF, "v(vref)", "v(dvdd)", "v(qrange)", "v(qtrack)"] + [f"v(q{bit})" for bit in range(BITS)]
HOLD_PAIR = ((128, 2), (127, 2))  # the step from which the hold is derived: the gain-2 carry down


class CarryError(ValueError):
    pass


@dataclass
class Step:
    time: float  # the applied pair changes
    old: tuple  # (code, gain) before
    new: tuple
    against: float  # largest move against the step's direction, LSB of the new range
    pedestal: float  # VOUT's move while the switch is open, LSB
    impulse: float  # VOUT outside the band between its old and new values, V s
    buffer: float  # BUF at the close minus BUF at the window's end, each read GUARD before its edge, LSB


def read_signals(path):
    """Time and the carry bench's vectors of the first transient in an ngspice raw file."""
    try:
        return ramp_signals(path, VECTORS, ())
    except RampError as error:
        raise CarryError(str(error)) from None


def against_step(path, direction):
    """Largest fall below the running peak (rising step) or rise above the running trough."""
    if direction > 0:
        return float(np.max(np.maximum.accumulate(path) - path))
    return float(np.max(path - np.minimum.accumulate(path)))


def measure(signals, expected):
    """Figures of each step taken with the output switch open."""
    time = signals["time"]
    dvdd = signals["v(dvdd)"]
    low = np.flatnonzero(dvdd < 0.9 * dvdd[-1])
    begin = low[-1] + 1 if low.size else 0
    if begin >= time.size - 1:
        raise CarryError("DVDD never reaches 90% of its final level")
    level = dvdd[begin:] / 2
    time = time[begin:]
    code = sum((signals[f"v(q{bit})"][begin:] > level).astype(int) << bit for bit in range(BITS))
    gain = 1 + (signals["v(qrange)"][begin:] > level).astype(int)
    track = (signals["v(qtrack)"][begin:] > level).astype(int)
    vout, buf, vref = (signals[name][begin:] for name in ("v(vout)", BUF, "v(vref)"))

    pairs = settled_runs(time, code * 2 + gain - 1)
    opens, closes = edges(time, track, rising=False), edges(time, track, rising=True)
    held = [number for number, run in enumerate(pairs) if number > 0 and not track[run[0]]]
    if len(held) != expected:
        raise CarryError(f"{len(held)} steps are taken with the switch open where the bench has {expected}")

    steps = []
    for number in held:
        first = pairs[number][0]
        moment = time[first]
        old = (int(pairs[number - 1][2] // 2), int(pairs[number - 1][2] % 2 + 1))
        new = (int(code[first]), int(gain[first]))
        following = time[pairs[number + 1][0]] if number + 1 < len(pairs) else time[-1]
        window = hold_window(opens, closes, moment, following)
        if window is None:
            raise CarryError(f"the step at {moment * 1e6:.4g} us is not held: the switch must open "
                             "before it and close before the next step")
        opened, closed, finish = window
        lsb = vref[first] * new[1] / CODES
        direction = np.sign(new[0] * new[1] - old[0] * old[1])
        if direction == 0:
            raise CarryError(f"the step at {moment * 1e6:.4g} us does not move the output")
        span = (time >= opened - GUARD) & (time <= finish - GUARD)
        against = against_step(vout[span], direction) / lsb
        pedestal, impulse = held_step(time, vout, lsb, opened, closed, finish)
        buf_close, buf_end = np.interp([closed - GUARD, finish - GUARD], time, buf)
        steps.append(Step(float(moment), old, new, float(against), pedestal, impulse,
                          float((buf_close - buf_end) / lsb)))
    if not any((step.old, step.new) == HOLD_PAIR for step in steps):
        raise CarryError("the bench has no gain-2 step from code 128 to 127, from which the hold is derived")
    return steps


def report(steps):
    lines = [f"* step at {step.time * 1e6:.4g} us, code {step.old[0]} gain {step.old[1]} to code "
             f"{step.new[0]} gain {step.new[1]}: {step.against:.4f} LSB against, pedestal "
             f"{step.pedestal:+.4f} LSB, impulse {step.impulse * 1e9:.4f} nV s, BUF "
             f"{step.buffer:+.4f} LSB off at the close" for step in steps]
    hold = [step for step in steps if (step.old, step.new) == HOLD_PAIR]
    lines += [f"against_lsb = {max(step.against for step in steps):.6g}",
              f"pedestal_lsb = {max(abs(step.pedestal) for step in steps):.6g}",
              f"impulse_nvs = {max(step.impulse for step in steps) * 1e9:.6g}",
              f"buf_close_lsb = {max(abs(step.buffer) for step in steps):.6g}",
              f"hold_buf_lsb = {max(abs(step.buffer) for step in hold):.6g}"]
    return lines


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3 or args[1] != "--steps" or not args[2].isdigit():
        print("usage: python3 -m coqladder.carry RAWFILE --steps COUNT", file=sys.stderr)
        return 2
    try:
        lines = report(measure(read_signals(args[0]), int(args[2])))
    except OSError as error:
        print(f"carry: cannot read {error.filename} ({error.strerror})", file=sys.stderr)
        return 1
    except (CarryError, RampError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
