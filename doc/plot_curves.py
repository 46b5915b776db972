"""Generates doc/trip_points.png, doc/delay_overdrive.png and doc/bathtub.png from fresh runs.

The transistor points are signoff sim runs of the trip and delay benches on
the extracted core; the model curves come from the model bench at each
corner, through model/bathtub.py.
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt                              # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bathtub import CORNERS, read_models              # noqa: E402
from model.receiver import receiver_from                    # noqa: E402

BUILD = ROOT / "build" / "plots"
CONFIG = "signoff/silvar.toml"
# Below the window's upper edge (75 mV at most) the fail-safe holds OUT high
# after a settled state, so the transistor points start above it
AMPLITUDES = (0.075, 0.1, 0.15, 0.2, 0.3, 0.4)


def signoff_sim(bench, corners, settings, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", "6", "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    # signoff sim exits 1 where a row is missed (the delay row at 20 mV, say),
    # so the runs are judged by the figures that each of them printed
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL)


def figures(log):
    """The name = value lines that a bench printed; a run that printed none fails."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?[0-9.eE+-]+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise RuntimeError(f"{log}: no figures")
    return found


def runs(out, bench):
    """Each run's folder name (corner and parameters) with its printed figures."""
    return {folder.name: figures(folder / "run.log") for folder in sorted((out / "spec" / bench).iterdir())
            if (folder / "run.log").exists()}


def trip_plot(models, path):
    out = BUILD / "trip"
    signoff_sim("trip", CORNERS, ["vcm=1.05,1.35"], out)
    found = runs(out, "trip")

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for row, corner in enumerate(CORNERS):
        for column, vcm in enumerate((1.05, 1.35)):
            run = found[f"{corner}_vcm_{vcm:g}"]
            rise, fall = run["trip_rise_mv"], run["trip_fall_mv"]
            model = receiver_from(models[corner], vcm)
            base = row * 2.4 + column * 1.1
            axes.plot([-60, rise, rise, 60], [base, base, base + 0.8, base + 0.8], color=f"C{row}")
            axes.plot([60, fall, fall, -60], [base + 0.8, base + 0.8, base, base], color=f"C{row}")
            model_rise = 1e3 * (model.offset + model.hysteresis / 2)
            model_fall = 1e3 * (model.offset - model.hysteresis / 2)
            axes.plot([model_rise, model_fall], [base + 0.4, base + 0.4], "k|", markersize=9)
            axes.text(62, base + 0.25, f"{corner} {vcm:g} V: {rise - fall:.1f} mV", fontsize=7)
    axes.set_xlim(-60, 100)
    axes.set_yticks([])
    axes.set_xlabel("differential input at the pads (mV)")
    axes.set_title("Trip points: extracted core (lines), model (bars)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def delay_plot(models, path):
    out = BUILD / "delay"
    amplitudes = ",".join(f"{value:g}" for value in AMPLITUDES)
    signoff_sim("delay", ["tt", "ss_hot"], ["vcm=1.05", f"vd={amplitudes}"], out)
    found = runs(out, "delay")

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for number, corner in enumerate(("tt", "ss_hot")):
        model = receiver_from(models[corner], 1.05)
        # the model's curve starts a fifth past its trip point, since near the
        # trip point its decision leaves the simulated span
        start = max(0.018, 1.2 * (abs(model.offset) + model.hysteresis / 2))
        levels = np.geomspace(start, 0.4, 40)
        for edge, marker, name in (("rise", "o", "tplh_ns"), ("fall", "s", "tphl_ns")):
            curve = [model.delay(level, edge) * 1e9 for level in levels]
            axes.semilogx(levels * 1e3, curve, color=f"C{number}", linestyle="-" if edge == "rise" else "--",
                          label=f"model, {corner}, {edge}")
            points = [(level, found[f"{corner}_vcm_1.05_vd_{level:g}"][name]) for level in AMPLITUDES]
            axes.semilogx([level * 1e3 for level, _ in points], [value for _, value in points], marker,
                          color=f"C{number}", fillstyle="none", label=f"extracted, {corner}, {edge}")
    axes.axhline(1.5, color="grey", linewidth=0.8)
    axes.set_xticks([value * 1e3 for value in AMPLITUDES], [f"{value * 1e3:g}" for value in AMPLITUDES])
    axes.minorticks_off()
    axes.set_xlabel("differential input step, each way (mV)")
    axes.set_ylabel("delay (ns)")
    axes.set_title("Delay against input, 1.05 V common mode", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, "model/bathtub.py", "--folder", str(BUILD / "bathtub"),
                    "--plot", "doc/bathtub.png"], cwd=ROOT, check=True)
    models = read_models(BUILD / "bathtub")
    trip_plot(models, ROOT / "doc" / "trip_points.png")
    delay_plot(models, ROOT / "doc" / "delay_overdrive.png")


if __name__ == "__main__":
    main()
