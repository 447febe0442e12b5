import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from coqladder.carry import CarryError, measure, report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_carry_cases", CASES / "make_carry_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

COUNT = sum(len(codes) - 1 for _, codes in cases.SEGMENTS)


def figures(lines):
    pairs = [line.split(" = ") for line in lines if " = " in line]
    return {name: float(value) for name, value in pairs}


def run(signals, count=COUNT):
    return measure(signals, count)


# KNOWN ANSWERS

def test_clean_held_steps():
    signals, _ = cases.build(cases.SEGMENTS)
    steps = run(signals)
    assert [(step.old, step.new) for step in steps][:2] == [((0, 1), (1, 1)), ((1, 1), (2, 1))]
    assert max(step.against for step in steps) == pytest.approx(0, abs=1e-6)
    assert max(abs(step.pedestal) for step in steps) == pytest.approx(0, abs=1e-6)
    # BUF is 1 LSB from its new value at the step and decays with TAU until the close
    off = math.exp(-cases.HOLD_CYCLES * cases.PERIOD / cases.TAU)
    assert max(abs(step.buffer) for step in steps) == pytest.approx(off, rel=0.05)


def test_pedestal_against_a_rising_step_counts():
    signals, _ = cases.build(cases.SEGMENTS, pedestal=-0.3)
    steps = run(signals)
    for step in steps:
        assert step.pedestal == pytest.approx(-0.3, abs=1e-3)
        rising = step.new[0] * step.new[1] > step.old[0] * step.old[1]
        assert step.against == pytest.approx(0.3 if rising else 0, abs=1e-3)


def test_spike_against_a_falling_step():
    signals, steps = cases.build(cases.SEGMENTS)
    down = steps[3]  # gain-1 128 to 127
    signals, _ = cases.build(cases.SEGMENTS, glitches=[(down + 200e-9, 0.6, 20e-9)])
    result = {step.time: step for step in run(signals)}
    step = min(result.values(), key=lambda item: abs(item.time - down))
    assert step.old == (128, 1) and step.new == (127, 1)
    assert step.against == pytest.approx(0.6, abs=1e-3)
    # the spike lies wholly above the band between the old and new values
    assert step.impulse == pytest.approx(0.6 * 1.2 / 256 * 20e-9, rel=0.1)


def test_gain_two_lsb():
    signals, steps = cases.build(cases.SEGMENTS)
    up = steps[-2]  # gain-2 254 to 255
    signals, _ = cases.build(cases.SEGMENTS, glitches=[(up + 50e-9, -0.4, 20e-9)])
    step = min(run(signals), key=lambda item: abs(item.time - up))
    assert step.new == (255, 2)
    assert step.against == pytest.approx(0.4, abs=1e-3)


def test_report_names():
    signals, _ = cases.build(cases.SEGMENTS, pedestal=0.1)
    values = figures(report(run(signals)))
    assert list(values) == ["against_lsb", "pedestal_lsb", "impulse_nvs", "buf_close_lsb", "hold_buf_lsb"]
    assert values["pedestal_lsb"] == pytest.approx(0.1, abs=1e-3)


# FAILURES

def test_wrong_step_count_fails():
    signals, _ = cases.build(cases.SEGMENTS)
    with pytest.raises(CarryError, match="steps are taken with the switch open"):
        measure(signals, COUNT + 1)


def test_unheld_step_is_not_counted():
    _, steps = cases.build(cases.SEGMENTS)
    signals, _ = cases.build(cases.SEGMENTS, unheld=[steps[1]])
    with pytest.raises(CarryError, match=f"{COUNT - 1} steps"):
        measure(signals, COUNT)


def test_switch_still_open_at_the_next_step_fails():
    # a hold longer than the step period leaves no close before the next step
    signals, _ = cases.build(cases.SEGMENTS, hold=9 * cases.PERIOD)
    with pytest.raises(CarryError):
        measure(signals, COUNT)


def test_no_gain_two_carry_fails():
    segments = [(1, [0, 1, 2]), (2, [254, 255, 254])]
    signals, _ = cases.build(segments)
    with pytest.raises(CarryError, match="hold is derived"):
        measure(signals, 4)


# COMMAND

def command(*args):
    return subprocess.run([sys.executable, "-m", "coqladder.carry"] + [str(arg) for arg in args],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    signals, _ = cases.build(cases.SEGMENTS, pedestal=0.05)
    path = tmp_path / "carry.raw"
    cases.write_raw(path, signals)
    result = command(path, "--steps", COUNT)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout.splitlines())
    assert values["pedestal_lsb"] == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("damage, words", [
    (lambda text: text[:-3000], "truncated or garbled"),
    (lambda text: text.replace("v(qtrack)", "v(qtrak)"), "lacks v(qtrack)"),
    (lambda text: "", "holds no plot"),
])
def test_damaged_raw_fails(tmp_path, damage, words):
    signals, _ = cases.build(cases.SEGMENTS)
    path = tmp_path / "carry.raw"
    cases.write_raw(path, signals)
    path.write_text(damage(path.read_text()))
    result = command(path, "--steps", COUNT)
    assert result.returncode == 1 and words in result.stderr
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result = command(tmp_path / "absent.raw", "--steps", COUNT)
    assert result.returncode == 1 and "cannot read" in result.stderr
