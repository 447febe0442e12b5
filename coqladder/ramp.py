import sys
from dataclasses import dataclass, field

import numpy as np

from coqladder.stress import StressError, read_raw

BITS = 8
CODES = 256
HOLD = 20e-9  # a logic level shorter than this is an edge between two settled values
GUARD = 2e-9  # a held value is read this long before the control edge that ends it
WINDOW = 2.1e-6  # least settling window, longer than the 2 us that a ramp may take to settle
VECTORS = ["v(vout)", "v(vref)", "v(dvdd)", "v(busy)", "v(xdac.qrange)"] + [f"v(xdac.q{bit})" for bit in range(BITS)]
TRACK = "v(xdac.track)"  # the output switch's control, high closing it; read where the run saved it


class RampError(ValueError):
    pass


@dataclass
class Ramp:
    rise: float  # BUSY rising
    fall: float  # BUSY falling
    end: float  # end of the settling window
    start_pair: tuple  # (code, gain) at BUSY rising
    final_pair: tuple
    steps: list = field(default_factory=list)  # (time, code, gain, error in LSB) sampled before each step
    final_error: float = 0.0  # settled output at the window's end, in LSB
    settle: float = 0.0  # s from BUSY falling
    backslide: float = 0.0  # worst move against the ramp's direction, in LSB of the range applied then
    backslide_time: float = 0.0
    held: list = field(default_factory=list)  # (time, pedestal in LSB, impulse in V s) of each held step

    @property
    def track(self):
        return max([abs(step[3]) for step in self.steps] + [abs(self.final_error)])


# SIGNALS

def read_signals(path, vectors=VECTORS, optional=(TRACK,)):
    """Time, the named vectors and those optional vectors that the run saved, from the
    first transient in an ngspice raw file."""
    try:
        plots = read_raw(path)
    except StressError as error:
        raise RampError(str(error)) from None
    transients = [plot for plot in plots if plot[0][0] == "time"]
    if not transients:
        raise RampError(f"{path}: holds no transient (no time scale)")
    names, data = transients[0]
    missing = [name for name in vectors if name not in names]
    if missing:
        raise RampError(f"{path}: lacks {', '.join(missing)}")
    signals = {name: data[:, names.index(name)] for name in ["time"] + list(vectors) + list(optional) if name in names}
    for name, values in signals.items():
        if not np.all(np.isfinite(values)):
            raise RampError(f"{path}: {name} is not finite")
    if signals["time"].size < 2 or np.any(np.diff(signals["time"]) < 0):
        raise RampError(f"{path}: the time scale is not rising")
    return signals


def settled_runs(time, values):
    """Runs of equal values that last at least HOLD, as [first index, last index, value].

    A shorter run is an edge between two settled values (the bits of a carry do not
    cross the threshold at one instant), and the runs on either side of it that hold
    the same value are joined.
    """
    change = np.flatnonzero(np.diff(values) != 0) + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change - 1, [values.size - 1]))
    closes = np.concatenate((time[change], [time[-1]]))
    runs = []
    for first, last, close in zip(starts, ends, closes):
        if close - time[first] < HOLD:
            continue
        if runs and runs[-1][2] == values[first]:
            runs[-1][1] = int(last)
        else:
            runs.append([int(first), int(last), values[first]])
    return runs


def held(size, runs):
    """Each point's settled value: that of the last run begun at or before it."""
    index = np.zeros(size, dtype=int)
    for number, run in enumerate(runs):
        index[run[0]:] = number
    return np.array([run[2] for run in runs])[index]


def edges(time, level, rising):
    """Times at which a logic level read as 0 or 1 rises (or falls)."""
    change = np.flatnonzero(np.diff(level) == (1 if rising else -1)) + 1
    return time[change]


def hold_window(opens, closes, moment, following):
    """The switch's open before a step at moment, its close after it, and the end of the
    step's window: the next change of the applied pair or the next open, whichever is
    first. None unless the switch opens before the step and closes within its window."""
    opened = opens[opens < moment].max(initial=-np.inf)
    closed = closes[closes > moment].min(initial=np.inf)
    finish = min(following, opens[opens > moment].min(initial=np.inf))
    if not (np.isfinite(opened) and closed < finish):
        return None
    return opened, closed, finish


