import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from coqladder.stress import TRUNCATION, measure, read_devices, read_raw, report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECKS = ["known", "order_first", "order_last", "no_mos", "native"]
VOLTS = 1e-9
SECONDS = 1e-12


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every case deck run through ngspice with the kit, output and errors in one log as signoff keeps them."""
    folder = tmp_path_factory.mktemp("stress")
    for path in CASES.iterdir():
        shutil.copy(path, folder)
    init = (KIT_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT_ROOT), PDK="ihp-sg13g2")
    for deck in DECKS:
        with open(folder / f"{deck}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=60)
        text = (folder / f"{deck}.log").read_text()
        assert result.returncode == 0 and "error" not in text.lower(), text[-2000:]
    return folder


def run(*args):
    command = [sys.executable, "-m", "coqladder.stress"] + [str(arg) for arg in args]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def peaks(runs, log, raw):
    devices = read_devices(runs / log)
    return devices, measure(devices, read_raw(runs / raw), raw)


def assert_fails(result, *words):
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert result.stderr.startswith("stress: "), result.stderr  # a message, not a traceback
    for word in words:
        assert word in result.stderr


# KNOWN ANSWERS
# See known.sp for the waveforms.

KNOWN = {
    # device: drain, gate, source, bulk, model, signed vgs at the worst time, that time or None on a plateau
    "n.xp.nsg13_hv_pmos": ("pout", "pgate", "vdd", "vdd", "sg13g2_hv_pmos_psp", -2.9, 2e-6),
    "n.xstage.xn.nsg13_hv_nmos": ("sout", "in", "low", "low", "sg13g2_hv_nmos_psp", 2.3, 3e-6),
    "n.xstage.xk.nsg13_hv_nmos": ("sout", "xstage.inner", "low", "low", "sg13g2_hv_nmos_psp", 1.5, None),
    "n.xlv.nsg13_lv_nmos": ("lvout", "lvgate", "0", "0", "sg13g2_lv_nmos_psp", 1.2, None),
}


def test_listing(runs):
    devices = read_devices(runs / "known.log")
    assert sorted(device.name for device in devices) == sorted(KNOWN)
    for device in devices:
        drain, gate, source, bulk, model, _, _ = KNOWN[device.name]
        assert (device.drain, device.gate, device.source, device.bulk, device.model) == (
            drain, gate, source, bulk, model)


@pytest.mark.parametrize("raw", ["known.raw", "known_ascii.raw"])
def test_known_answers(runs, raw):
    _, found = peaks(runs, "known.log", raw)
    for name, (*_, vgs, time) in KNOWN.items():
        assert found[name][0] == pytest.approx(vgs, abs=VOLTS), name
        if time is not None:
            assert found[name][1] == pytest.approx(time, abs=SECONDS), name


def test_known_command(runs):
    result = run(runs / "known.log", runs / "known.raw")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "vgs_max = 2.9",
        "* worst n.xp.nsg13_hv_pmos (sg13g2_hv_pmos_psp): vgs -2.9 V at 2e-06 s, gate pgate, source vdd",
        "* 4 MOS devices listed",
        "* sg13g2_hv_nmos_psp: 2.3 V on n.xstage.xn.nsg13_hv_nmos at 3e-06 s",
        "* sg13g2_hv_pmos_psp: 2.9 V on n.xp.nsg13_hv_pmos at 2e-06 s",
        "* sg13g2_lv_nmos_psp: 1.2 V on n.xlv.nsg13_lv_nmos at 1e-06 s",
    ]


def test_warning_inside_a_card(runs, tmp_path):
    # ngspice's warning on the long .model cards goes to stderr, which can land inside a device card
    text = (runs / "known.log").read_text()
    assert TRUNCATION in text
    split = tmp_path / "split.log"
    split.write_text(text.replace(" pout pgate ", " pout pg" + TRUNCATION + "ate ", 1))
    assert read_devices(split) == read_devices(runs / "known.log")


# ORDER OF CANDIDATES
# See order_stimuli.spice for the waveforms.

@pytest.mark.parametrize("deck, position", [("order_first", 0), ("order_last", -1)])
def test_worst_in_either_order(runs, deck, position):
    devices, found = peaks(runs, f"{deck}.log", f"{deck}.raw")
    assert devices[position].name == "n.xm1.nsg13_hv_nmos"

    lines = report(devices, found)
    assert lines[0] == "vgs_max = 3.2"
    assert lines[1] == "* worst n.xm1.nsg13_hv_nmos (sg13g2_hv_nmos_psp): vgs 3.2 V at 3e-06 s, gate g1, source 0"
    assert "* sg13g2_hv_pmos_psp: 3.15 V on n.xp1.nsg13_hv_pmos at 2.5e-06 s" in lines

    for name, vgs, time in [("n.xm2.nsg13_hv_nmos", 3.1, 1e-6), ("n.xm3.nsg13_hv_nmos", 2.0, 2e-6),
                            ("n.xp2.nsg13_hv_pmos", -2.5, 1.5e-6)]:
        assert found[name][0] == pytest.approx(vgs, abs=VOLTS), name
        assert found[name][1] == pytest.approx(time, abs=SECONDS), name


def test_worst_over_two_plots(runs):
    # the second run lowers g1 to 3.0 V and raises g2 to 3.3 V
    _, found = peaks(runs, "order_first.log", "order_two_plots.raw")
    for name, vgs, time, plot in [("n.xm1.nsg13_hv_nmos", 3.2, 3e-6, 1), ("n.xm2.nsg13_hv_nmos", 3.3, 1e-6, 2)]:
        assert found[name][0] == pytest.approx(vgs, abs=VOLTS), name
        assert found[name][1:] == (pytest.approx(time, abs=SECONDS), plot), name

    result = run(runs / "order_first.log", runs / "order_two_plots.raw")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == [
        "vgs_max = 3.3",
        "* worst n.xm2.nsg13_hv_nmos (sg13g2_hv_nmos_psp): vgs 3.3 V at 1e-06 s of plot 2, gate g2, source 0",
    ]


# FAILURES

def test_missing_files(runs, tmp_path):
    assert_fails(run(tmp_path / "none.log", runs / "known.raw"), "cannot read", "none.log")
    assert_fails(run(runs / "known.log", tmp_path / "none.raw"), "cannot read", "none.raw")


def test_log_without_listing(runs, tmp_path):
    text = re.sub(r"(?m)^\s*\d+ : .*\n", "", (runs / "known.log").read_text())
    assert "vdd vdd 0 3.3" not in text
    (tmp_path / "run.log").write_text(text)
    assert_fails(run(tmp_path / "run.log", runs / "known.raw"), "no expanded listing")


def test_listing_without_mos(runs):
    assert_fails(run(runs / "no_mos.log", runs / "no_mos.raw"), "no MOS device")


def test_native_mos(runs):
    assert_fails(run(runs / "native.log", runs / "native.raw"), "m1 is a native MOS element")


GARBLED_LISTING = {
    # name: card in known.log, its replacement, expected message
    "three_nodes": (" pout pgate vdd vdd ", " pout pgate vdd ", "lists 3 nodes"),
    "twice": ("n.xstage.xk.nsg13_hv_nmos sout", "n.xp.nsg13_hv_pmos sout", "listed twice"),
    "unknown_model": (" xlv:sg13g2_lv_nmos_psp w=", " xlv:sg13g2_lv_nmos_pspx w=", "no model"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_LISTING))
def test_garbled_listing(runs, tmp_path, case):
    card, replacement, message = GARBLED_LISTING[case]
    text = (runs / "known.log").read_text()
    assert text.count(card) == 1
    (tmp_path / "run.log").write_text(text.replace(card, replacement))
    assert_fails(run(tmp_path / "run.log", runs / "known.raw"), message)


def test_node_missing_from_raw(runs):
    # the deck wrote only v(vdd), v(pgate) and v(in) to this file
    assert_fails(run(runs / "known.log", runs / "known_partial.raw"), "lacks 3 gate or source nodes",
                 "low, lvgate, xstage.inner")


def test_operating_point_raw(runs):
    assert_fails(run(runs / "known.log", runs / "known_op.raw"), "no transient")


def test_log_given_as_raw(runs):
    assert_fails(run(runs / "known.log", runs / "known.log"), "not an ngspice raw file")


@pytest.mark.parametrize("raw", ["known.raw", "known_ascii.raw"])
@pytest.mark.parametrize("fraction", [0.0, 0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.99])
def test_cut_raw(runs, tmp_path, raw, fraction):
    blob = (runs / raw).read_bytes()
    cut = tmp_path / raw
    cut.write_bytes(blob[:int(len(blob) * fraction)])
    assert_fails(run(runs / "known.log", cut))


GARBLED_RAW = {
    # name: pattern in known_ascii.raw, its replacement, expected message
    "time_falls": (r"\n 6\t\S+\n", r"\n 6\t1e-12\n", "rising"),
    "time_nan": (r"\n 6\t\S+\n", r"\n 6\tnan\n", "rising"),
    "gate_nan": (r"(\n 6\t\S+\n\t\S+\n)\t\S+\n", r"\1\tnan\n", "not finite"),
    "word_value": (r"(\n 6\t\S+\n)\t\S+\n", r"\1\tvolts\n", "truncated or garbled"),
    "extra_value": (r"(\n 6\t\S+\n)", r"\1\t0.5\n", "truncated or garbled"),
    "point_index": (r"\n 6\t", r"\n 7\t", "not numbered in order"),
    "variable_count": (r"No\. Variables: (\d+)\n", r"No. Variables: 99\n", "listed as"),
    "point_count": (r"No\. Points: \d+\n", r"No. Points: many\n", "no count"),
    "data_marker": (r"\nValues:\n", r"\nNumbers:\n", "expected 'Binary:' or 'Values:'"),
    "variable_line": (r"\t2\tv\(in\)\tvoltage\n", r"\tv(in)\n", "listed as"),
    "complex": (r"Flags: real\n", r"Flags: complex\n", "not a real transient"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_RAW))
def test_garbled_raw(runs, tmp_path, case):
    pattern, replacement, message = GARBLED_RAW[case]
    text, count = re.subn(pattern, replacement, (runs / "known_ascii.raw").read_text(), count=1)
    assert count == 1
    garbled = tmp_path / f"{case}.raw"
    garbled.write_text(text)
    assert_fails(run(runs / "known.log", garbled), message)


def test_usage(runs):
    assert run(runs / "known.log").returncode == 2
