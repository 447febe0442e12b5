import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coqladder.linearity import SweepError, analyse, check_nodes, read_nodes, read_sweep, slope_ratio

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GOOD = "bow_plus.txt"


def sweep(name):
    return analyse(read_sweep(CASES / name))


def run(*names):
    command = [sys.executable, "-m", "coqladder.linearity"]
    command += [name if name.startswith("--") else str(CASES / name) for name in names]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# KNOWN BOW
# The bow is peak * (k - 16) * (255 - k) / 14280 LSB, which is the peak at codes 135 and 136.

def test_bow_up():
    result = sweep("bow_plus.txt")
    assert result.lsb == pytest.approx(0.0046875, rel=1e-9)
    assert result.inl_at(135) == pytest.approx(0.3, abs=1e-6)
    assert result.inl_at(76) == pytest.approx(0.225630, abs=1e-6)  # 0.3 * 60 * 179 / 14280
    assert result.inl_peak == pytest.approx(0.3, abs=1e-6)
    assert result.inl_code in (135, 136)
    assert result.dnl_at(17) == pytest.approx(0.005, abs=1e-6)  # 0.3 * (272 - 2k) / 14280
    assert result.dnl_at(255) == pytest.approx(-0.005, abs=1e-6)
    assert result.monotonic


def test_bow_down():
    result = sweep("bow_minus.txt")
    assert result.inl_at(135) == pytest.approx(-0.3, abs=1e-6)
    assert result.inl_at(76) == pytest.approx(-0.225630, abs=1e-6)
    assert result.inl_peak == pytest.approx(0.3, abs=1e-6)


def test_codes_below_16_are_left_out():
    # codes 0 to 15 sit on a 0.25 V floor above code 16
    result = sweep("floor.txt")
    assert result.monotonic
    assert result.inl_peak == pytest.approx(0.3, abs=1e-6)
    assert result.dnl_peak == pytest.approx(0.005, abs=1e-6)


# MONOTONICITY

def test_downward_step():
    # code 100 pulled down by 1.5 LSB, so its step is -0.5 LSB
    result = sweep("step_down.txt")
    assert not result.monotonic
    assert result.falling == [100]
    assert result.inl_at(100) == pytest.approx(-1.5, abs=1e-6)
    assert result.dnl_at(100) == pytest.approx(-1.5, abs=1e-6)
    assert result.dnl_at(101) == pytest.approx(1.5, abs=1e-6)


def test_reversed_order_gives_the_same_figures():
    forward = sweep("step_down.txt")
    backward = sweep("step_down_reversed.txt")
    assert np.array_equal(forward.inl, backward.inl)
    assert np.array_equal(forward.dnl, backward.dnl)
    assert backward.monotonic is False
    assert run("step_down_reversed.txt", GOOD).stdout == run("step_down.txt", GOOD).stdout


def test_flat_step_at_first_code_is_not_monotonic():
    result = sweep("flat_17.txt")
    assert not result.monotonic
    assert result.falling == [17]
    assert result.dnl_at(17) == pytest.approx(-1.0, abs=1e-6)


# WORST PICKS

@pytest.mark.parametrize("name, code, value", [
    ("inl_pick_a.txt", 60, 0.4),  # +0.4 at 60, -0.3 at 200
    ("inl_pick_b.txt", 200, 0.4),  # -0.3 at 60, +0.4 at 200
    ("inl_pick_c.txt", 60, -0.4),  # -0.4 at 60, +0.3 at 200
    ("inl_pick_d.txt", 200, -0.4),  # +0.3 at 60, -0.4 at 200
])
def test_inl_peak_is_the_larger_magnitude(name, code, value):
    result = sweep(name)
    assert result.inl_peak == pytest.approx(0.4, abs=1e-6)
    assert result.inl_code == code
    assert result.inl_at(code) == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("name, code, value", [
    ("dnl_pick_a.txt", 60, 0.4),  # +0.4 at 60, -0.3 at 200, -0.1 at 201
    ("dnl_pick_b.txt", 200, 0.4),  # -0.3 at 60, -0.1 at 61, +0.4 at 200
    ("dnl_pick_c.txt", 60, -0.4),  # -0.4 at 60, +0.3 at 200, +0.1 at 201
    ("dnl_pick_d.txt", 200, -0.4),  # +0.3 at 60, +0.1 at 61, -0.4 at 200
])
def test_dnl_peak_is_the_larger_magnitude(name, code, value):
    result = sweep(name)
    assert result.dnl_peak == pytest.approx(0.4, abs=1e-6)
    assert result.dnl_code == code
    assert result.dnl_at(code) == pytest.approx(value, abs=1e-6)


