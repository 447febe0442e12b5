import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/logic.sh", "benches/logic", "rtl/dac_ctrl.sv"]


@pytest.fixture
def copy(tmp_path):
    """The logic bench and the RTL in a scratch tree, so that the real sources stay untouched."""
    for name in SOURCES:
        source, target = ROOT / name, tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return tmp_path


def run(tree, path=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([shutil.which("bash"), str(tree / "benches/logic.sh")], env=environment,
                          capture_output=True, text=True, timeout=300)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def figures(result):
    lines = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return {name: int(value) for name, value in lines}


# KNOWN ANSWERS

def test_clean_design_passes(copy):
    result = run(copy)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"failures": 0, "unknowns": 0}


def test_swap_at_an_odd_code_is_counted(copy):
    edit(copy / "rtl/dac_ctrl.sv", "if (!code_odd) begin", "if (code_odd) begin")
    result = run(copy)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "FAIL at" in result.stdout


def test_zero_hold_is_counted(copy):
    edit(copy / "rtl/dac_ctrl.sv", "parameter int HOLD_CYCLES = 5", "parameter int HOLD_CYCLES = 0")
    result = run(copy)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "switch open for 0 cycles after a step, not 5" in result.stdout


def test_unknown_reset_value_is_counted(copy):
    edit(copy / "rtl/dac_ctrl.sv", "range_q      <= 1'b0;   // gain 1", "range_q      <= 1'bx;")
    result = run(copy)
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknowns"] == 2  # range_q and BUSY, which follows it


def test_unknown_switch_reset_is_counted(copy):
    edit(copy / "rtl/dac_ctrl.sv", "track <= 1'b0;\n        else if (!reset_sync_n)",
         "track <= 1'bx;\n        else if (!reset_sync_n)")
    result = run(copy)
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknowns"] == 1  # BUSY ignores track until the release


# CHECKS THAT CANNOT RUN

def test_compile_error_fails(copy):
    with open(copy / "rtl/dac_ctrl.sv", "a") as source:
        source.write("\nmodule broken (\n")
    result = run(copy)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_hold_into_the_next_step_fails_to_build(copy):
    edit(copy / "rtl/dac_ctrl.sv", "parameter int HOLD_CYCLES = 5", "parameter int HOLD_CYCLES = 7")
    result = run(copy)
    assert result.returncode != 0
    assert "HOLD_CYCLES must lie within 0 to 6" in result.stderr
    assert " = " not in result.stdout


def test_missing_bench_summary_fails(copy):
    edit(copy / "benches/logic/dac_ctrl_bench.sv", '$display("failures = %0d", failures);', "")
    result = run(copy)
    assert result.returncode != 0
    assert "failures" in result.stderr


def test_missing_reset_summary_fails(copy):
    edit(copy / "benches/logic/dac_ctrl_reset.sv", '$display("unknowns = %0d", $countones(unknown_bits));', "")
    result = run(copy)
    assert result.returncode != 0
    assert "unknowns" in result.stderr


def test_missing_simulator_fails(copy, tmp_path_factory):
    tools = tmp_path_factory.mktemp("tools")
    for tool in ["mkdir", "grep", "tail", "dirname"]:
        (tools / tool).symlink_to(shutil.which(tool))
    result = run(copy, path=tools)
    assert result.returncode != 0
    assert "missing tool: iverilog" in result.stderr