def held_step(time, vout, lsb, opened, closed, end):
    """Pedestal and glitch impulse of one step taken while the output switch was open.

    The old value is VOUT GUARD before the switch's control falls and the new one VOUT at the end of the
    step's window, GUARD before the next edge. The pedestal is VOUT's move from the
    open to GUARD before the switch's control rises, in LSB. The
    impulse is the area of VOUT outside the band between the old and new values, from
    the open to the window's end, in V s.
    """
    opened, end = opened - GUARD, end - GUARD
    old, held_value, new = np.interp([opened, closed - GUARD, end], time, vout)
    span = (time > opened) & (time < end)
    times = np.concatenate(([opened], time[span], [end]))
    path = np.concatenate(([old], vout[span], [new]))
    outside = np.maximum(path - max(old, new), 0) + np.maximum(min(old, new) - path, 0)
    impulse = float(np.sum((outside[1:] + outside[:-1]) / 2 * np.diff(times)))
    return float((held_value - old) / lsb), impulse


# MEASUREMENT

def applied(signals):
    """The run from DVDD's last rise to 90% of its final level, with the settled applied
    code and gain of each point, BUSY, and the stable runs of the pair (code x 2 + gain - 1).
    """
    time = signals["time"]
    dvdd = signals["v(dvdd)"]
    low = np.flatnonzero(dvdd < 0.9 * dvdd[-1])
    begin = low[-1] + 1 if low.size else 0
    if begin >= time.size - 1:
        raise RampError("DVDD never reaches 90% of its final level")
    level = dvdd[begin:] / 2

    code = sum((signals[f"v(xdac.q{bit})"][begin:] > level).astype(int) << bit for bit in range(BITS))
    gain = 1 + (signals["v(xdac.qrange)"][begin:] > level).astype(int)
    busy = (signals["v(busy)"][begin:] > level).astype(int)
    time = time[begin:]
    pairs = settled_runs(time, code * 2 + gain - 1)
    if not pairs:
        raise RampError("the applied code never holds for long enough to be read")
    pair = held(time.size, pairs)
    state = dict(time=time, code=pair // 2, gain=pair % 2 + 1, busy=busy, pairs=pairs,
                 vout=signals["v(vout)"][begin:], vref=signals["v(vref)"][begin:])
    if TRACK in signals:
        state["track"] = (signals[TRACK][begin:] > level).astype(int)
    return state


