#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from coqladder import linearity, ramp, stress  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import make_stimulus  # noqa: E402  (the settling bench's load times)

CONFIG = "signoff/coqladder.toml"
CORNER = "tt"
OUTPUT = ROOT / "doc"
SIZE = (6.4, 3.6)
DPI = 90

# files that each run must leave, and the extra arguments of its signoff sim
RUNS = {
    "linearity": (["sweep_gain1.txt", "sweep_gain2.txt"], []),
    "settling": (["settling.raw"], []),
    "stability": ([f"loop_{point}.txt" for point in (16, 255, 272, 511)], ["--at", "cload=50p"]),
    "startup": (["startup.raw"], []),
    "startup_vref": (["startup_vref.raw"], []),
    "startup_joint": (["startup_joint.raw"], []),
    "supply_events": (["supply_events.raw"], []),
    "ramp": (["ramp.raw"], []),
    "model": ([f"noise_gain{gain}_code{code}.txt" for gain in (1, 2) for code in (128, 255)], ["--samples", "0"]),
}


class PlotError(RuntimeError):
    pass


# RUNS

def run_folder(bench, reuse, run=None):
    """The run folder of BENCH at tt, simulated afresh unless reuse finds its files.

    With run, the folders come from that signoff run (its build/signoff/NAME folder),
    and nothing is simulated.
    """
    files, extra = RUNS[bench]
    out = Path(run).resolve() if run else ROOT / "build" / "plots" / bench

    def found():
        for folder in sorted((out / "spec" / bench).glob(f"{CORNER}*")):
            if all((folder / name).is_file() for name in files):
                return folder
        return None

    if (reuse or run) and found():
        return found()
    if run:
        raise PlotError(f"{bench}: {out} holds no {CORNER} run with {', '.join(files)}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1", "--out", str(out.relative_to(ROOT))]
    print(" ".join(command + extra), flush=True)
    result = subprocess.run(command + extra, cwd=ROOT)
    folder = found()
    if folder is None:
        raise PlotError(f"{bench}: signoff sim exited {result.returncode} and left no {', '.join(files)}")
    return folder


def vector(names, data, name):
    if name not in names:
        raise PlotError(f"raw file lacks {name}")
    return data[:, names.index(name)]


def transient(path):
    plots = [plot for plot in stress.read_raw(path) if plot[0][0] == "time"]
    if not plots:
        raise PlotError(f"{path}: holds no transient")
    return plots[0]


def save(figure, name):
    figure.tight_layout()
    path = OUTPUT / name
    figure.savefig(path, dpi=DPI, metadata={"Description": "made by doc/plot_curves.py"})
    plt.close(figure)
    size = path.stat().st_size
    print(f"{path.relative_to(ROOT)}: {size // 1024} kB")
    if size > 100 * 1024:
        raise PlotError(f"{path.name} is {size // 1024} kB, over 100 kB")


# PLOTS

def plot_linearity(folder):
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for gain in (1, 2):
        result = linearity.analyse(linearity.read_sweep(folder / f"sweep_gain{gain}.txt"))
        inl_axis.plot(result.inl_codes, result.inl, label=f"gain {gain}", linewidth=0.9)
        dnl_axis.plot(result.dnl_codes, result.dnl, label=f"gain {gain}", linewidth=0.9)
    for axis, label in ((inl_axis, "INL (LSB)"), (dnl_axis, "DNL (LSB)")):
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    dnl_axis.set_xlabel("code (endpoint fit over 16 to 255)")
    inl_axis.set_title("INL and DNL, linearity bench, extracted core, tt", fontsize=10)
    save(figure, "linearity_tt.png")