# KNOWN DNL

def test_one_wide_step():
    # code 100 raised by 0.5 LSB, the endpoints untouched
    result = sweep("wide_step.txt")
    assert result.dnl_at(99) == pytest.approx(0.0, abs=1e-6)
    assert result.dnl_at(100) == pytest.approx(0.5, abs=1e-6)
    assert result.dnl_at(101) == pytest.approx(-0.5, abs=1e-6)
    assert result.dnl_at(102) == pytest.approx(0.0, abs=1e-6)
    assert result.inl_at(100) == pytest.approx(0.5, abs=1e-6)
    assert result.dnl_peak == pytest.approx(0.5, abs=1e-6)


def test_one_wide_step_moves_the_endpoint():
    # codes 100 to 255 raised by 0.5 LSB, so the fitted LSB is 239.5 / 239 of the drawn one
    result = sweep("wide_step_shifted.txt")
    assert result.lsb == pytest.approx(0.0046875 * 239.5 / 239, rel=1e-9)
    assert result.dnl_at(100) == pytest.approx(0.496868, abs=1e-6)  # 119 / 239.5
    assert result.dnl_at(50) == pytest.approx(-0.002088, abs=1e-6)  # -0.5 / 239.5
    assert result.inl_at(99) == pytest.approx(-0.173278, abs=1e-6)  # -41.5 / 239.5
    assert result.inl_at(100) == pytest.approx(0.323591, abs=1e-6)  # 77.5 / 239.5
    assert result.inl_code == 100


# SLOPE RATIO

def test_slope_ratio():
    low = read_sweep(CASES / "bow_plus.txt")
    assert slope_ratio(low, read_sweep(CASES / "ratio_gain2.txt")) == pytest.approx(2.0, abs=1e-9)
    assert slope_ratio(low, read_sweep(CASES / "ratio_gain2_error.txt")) == pytest.approx(2.01, abs=1e-9)


def test_command_line_figures():
    done = run("bow_plus.txt", "ratio_gain2_error.txt")
    assert done.returncode == 0
    assert done.stdout.splitlines()[:7] == [
        "inl_lsb = 0.3",
        "inl_lsb = 0.3",
        "dnl_lsb = 0.005",
        "dnl_lsb = 0.005",
        "monotonic = 1",
        "monotonic = 1",
        "slope_ratio = 2.01",
    ]
    assert all(line.startswith("* ") for line in done.stdout.splitlines()[7:])


def test_command_line_single_sweep():
    done = run("bow_minus.txt")
    assert done.returncode == 0
    figures = [line for line in done.stdout.splitlines() if not line.startswith("* ")]
    assert figures == ["inl_lsb = 0.3", "dnl_lsb = 0.005", "monotonic = 1"]


def test_command_line_single_garbled_sweep_fails():
    done = run("truncated.txt")
    assert done.returncode == 1
    assert " = " not in done.stdout


def test_command_line_three_sweeps_is_usage():
    assert run("bow_plus.txt", "bow_plus.txt", "bow_plus.txt").returncode == 2


def test_log_without_transient_fallback_passes():
    done = run("--log", "log_converged.txt", "bow_plus.txt", "ratio_gain2_error.txt")
    assert done.returncode == 0
    assert done.stdout.splitlines()[0] == "inl_lsb = 0.3"