def measure(signals, expected):
    """Track error, settling and direction of each ramp that BUSY marks."""
    state = applied(signals)
    time, code, gain, busy, pairs = (state[name] for name in ("time", "code", "gain", "busy", "pairs"))
    vout = state["vout"]
    lsb = state["vref"] * gain / CODES
    ideal = code * lsb

    busy_runs = [run for run in settled_runs(time, busy) if run[2] == 1]
    if len(busy_runs) != expected:
        raise RampError(f"BUSY marks {len(busy_runs)} ramps where {expected} were loaded")

    ramps = []
    for first, last, _ in busy_runs:
        if last >= time.size - 1:
            raise RampError(f"the ramp from {time[first] * 1e6:.4g} us has not ended by the end of the run")
        fall = last + 1

        # steps from BUSY rising to its fall, where the last step lands
        steps = [number for number, run in enumerate(pairs)
                 if number > 0 and time[first] < time[run[0]] <= time[fall] + HOLD]
        if not steps:
            raise RampError(f"BUSY rose at {time[first] * 1e6:.4g} us but the applied code never moved")

        # settling window, to the next step, the next BUSY or the end
        ends = [pairs[number - 1][1] for number, run in enumerate(pairs) if time[run[0]] > time[fall] + HOLD]
        ends += [run[0] - 1 for run in busy_runs if run[0] > fall]
        end = min(ends) if ends else time.size - 1
        if time[end] - time[fall] < WINDOW:
            raise RampError(f"the ramp ending at {time[fall] * 1e6:.4g} us has only "
                            f"{(time[end] - time[fall]) * 1e6:.3g} us to settle")

        ramp = Ramp(rise=float(time[first]), fall=float(time[fall]), end=float(time[end]),
                    start_pair=(int(code[first]), int(gain[first])), final_pair=(int(code[end]), int(gain[end])))

        # tracking, on the last point before each step
        for number in steps:
            before = pairs[number - 1][1]
            error = (vout[before] - ideal[before]) / lsb[before]
            ramp.steps.append((float(time[before]), int(code[before]), int(gain[before]), float(error)))
        ramp.final_error = float((vout[end] - ideal[end]) / lsb[end])

        # settling to the window's final value
        span = slice(fall, end + 1)
        outside = np.flatnonzero(np.abs(vout[span] - vout[end]) > 0.5 * lsb[span])
        ramp.settle = float(time[fall + outside[-1]] - time[fall]) if outside.size else 0.0

        # moves against the ramp, from BUSY rising to the window's end
        direction = np.sign(ideal[end] - ideal[first])
        span = slice(first, end + 1)
        path = vout[span]
        if direction > 0:
            slide = np.maximum.accumulate(path) - path
        elif direction < 0:
            slide = path - np.minimum.accumulate(path)
        else:
            slide = np.abs(path - path[0])
        slide = slide / lsb[span]
        worst = int(np.argmax(slide))
        ramp.backslide, ramp.backslide_time = float(slide[worst]), float(time[first + worst])

        # steps held by the output switch: open at the step, closed after it
        if "track" in state:
            opens = edges(time, state["track"], rising=False)
            closes = edges(time, state["track"], rising=True)
            for position, number in enumerate(steps):
                moment = time[pairs[number][0]]
                if state["track"][pairs[number][0]]:
                    continue
                following = time[pairs[steps[position + 1]][0]] if position + 1 < len(steps) else time[end]
                window = hold_window(opens, closes, moment, following)
                if window is None:
                    raise RampError(f"the step at {moment * 1e6:.4g} us is taken while the switch is open, "
                                    "but the switch does not open before it and close after it")
                pedestal, impulse = held_step(time, vout, lsb[pairs[number][0]], *window)
                ramp.held.append((float(moment), pedestal, impulse))
        ramps.append(ramp)
    return ramps


def report(ramps):
    lines = []
    for ramp in ramps:
        (code, gain), (final_code, final_gain) = ramp.start_pair, ramp.final_pair
        worst = max(ramp.steps + [(ramp.end, final_code, final_gain, ramp.final_error)], key=lambda step: abs(step[3]))
        lines += [f"* ramp from code {code} gain {gain} to code {final_code} gain {final_gain}: "
                  f"BUSY {ramp.rise * 1e6:.4g} to {ramp.fall * 1e6:.4g} us, {len(ramp.steps)} steps",
                  f"* worst track {worst[3]:+.4f} LSB before code {worst[1]} gain {worst[2]} left, "
                  f"at {worst[0] * 1e6:.4g} us",
                  f"* worst move against the ramp {ramp.backslide:.4f} LSB at {ramp.backslide_time * 1e6:.4g} us",
                  f"* {len(ramp.held)} of {len(ramp.steps)} steps taken with the output switch open",
                  f"track_lsb = {ramp.track:.6g}",
                  f"settle_us = {ramp.settle * 1e6:.6g}"]
        if ramp.held:
            lines += [f"pedestal_lsb = {max(abs(step[1]) for step in ramp.held):.6g}",
                      f"impulse_nvs = {max(step[2] for step in ramp.held) * 1e9:.6g}"]
    monotonic = all(ramp.backslide <= 0.5 for ramp in ramps)
    lines.append(f"monotonic = {int(monotonic)}")
    return lines


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3 or args[1] != "--ramps" or not args[2].isdigit():
        print("usage: python3 -m coqladder.ramp RAWFILE --ramps COUNT", file=sys.stderr)
        return 2
    try:
        lines = report(measure(read_signals(args[0]), int(args[2])))
    except OSError as error:
        print(f"ramp: cannot read {error.filename} ({error.strerror})", file=sys.stderr)
        return 1
    except RampError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
