import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from coqladder.ramp import RampError, measure, read_signals, report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_ramp_cases", CASES / "make_ramp_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

# raw files are not committed, so the generator writes the good case once a session
@pytest.fixture(scope="session")
def good(tmp_path_factory):
    path = tmp_path_factory.mktemp("ramp") / "ramp_good.raw"
    cases.write_good(path)
    return path


SETTLE = cases.DELAY + cases.TAU * math.log(2)  # a one-LSB step to within 0.5 LSB


def run(*args):
    command = [sys.executable, "-m", "coqladder.ramp"] + [str(arg) for arg in args]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return [(name, float(value)) for name, value in pairs]


def one(first, last, gain=1, **options):
    events, end = cases.ramp(first, last, gain)
    return measure(cases.build(events, end, start=(first, gain), **options), 1)[0]


# KNOWN ANSWERS

def test_rising_ramp():
    ramp = one(20, 24, errors={(22, 1): 0.3})
    assert [step[1] for step in ramp.steps] == [20, 21, 22, 23]
    assert [step[3] for step in ramp.steps] == pytest.approx([0, 0, 0.3, 0], abs=1e-3)
    assert ramp.track == pytest.approx(0.3, abs=1e-3)
    assert ramp.settle == pytest.approx(SETTLE, abs=2 * cases.STEP)
    assert ramp.backslide == pytest.approx(0, abs=1e-9)
    assert ramp.start_pair == (20, 1) and ramp.final_pair == (24, 1)


def test_gain_two_reads_its_own_lsb():
    # 0.3 LSB of gain 2 would read 0.6 in gain-1 LSB, and the settling threshold would halve
    ramp = one(20, 24, gain=2, errors={(22, 2): 0.3})
    assert ramp.track == pytest.approx(0.3, abs=1e-3)
    assert ramp.settle == pytest.approx(SETTLE, abs=2 * cases.STEP)


def test_settling_from_busy_falling():
    # the settled error at the final code leaves a 1.4 LSB last step, so 0.5 LSB takes TAU ln 2.8
    ramp = one(30, 27, errors={(27, 1): -0.4})
    assert ramp.settle == pytest.approx(cases.DELAY + cases.TAU * math.log(2.8), abs=2 * cases.STEP)
    assert ramp.final_error == pytest.approx(-0.4, abs=1e-3)
    assert ramp.track == pytest.approx(0.4, abs=1e-3)
    assert ramp.backslide == pytest.approx(0, abs=1e-9)  # every step falls, as the ramp does


def test_worst_step_in_either_order():
    first = one(20, 24, errors={(21, 1): 0.2, (23, 1): -0.6})
    second = one(20, 24, errors={(21, 1): -0.6, (23, 1): 0.2})
    assert first.track == pytest.approx(0.6, abs=1e-3)
    assert second.track == pytest.approx(0.6, abs=1e-3)


def test_carry_with_skewed_bits():
    # bit 7 rises 10 ns after bits 0 to 6 fall, so the bits read code 0 on the way
    plain = one(125, 131)
    skewed = one(125, 131, skew=10e-9)
    assert [step[1] for step in skewed.steps] == [125, 126, 127, 128, 129, 130]
    assert skewed.track == pytest.approx(plain.track, abs=1e-6)


# MONOTONIC

# A spike along the ramp counts too, since VOUT falls back from it.
@pytest.mark.parametrize("first, last, size, against", [
    (20, 24, -0.7, True), (20, 24, -0.3, False), (20, 24, 0.7, True), (20, 24, 0.3, False),
    (30, 26, 0.7, True), (30, 26, 0.3, False), (30, 26, -0.7, True), (30, 26, -0.3, False)])
def test_moves_against_the_ramp(first, last, size, against):
    events, end = cases.ramp(first, last)
    glitch = (events[3][0] + 0.5e-6, size, 50e-9)  # halfway between the second and third step
    ramp = measure(cases.build(events, end, start=(first, 1), glitches=[glitch]), 1)[0]
    assert ramp.backslide == pytest.approx(abs(size), abs=0.01)
    assert (ramp.backslide > 0.5) == against
    against_direction = (size < 0) == (last > first)
    moment = glitch[0] if against_direction else glitch[0] + glitch[2]
    assert ramp.backslide_time == pytest.approx(moment, abs=cases.STEP)


def test_range_swap_in_gain_two_lsb():
    # gain-1 code 126 and gain-2 code 63 give the same output, and a 0.4 LSB dip after
    # the swap is judged in gain-2 LSB (0.8 in gain-1 LSB)
    events = [(0, 126, 1, 0), (0.5e-6, None, None, 1), (1.5e-6, 63, 2, None)]
    moment = 1.5e-6
    for code in range(64, 67):
        moment += 1e-6
        events.append((moment, code, 2, None))
    events.append((moment, None, None, 0))
    signals = cases.build(events, moment + 2.5e-6, start=(126, 1), glitches=[(1.6e-6, -0.4, 50e-9)])
    ramp = measure(signals, 1)[0]
    assert ramp.start_pair == (126, 1) and ramp.final_pair == (66, 2)
    assert ramp.backslide == pytest.approx(0.4, abs=0.01)


