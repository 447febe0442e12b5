import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from coqladder.stress import Kit, StressError, measure, read_devices, read_raw, report, worst

ROOT = Path(__file__).resolve().parents[1]


def _simulated_cases():
    """The raw files are simulation output, so ngspice makes them afresh in a copy of the cases."""
    folder = Path(tempfile.mkdtemp(prefix="coqladder-stress-")) / "stress"
    shutil.copytree(ROOT / "tests" / "cases" / "stress", folder)
    subprocess.run([sys.executable, str(folder / "make_raw.py")], check=True, capture_output=True)
    return folder


CASES = _simulated_cases()
VOLTS = 1e-9
SECONDS = 1e-12


def run(*args):
    command = [sys.executable, "-m", "coqladder.stress"] + [str(arg) for arg in args]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def peaks(raw, *netlists):
    devices = read_devices([CASES / name for name in netlists])
    return {peak.device.name: peak for peak in measure(devices, read_raw(CASES / raw))}


def assert_fails(result, *words):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.startswith("stress: "), result.stderr  # a message, not a traceback
    for word in words:
        assert word in result.stderr


# TWO-LEVEL HIERARCHY
# vdd rises to 3.3 V at 2 us, in1 to 2.9 V at 3 us, the tap of each block to
# 0.5 V at 1 us and back to 0.2 V from 2 us. Each PMOS gate sits at its bias.

HIERARCHY = {
    # device: model, gate, source, signed VGS at the worst time, time or None on a plateau
    "xone.xfirst.xn": ("sg13_hv_nmos", "in1", "xone.tap", 2.7, 3e-6),  # 2.9 - 0.2
    "xone.xfirst.xp": ("sg13_hv_pmos", "xone.xfirst.bias", "vdd", -3.1, 2e-6),  # 0.2 - 3.3
    "xone.xsecond.xn": ("sg13_hv_nmos", "xone.tap", "out1", -0.3, 0.0),
    "xone.xsecond.xp": ("sg13_hv_pmos", "xone.xsecond.bias", "vdd", -2.85, 2e-6),
    "xtwo.xfirst.xn": ("sg13_hv_nmos", "in2", "xtwo.tap", 0.8, None),
    "xtwo.xfirst.xp": ("sg13_hv_pmos", "xtwo.xfirst.bias", "vdd", -2.9, 2e-6),
    "xtwo.xsecond.xn": ("sg13_hv_nmos", "xtwo.tap", "out2", -1.6, None),  # 0.2 - 1.8
    "xtwo.xsecond.xp": ("sg13_hv_pmos", "xtwo.xsecond.bias", "vdd", -2.65, 2e-6),
}


def test_hierarchy_nets():
    devices = read_devices([CASES / "hierarchy.spice"])
    assert [device.name for device in devices] == list(HIERARCHY)
    for device in devices:
        model, gate, source, _, _ = HIERARCHY[device.name]
        assert (device.model, device.gate, device.source) == (model, gate, source)


@pytest.mark.parametrize("raw", ["hierarchy.raw", "hierarchy_ascii.raw"])
def test_hierarchy_each_device(raw):
    found = peaks(raw, "hierarchy.spice")
    for name, (_, _, _, vgs, time) in HIERARCHY.items():
        assert found[name].vgs == pytest.approx(vgs, abs=VOLTS), name
        if time is not None:
            assert found[name].time == pytest.approx(time, abs=SECONDS), name


def test_hierarchy_worst_is_a_pmos():
    found = peaks("hierarchy.raw", "hierarchy.spice")
    top = worst(found.values())
    assert top.device.name == "xone.xfirst.xp"
    assert top.vgs == pytest.approx(-3.1, abs=VOLTS)
    assert top.time == pytest.approx(2e-6, abs=SECONDS)


def test_hierarchy_command():
    result = run(CASES / "hierarchy.raw", CASES / "hierarchy.spice")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "vgs_max = 3.1"
    assert lines[1] == ("* worst xone.xfirst.xp (sg13_hv_pmos): vgs -3.1 V at 2e-06 s, "
                        "gate xone.xfirst.bias, source vdd")
    assert lines[2] == "* 8 devices read"
    assert lines[3:] == [
        "* sg13_hv_nmos: 2.7 V on xone.xfirst.xn at 3e-06 s",
        "* sg13_hv_pmos: 3.1 V on xone.xfirst.xp at 2e-06 s",
    ]
    assert sum(" = " in line for line in lines) == 1


