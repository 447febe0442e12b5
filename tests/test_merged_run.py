import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from merged_run import RunError, figures, merge_twins  # noqa: E402

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = KIT_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

FINGERS = """.subckt fingers D G S VSS
X0 D G S VSS sg13_hv_nmos w=1.2u l=0.6u
C0 D VSS 1f
X1 D G S VSS sg13_hv_nmos w=1.2u l=0.6u
X2 S G D VSS sg13_hv_nmos w=1.2u l=0.6u
X3 D G S VSS sg13_hv_nmos w=2.8u l=0.6u
X4 D G S VSS sg13_hv_nmos w=1.2u l=0.6u
+ delvto=0.01
X5 D G S VSS sg13_hv_nmos w=1.2u l=0.6u m=2
X6 D G S VSS sg13_hv_nmos w=1.2u l=0.6u
.ends fingers
"""


def devices(netlist):
    return [line for line in netlist.splitlines() if line.startswith("X")]


def test_twins_merge_into_the_first():
    merged = devices(merge_twins(FINGERS))
    assert merged[0] == "X0 D G S VSS sg13_hv_nmos w=1.2u l=0.6u m=3"
    assert len(merged) == 5


def test_swapped_nets_other_sizes_own_parameters_and_own_m_stay_apart():
    merged = devices(merge_twins(FINGERS))
    assert "X2 S G D VSS sg13_hv_nmos w=1.2u l=0.6u" in merged
    assert "X3 D G S VSS sg13_hv_nmos w=2.8u l=0.6u" in merged
    assert "X4 D G S VSS sg13_hv_nmos w=1.2u l=0.6u delvto=0.01" in merged
    assert "X5 D G S VSS sg13_hv_nmos w=1.2u l=0.6u m=2" in merged


def test_other_lines_keep_their_place():
    lines = merge_twins(FINGERS).splitlines()
    assert lines[0] == ".subckt fingers D G S VSS"
    assert lines[2] == "C0 D VSS 1f"
    assert lines[-1] == ".ends fingers"


def test_devices_outside_a_subcircuit_are_left_alone():
    text = "X0 a b c d sg13_hv_nmos w=1u l=1u\nX1 a b c d sg13_hv_nmos w=1u l=1u\n"
    assert devices(merge_twins(text)) == devices(text)


def test_cells_cut_short_fail():
    with pytest.raises(RunError):
        merge_twins(FINGERS.replace(".ends fingers\n", ""))


def test_figures_read_as_signoff_prints_them():
    log = "isup = 3.91e-06 from= 2.6e-05 to= 3e-05\nNo. of Data Rows : 321\nvpark_v = 2.59\nx = 1e-3v\n"
    assert figures(log) == [("isup", "3.91e-06"), ("vpark_v", "2.59")]


def test_merged_fingers_carry_the_same_current(tmp_path):
    """Three fingers and their merged device of m = 3 give the kit's same drain current."""
    header = "\n".join([
        "* fingers against their merged device",
        f".lib {KIT_LIB}/cornerMOShv.lib mos_tt",
    ])
    bench = "\n".join([
        "vd d 0 1.5", "vg g 0 2.0",
        "x1 d g 0 0 fingers",
        ".control", "op", "print -i(vd)", ".endc", ".end",
    ])
    init = (KIT_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT_ROOT), PDK="ihp-sg13g2")
    three = "\n".join(FINGERS.splitlines()[:2] + [FINGERS.splitlines()[3], FINGERS.splitlines()[9]]
                      + [".ends fingers"]) + "\n"
    currents = []
    for name, cells in (("apart", three), ("merged", merge_twins(three))):
        (tmp_path / f"{name}.sp").write_text(f"{header}\n{cells}\n{bench}\n")
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, env=environment,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0 and "error" not in done.stdout.lower(), done.stdout[-2000:]
        found = re.search(r"-i\(vd\)\s*=\s*(\S+)", done.stdout)
        assert found, done.stdout[-2000:]
        currents.append(float(found.group(1)))
    assert "m=3" in merge_twins(three)
    assert currents[0] > 1e-5
    assert abs(currents[1] - currents[0]) <= 1e-9 * currents[0]


def test_errors_fail_and_figures_named_error_do_not():
    from merged_run import failures
    log = ("error_lsb = 0.0404\nError: measure final find(AT) : out of interval\n"
           "doAnalyses: TRAN:  Timestep too small; time = 6.5e-06\nERROR: no such vector\n")
    assert failures(log) == ["Error: measure final find(AT) : out of interval",
                             "doAnalyses: TRAN:  Timestep too small; time = 6.5e-06", "ERROR: no such vector"]


def test_a_mismatch_sample_is_known_by_its_kit_libraries():
    from merged_run import is_sample
    sample = ("* ff_cold sample 1\n.lib /kit/cornerMOShv.lib mos_ff_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_ff\n.option seed=1\n")
    corner = ".lib /kit/cornerMOShv.lib mos_ff\n.lib /kit/cornerRES.lib res_bcs\n"
    assert is_sample(sample)
    assert not is_sample(corner)