def test_two_ramps_each_with_its_own_figures():
    rising, middle = cases.ramp(20, 23)
    falling, end = cases.ramp(23, 21, start_time=middle)
    signals = cases.build(rising + falling, end, start=(20, 1), errors={(22, 1): 0.2})
    ramps = measure(signals, 2)
    assert [ramp.final_pair for ramp in ramps] == [(23, 1), (21, 1)]
    assert len(ramps[0].steps) == 3 and len(ramps[1].steps) == 2


# HELD STEPS

def test_held_steps_give_pedestal_and_impulse():
    # the switch opens 100 ns before each step and closes 500 ns after it; VOUT then
    # falls 0.2 LSB as it opens, which is against the rising ramp
    events, end = cases.ramp(20, 24)
    ramp = measure(cases.build(events, end, start=(20, 1), hold=(100e-9, 500e-9, -0.2), step=1e-9), 1)[0]
    assert len(ramp.held) == len(ramp.steps) == 4
    assert [step[1] for step in ramp.held] == pytest.approx([-0.2] * 4, abs=1e-3)
    # 0.2 LSB below the old value for the 600 ns of each hold
    assert [step[2] for step in ramp.held] == pytest.approx([0.2 * 1.2 / 256 * 600e-9] * 4, rel=0.05)
    assert ramp.backslide == pytest.approx(0.2, abs=0.01)
    values = figures("\n".join(report([ramp])))
    assert ("pedestal_lsb", pytest.approx(0.2, abs=1e-3)) in [(name, value) for name, value in values]


def test_unheld_ramp_prints_no_pedestal():
    events, end = cases.ramp(20, 24)
    ramp = measure(cases.build(events, end, start=(20, 1)), 1)[0]
    assert ramp.held == []
    assert "pedestal_lsb" not in [name for name, _ in figures("\n".join(report([ramp])))]


# COMMAND

def test_command_prints_figures(good):
    result = run(good, "--ramps", 1)
    assert result.returncode == 0, result.stderr
    values = dict(figures(result.stdout))
    assert values["track_lsb"] == pytest.approx(0.25, abs=0.01)
    assert values["monotonic"] == 1
    assert 0 < values["settle_us"] < 0.1


def test_wrong_ramp_count_fails(good):
    result = run(good, "--ramps", 2)
    assert result.returncode == 1 and "1 ramps where 2" in result.stderr
    assert figures(result.stdout) == []


@pytest.mark.parametrize("damage, words", [
    (lambda text: text[:-3000], "truncated or garbled"),
    (lambda text: text.replace("\t2.0000000e-08", "\t2.00x0000e-08", 1), "truncated or garbled"),
    (lambda text: text.replace("v(busy)", "v(bsy)"), "lacks v(busy)"),
    (lambda text: "", "holds no plot"),
])
def test_damaged_raw_fails(tmp_path, good, damage, words):
    path = tmp_path / "damaged.raw"
    path.write_text(damage(good.read_text()))
    result = run(path, "--ramps", 1)
    assert result.returncode == 1, result.stdout
    assert words in result.stderr and figures(result.stdout) == []


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.raw", "--ramps", 1)
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_short_window_fails():
    events, end = cases.ramp(20, 23, window=1.5e-6)
    with pytest.raises(RampError, match="to settle"):
        measure(cases.build(events, end, start=(20, 1)), 1)


def test_unfinished_ramp_fails():
    events, end = cases.ramp(20, 23)
    with pytest.raises(RampError, match="has not ended"):
        measure(cases.build(events[:-1], end, start=(20, 1)), 1)


def test_busy_without_steps_fails():
    events = [(0, 20, 1, 0), (0.5e-6, None, None, 1), (1.5e-6, None, None, 0)]
    with pytest.raises(RampError, match="never moved"):
        measure(cases.build(events, 4e-6, start=(20, 1)), 1)


def test_read_signals_refuses_time_going_back(tmp_path, good):
    text = good.read_text().replace(" 2\t4.0000000e-08", " 2\t0.0000000e+00", 1)
    path = tmp_path / "back.raw"
    path.write_text(text)
    with pytest.raises(RampError):
        read_signals(path)


def test_report_flags_a_move_against_the_ramp():
    events, end = cases.ramp(20, 24)
    ramps = measure(cases.build(events, end, start=(20, 1), glitches=[(2.5e-6, -0.7, 50e-9)]), 1)
    values = figures("\n".join(report(ramps)))
    assert ("monotonic", 0.0) in values
    assert [name for name, _ in values] == ["track_lsb", "settle_us", "monotonic"]