def test_deck_with_includes_and_control():
    # the deck pulls in kit_stubs.spice, which defines the MOS names, and holds a .control section
    result = run(CASES / "hierarchy.raw", CASES / "hierarchy.sp")
    reference = run(CASES / "hierarchy.raw", CASES / "hierarchy.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == reference.stdout


def test_bare_node_names(tmp_path):
    # older ngspice releases write node voltages without v()
    text = (CASES / "hierarchy_ascii.raw").read_text()
    head, values = text.split("Values:\n", 1)
    bare = tmp_path / "bare.raw"
    bare.write_text(head.replace("\tv(", "\t").replace(")\tvoltage", "\tvoltage") + "Values:\n" + values)
    assert "\tv(" not in bare.read_text()
    result = run(bare, CASES / "hierarchy.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "vgs_max = 3.1"


# ORDER OF CANDIDATES
# g1 3.2 V at 3 us, g2 3.1 V at 1 us, g3 2.0 V at 2 us, sp 3.15 V at 2.5 us, sq 2.5 V at 1.5 us

@pytest.mark.parametrize("netlist", ["order_worst_first.spice", "order_worst_last.spice"])
def test_worst_in_either_order(netlist):
    found = peaks("order.raw", netlist)
    top = worst(found.values())
    assert top.device.name == "xm1"
    assert top.vgs == pytest.approx(3.2, abs=VOLTS)
    assert top.time == pytest.approx(3e-6, abs=SECONDS)

    lines = report(list(found.values()))
    assert lines[0] == "vgs_max = 3.2"
    assert "* sg13_hv_nmos: 3.2 V on xm1 at 3e-06 s" in lines
    assert "* sg13_hv_pmos: 3.15 V on xp1 at 2.5e-06 s" in lines

    assert found["xm2"].vgs == pytest.approx(3.1, abs=VOLTS)
    assert found["xm2"].time == pytest.approx(1e-6, abs=SECONDS)
    assert found["xp1"].vgs == pytest.approx(-3.15, abs=VOLTS)
    assert found["xp2"].vgs == pytest.approx(-2.5, abs=VOLTS)
    assert found["xp2"].time == pytest.approx(1.5e-6, abs=SECONDS)


@pytest.mark.parametrize("netlist", ["order_worst_first.spice", "order_worst_last.spice"])
def test_worst_over_two_plots(netlist):
    # the second run lowers g1 to 3.0 V and raises g2 to 3.3 V
    found = peaks("order_two_plots.raw", netlist)
    assert (found["xm1"].vgs, found["xm1"].plot) == (pytest.approx(3.2, abs=VOLTS), 0)
    assert (found["xm2"].vgs, found["xm2"].plot) == (pytest.approx(3.3, abs=VOLTS), 1)
    assert found["xm2"].time == pytest.approx(1e-6, abs=SECONDS)

    result = run(CASES / "order_two_plots.raw", CASES / netlist)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "vgs_max = 3.3"
    assert lines[1] == "* worst xm2 (sg13_hv_nmos): vgs 3.3 V at 1e-06 s of plot 2, gate g2, source 0"


# CONTINUATION LINES AND PARAMETER TAILS

def test_continuation_and_params():
    devices = {device.name: device for device in read_devices([CASES / "continuation.spice"])}
    assert list(devices) == ["xd1.xm1", "xd1.xm2", "xd2.xm1", "xd2.xm2"]
    assert (devices["xd1.xm1"].gate, devices["xd1.xm1"].source) == ("a", "0")
    assert (devices["xd1.xm2"].gate, devices["xd1.xm2"].source) == ("xd1.high", "0")
    assert (devices["xd2.xm1"].gate, devices["xd2.xm1"].source) == ("b", "0")  # VSS on gnd
    assert (devices["xd2.xm2"].gate, devices["xd2.xm2"].source) == ("xd2.high", "0")

    found = peaks("continuation.raw", "continuation.spice")
    assert found["xd1.xm2"].vgs == pytest.approx(2.4, abs=VOLTS)
    assert found["xd1.xm2"].time == pytest.approx(1e-6, abs=SECONDS)
    assert found["xd2.xm1"].vgs == pytest.approx(2.2, abs=VOLTS)
    assert found["xd1.xm1"].vgs == pytest.approx(1.9, abs=VOLTS)
    assert found["xd2.xm2"].vgs == pytest.approx(1.2, abs=VOLTS)
    assert worst(found.values()).device.name == "xd1.xm2"


# KIT STANDARD CELL
# The cell's transistors come from the kit library, net1 from the stand-in that made the raw file.

def test_standard_cell_from_kit():
    devices = {device.name: device for device in read_devices([CASES / "stdcell.spice"])}
    assert {name: (device.model, device.gate, device.source) for name, device in devices.items()} == {
        "xbuf.xn0": ("sg13_lv_nmos", "a", "0"),
        "xbuf.xn1": ("sg13_lv_nmos", "xbuf.net1", "0"),
        "xbuf.xp1": ("sg13_lv_pmos", "xbuf.net1", "dvdd"),
        "xbuf.xp0": ("sg13_lv_pmos", "a", "dvdd"),
    }

    found = peaks("stdcell.raw", "stdcell.spice")
    assert found["xbuf.xn0"].vgs == pytest.approx(1.3, abs=VOLTS)
    assert found["xbuf.xn0"].time == pytest.approx(1e-6, abs=SECONDS)
    assert found["xbuf.xn1"].vgs == pytest.approx(1.25, abs=VOLTS)
    assert found["xbuf.xn1"].time == pytest.approx(3e-6, abs=SECONDS)
    assert found["xbuf.xp1"].vgs == pytest.approx(-1.1, abs=VOLTS)  # 0.1 - 1.2
    assert found["xbuf.xp0"].vgs == pytest.approx(-1.2, abs=VOLTS)


def test_kit_lookup_without_pdk_root():
    with pytest.raises(StressError, match="PDK_ROOT"):
        read_devices([CASES / "stdcell.spice"], Kit(None))


# FAILURES

def test_missing_net():
    result = run(CASES / "hierarchy_missing.raw", CASES / "hierarchy.spice")
    assert_fails(result, "xone.tap")


@pytest.mark.parametrize("raw", ["hierarchy_truncated.raw", "hierarchy_ascii_truncated.raw"])
def test_truncated_raw(raw):
    assert_fails(run(CASES / raw, CASES / "hierarchy.spice"), "truncated")


@pytest.mark.parametrize("raw", ["hierarchy.raw", "hierarchy_ascii.raw"])
@pytest.mark.parametrize("fraction", [0.0, 0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.99])
def test_cut_raw(tmp_path, raw, fraction):
    blob = (CASES / raw).read_bytes()
    cut = tmp_path / raw
    cut.write_bytes(blob[:int(len(blob) * fraction)])
    assert_fails(run(cut, CASES / "hierarchy.spice"))


GARBLED_RAW = {
    # name: pattern in hierarchy_ascii.raw, its replacement, expected message
    "time_falls": (r"\n 6\t\S+\n", r"\n 6\t1e-12\n", "rising"),
    "time_nan": (r"\n 6\t\S+\n", r"\n 6\tnan\n", "rising"),
    "word_value": (r"\n 6\t\S+\n", r"\n 6\tvolts\n", "not a number"),
    "point_index": (r"\n 6\t(\S+)\n", r"\n 7\t\1\n", "malformed"),
    "variable_count": (r"No\. Variables: 12\n", r"No. Variables: 13\n", "listed as"),
    "point_count": (r"No\. Points: \d+\n", r"No. Points: many\n", "not a count"),
    "data_marker": (r"\nValues:\n", r"\nNumbers:\n", "expected 'Binary:' or 'Values:'"),
    "variable_line": (r"\t6\tv\(xone\.tap\)\tvoltage\n", r"\tv(xone.tap)\n", "listed as"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_RAW))
def test_garbled_raw(tmp_path, case):
    pattern, replacement, message = GARBLED_RAW[case]
    text, count = re.subn(pattern, replacement, (CASES / "hierarchy_ascii.raw").read_text())
    assert count == 1
    garbled = tmp_path / f"{case}.raw"
    garbled.write_text(text)
    assert_fails(run(garbled, CASES / "hierarchy.spice"), message)


def test_operating_point_raw():
    assert_fails(run(CASES / "operating_point.raw", CASES / "hierarchy.spice"), "no transient")


def test_netlist_given_as_raw():
    assert_fails(run(CASES / "hierarchy.spice", CASES / "hierarchy.spice"), "not an ngspice raw file")


def test_unknown_subckt():
    assert_fails(run(CASES / "hierarchy.raw", CASES / "unknown_subckt.spice"), "nosuch_cell")


def test_no_devices():
    assert_fails(run(CASES / "order.raw", CASES / "order_stimuli.spice"), "no MOS devices")


GARBLED = {
    "garbled_pins.spice": "4 pins",
    "garbled_brace.spice": "unclosed",
    "garbled_parameter_order.spice": "among the parameters",
    "garbled_continuation.spice": "continuation",
    "garbled_ends.spice": ".ends outside",
    "garbled_unclosed.spice": "no .ends",
    "garbled_ports.spice": "has 2 ports",
    "garbled_line.spice": "cannot read",
    "garbled_ends_name.spice": "does not close",
    "garbled_include.spice": "does not exist",
}


@pytest.mark.parametrize("netlist", sorted(GARBLED))
def test_garbled_netlist(netlist):
    assert_fails(run(CASES / "order.raw", CASES / netlist), netlist, GARBLED[netlist])


def test_usage():
    assert run(CASES / "order.raw").returncode == 2