def plot_settling(folder):
    names, data = transient(folder / "settling.raw")
    time, vout = data[:, 0], vector(names, data, "v(vout)")
    band = 0.5 * 1.2 / 256
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    # clock edges of the 64 to 128 and the 64 to 0 loads in gain 1, the second and last loads
    _, edges, _ = make_stimulus.load_times(**make_stimulus.SEQUENCES["settling"])
    for axis, edge, title in ((axes[0], edges[1], "code 64 to 128"), (axes[1], edges[-1], "code 64 to 0")):
        inside = (time >= edge - 0.2e-6) & (time <= edge + 2.5e-6)
        final = np.interp(edge + 4.9e-6, time, vout)
        axis.plot((time[inside] - edge) * 1e6, vout[inside], linewidth=1)
        for level in (final - band, final + band):
            axis.axhline(level, color="grey", linewidth=0.6, linestyle="--")
        axis.set_xlabel("time from the clock edge (us)")
        axis.set_title(title, fontsize=10)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    figure.suptitle("Gain 1 into 20 pF, settling bench, tt; dashed: 0.5 LSB about the final value", fontsize=10)
    save(figure, "settling_tt.png")


def plot_stability(folder):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for point, label in ((16, "gain 1, code 16"), (255, "gain 1, code 255"),
                         (272, "gain 2, code 16"), (511, "gain 2, code 255")):
        table = np.loadtxt(folder / f"loop_{point}.txt", skiprows=1)
        if table.ndim != 2 or table.shape[1] != 3:
            raise PlotError(f"loop_{point}.txt: expected frequency, gain and phase columns")
        gain_axis.semilogx(table[:, 0], table[:, 1], label=label, linewidth=0.9)
        phase_axis.semilogx(table[:, 0], table[:, 2], label=label, linewidth=0.9)
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain_axis.legend(fontsize=7, loc="lower left")
    gain_axis.set_title("Buffer loop gain into 50 pF, stability bench, tt", fontsize=10)
    save(figure, "stability_tt.png")


def plot_windows(path, windows, traces, title, name):
    """Two panels side by side, each a window of the same transient."""
    names, data = transient(path)
    time = data[:, 0]
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] + 1, SIZE[1]), sharey=True)
    for axis, (begin, end, heading) in zip(axes, windows):
        inside = (time >= begin) & (time <= end)
        for vector_name, label in traces:
            axis.plot(time[inside] * 1e6, vector(names, data, vector_name)[inside], label=label, linewidth=1)
        axis.set_title(heading, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="center right")
    figure.suptitle(title, fontsize=10)
    save(figure, name)


def plot_startup(folder):
    plot_windows(folder / "startup.raw", ((0, 40e-6, "VDD first"), (69e-6, 108e-6, "DVDD first")),
                 (("v(vdd)", "VDD"), ("v(dvdd)", "DVDD"), ("v(vout)", "VOUT"), ("v(ready)", "READY")),
                 "Start-up, code 240 in gain 2, startup bench, tt", "startup_tt.png")


def plot_traces(path, traces, title, name):
    names, data = transient(path)
    time = data[:, 0]
    figure, axis = plt.subplots(figsize=SIZE)
    for vector_name, label in traces:
        axis.plot(time * 1e6, vector(names, data, vector_name), label=label, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=8, loc="center right")
    axis.grid(alpha=0.3)
    save(figure, name)


def plot_startup_vref(folder):
    plot_traces(folder / "startup_vref.raw",
                (("v(vdd)", "VDD"), ("v(dvdd)", "DVDD"), ("v(vref)", "VREF"), ("v(vout)", "VOUT"), ("v(ready)", "READY")),
                "Start-up with VREF last, code 240 in gain 2, startup_vref bench, tt", "startup_vref_tt.png")


def plot_startup_joint(folder):
    plot_traces(folder / "startup_joint.raw",
                (("v(vdd)", "VDD"), ("v(vref)", "VREF"), ("v(vout)", "VOUT"), ("v(ready)", "READY")),
                "VDD and VREF rising together, code 240 in gain 2, startup_joint bench, tt", "startup_joint_tt.png")