def test_log_with_transient_fallback_fails():
    done = run("--log", "log_transient_fallback.txt", "bow_plus.txt", "ratio_gain2_error.txt")
    assert done.returncode == 1
    assert " = " not in done.stdout
    assert "1 operating point(s) fell back to a transient" in done.stderr


def test_missing_log_fails():
    done = run("--log", "no_such_log.txt", "bow_plus.txt", "ratio_gain2_error.txt")
    assert done.returncode == 1
    assert " = " not in done.stdout


# GARBLED INPUT

BAD = [
    ("truncated.txt", "missing codes 200-255"),
    ("non_numeric.txt", "line 122"),
    ("three_fields.txt", "line 122"),
    ("one_field.txt", "line 122"),
    ("duplicate.txt", "line 258"),
    ("not_a_number.txt", "line 122"),
    ("infinite.txt", "line 122"),
    ("fractional_code.txt", "line 122"),
    ("code_out_of_range.txt", "line 258"),
    ("empty.txt", "no points"),
    ("falling.txt", "not positive"),
    ("flat.txt", "not positive"),
]


@pytest.mark.parametrize("name, message", BAD)
def test_garbled_sweep_raises(name, message):
    with pytest.raises(SweepError, match=message):
        sweep(name)


@pytest.mark.parametrize("name, message", BAD)
def test_garbled_sweep_fails_the_command(name, message):
    for done in (run(name, GOOD), run(GOOD, name)):
        assert done.returncode != 0
        assert "= " not in done.stdout
        assert message in done.stderr


def test_missing_and_blank_files(tmp_path):
    blank = tmp_path / "blank.txt"
    blank.write_text("")
    with pytest.raises(SweepError, match="no points"):
        read_sweep(blank)
    with pytest.raises(SweepError, match="cannot read"):
        read_sweep(tmp_path / "absent.txt")


# BUFFER NODES

def test_clean_nodes_pass():
    nodes = read_nodes(CASES / "nodes_clean.txt")
    assert nodes.vdd == pytest.approx(3.3)
    assert len(nodes.names) == 13
    assert len(nodes.volts) == 512
    check_nodes(nodes)
    low, high = nodes.extremes()
    assert low == (pytest.approx(-0.45), "nk", 1, 0)
    assert high == (pytest.approx(3.75), "pk", 2, 255)


def test_clean_nodes_pass_the_command():
    done = run("--log", "log_converged.txt", "--nodes", "nodes_clean.txt", "bow_plus.txt", "ratio_gain2_error.txt")
    assert done.returncode == 0
    assert done.stdout.splitlines()[0] == "inl_lsb = 0.3"
    assert "* buffer nodes: lowest -0.45 V (nk, gain-1 code 0)" in done.stdout


@pytest.mark.parametrize("name, message", [
    ("nodes_below_vss.txt", "gain-2 code 37: buffer node tail at -43 V lies 43 V below VSS"),
    ("nodes_above_vdd.txt", "gain-1 code 200: buffer node mg at 3.85 V lies 0.55 V above VDD"),
])
def test_node_outside_the_rails_fails(name, message):
    with pytest.raises(SweepError, match=message):
        check_nodes(read_nodes(CASES / name))
    done = run("--nodes", name, "bow_plus.txt", "ratio_gain2_error.txt")
    assert done.returncode == 1
    assert " = " not in done.stdout
    assert message in done.stderr


@pytest.mark.parametrize("name, message", [
    ("no_such_nodes.txt", "cannot read buffer nodes"),
    ("nodes_garbled.txt", "line 302: voltage 'abc' is not a number"),
    ("nodes_short_row.txt", "line 302: expected gain, code and 13 voltages, found 4 fields"),
    ("nodes_missing_code.txt", "gain 2 misses codes 255"),
    ("empty.txt", "no vdd or nodes line"),
])
def test_unreadable_nodes_fail(name, message):
    with pytest.raises(SweepError, match=message):
        read_nodes(CASES / name)
    done = run("--nodes", name, "bow_plus.txt", "ratio_gain2_error.txt")
    assert done.returncode == 1
    assert " = " not in done.stdout
    assert message in done.stderr