def plot_supply_events(folder):
    plot_windows(folder / "supply_events.raw", ((15e-6, 33e-6, "VDD dip to 2.0 V"), (32e-6, 55e-6, "VREF lost for 10 us")),
                 (("v(vdd)", "VDD"), ("v(vref)", "VREF"), ("v(vout)", "VOUT"), ("v(ready)", "READY")),
                 "Brown-out and reference loss, code 240 in gain 2, supply_events bench, tt", "supply_events_tt.png")


def plot_ramp(folder):
    state = ramp.applied(ramp.read_signals(folder / "ramp.raw"))
    time = state["time"]
    ideal = state["code"] * state["gain"] * state["vref"] / ramp.CODES
    inside = time >= 14e-6
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time[inside] * 1e6, ideal[inside], label="applied code x VREF x gain / 256",
              linewidth=0.8, color="grey", drawstyle="steps-post")
    axis.plot(time[inside] * 1e6, state["vout"][inside], label="VOUT", linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("DVS ramp: 126 to 128 (rate 1), to 126 (rate 2), to gain-2 64 (rate 1),\n"
                   "output held through each step, ramp bench, tt", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    save(figure, "ramp_tt.png")


def plot_noise(folder):
    figure, axis = plt.subplots(figsize=SIZE)
    for gain in (1, 2):
        for code in (128, 255):
            table = np.loadtxt(folder / f"noise_gain{gain}_code{code}.txt")
            if table.ndim != 2 or table.shape[1] != 2:
                raise PlotError(f"noise_gain{gain}_code{code}.txt: expected frequency and density columns")
            axis.loglog(table[:, 0], table[:, 1] * 1e9, label=f"gain {gain}, code {code}", linewidth=0.9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title("Output noise density from .noise, model bench, tt", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, "noise_tt.png")


def plot_yield():
    figure, (inl_axis, dnl_axis) = plt.subplots(1, 2, figsize=(SIZE[0] + 1, SIZE[1]), sharey=True)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        path = ROOT / "build" / "yield" / corner / "draws.csv"
        if not path.is_file():
            raise PlotError(f"{path.relative_to(ROOT)} is missing; run make yield first")
        table = np.loadtxt(path, delimiter=",", skiprows=1)
        if table.ndim != 2 or table.shape[1] != 3:
            raise PlotError(f"{path.relative_to(ROOT)}: expected INL, DNL and slope-ratio columns")
        inl_axis.hist(table[:, 0], bins=40, range=(0, 0.5), histtype="step", label=corner)
        dnl_axis.hist(table[:, 1], bins=40, range=(0, 0.5), histtype="step", label=corner)
    inl_axis.set_xlabel("peak |INL| (LSB), both ranges")
    dnl_axis.set_xlabel("peak |DNL| (LSB), both ranges")
    inl_axis.set_ylabel("draws")
    for axis in (inl_axis, dnl_axis):
        axis.grid(alpha=0.3)
    dnl_axis.legend(fontsize=8)
    figure.suptitle("Model yield, 1000 draws a corner (make yield); the limit is 0.5 LSB", fontsize=10)
    save(figure, "yield.png")


PLOTS = {"linearity": plot_linearity, "settling": plot_settling, "stability": plot_stability,
         "startup": plot_startup, "startup_vref": plot_startup_vref, "startup_joint": plot_startup_joint,
         "supply_events": plot_supply_events, "ramp": plot_ramp,
         "model": plot_noise, "yield": plot_yield}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=list(PLOTS), help="benches to plot, all by default")
    parser.add_argument("--reuse", action="store_true", help="read earlier runs under build/plots where found")
    parser.add_argument("--run", metavar="DIR", help="read the runs of a signoff run's folder, such as "
                        "build/signoff/coqladder of a CI run, and simulate nothing")
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in PLOTS]
    if unknown:
        parser.error(f"no plot for {', '.join(unknown)}")
    try:
        for bench in args.benches:
            # the yield histogram reads the draws that make yield leaves, not a signoff run
            if bench == "yield":
                plot_yield()
            else:
                PLOTS[bench](run_folder(bench, args.reuse, args.run))
    except (PlotError, linearity.SweepError, ramp.RampError, stress.StressError, OSError, ValueError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
