"""BER against the sampling instant at 100 mV and 400 Mb/s, from the model at each corner.

Runs the model bench with signoff at every corner (on the extracted core
where the configuration draws it), then evaluates the model alone.
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.receiver import eye_width, prbs7, receiver_from   # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COMMON_MODES = (1.05, 1.35)
VD = 0.1
UNIT = 2.5e-9
TARGET = 1e-12


def run_models(folder, config):
    """The model bench at every corner, five at a time, into folder/runs."""
    log = folder / "model.log"
    with open(log, "w") as handle:
        status = subprocess.run(["signoff", "sim", config, "model", "--corner", ",".join(CORNERS),
                                 "-j", "5", "--out", str(folder / "runs")],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RuntimeError(f"the model bench failed, see {log}")
    return read_models(folder)


def read_models(folder):
    return {corner: json.loads((folder / "runs/spec/model" / corner / "model.json").read_text())
            for corner in CORNERS}


def bathtub(results, vcm, sample):
    model = receiver_from(results, vcm)
    ber = model.ber(sample, VD, prbs7(127), UNIT)
    return model, ber


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/silvar.toml")
    parser.add_argument("--folder", default="build/bathtub", type=Path)
    parser.add_argument("--plot", default=None, type=Path, help="PNG to write (default FOLDER/bathtub.png)")
    parser.add_argument("--reuse", action="store_true", help="read the model runs already in FOLDER")
    arguments = parser.parse_args()
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)

    runs = read_models(folder) if arguments.reuse else run_models(folder, arguments.config)

    sample = np.arange(0, 2 * UNIT, 1e-12)
    curves, rows = {}, []
    for corner in CORNERS:
        for vcm in COMMON_MODES:
            model, ber = bathtub(runs[corner], vcm, sample)
            width = eye_width(sample, ber, TARGET)
            open_at = sample[ber <= TARGET]
            curves[corner, vcm] = (ber, width)
            rows.append((corner, vcm, model.delay(VD, "rise"), model.delay(VD, "fall"),
                         max(model.jitter(VD, "rise"), model.jitter(VD, "fall")),
                         open_at.min(), open_at.max(), width))

    print("BER against the sampling instant from the model, 100 mV, 400 Mb/s, PRBS7")
    print("sampling instant from the start of the input bit at the pads")
    print(f"{'corner':8} {'vcm':>5} {'tplh ns':>8} {'tphl ns':>8} {'jitter ps':>10} "
          f"{'open from ns':>13} {'to ns':>7} {'eye ps':>7}")
    for corner, vcm, rise, fall, jitter, start, end, width in rows:
        print(f"{corner:8} {vcm:5.2f} {rise * 1e9:8.3f} {fall * 1e9:8.3f} {jitter * 1e12:10.2f} "
              f"{start * 1e9:13.3f} {end * 1e9:7.3f} {width * 1e12:7.0f}")
    worst = min(curves, key=lambda key: curves[key][1])
    typical = min(((corner, vcm) for corner, vcm in curves if corner == "tt"), key=lambda key: curves[key][1])
    print(f"eye width at BER {TARGET:g}: {curves[typical][1] * 1e12:.0f} ps at tt ({typical[1]:g} V), "
          f"{curves[worst][1] * 1e12:.0f} ps at the worst corner, {worst[0]} ({worst[1]:g} V)")

    plot(arguments.plot or folder / "bathtub.png", sample, curves, [typical, worst])


def plot(path, sample, curves, keys):
    """The whole bit, and each wall of the bathtub drawn out, since the jitter is under a picosecond."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure = plt.figure(figsize=(7, 5), dpi=90)
    whole = figure.add_subplot(2, 1, 1)
    walls = [figure.add_subplot(2, 2, 3), figure.add_subplot(2, 2, 4)]
    for (corner, vcm), style in zip(keys, ("-", "--")):
        ber, width = curves[corner, vcm]
        label = f"{corner}, {vcm:g} V: eye {width * 1e12:.0f} ps at 1e-12"
        whole.semilogy(sample * 1e9, np.clip(ber, 1e-18, 1), style, label=label)
        open_at = sample[ber <= TARGET]
        for axes, edge in zip(walls, (open_at.min(), open_at.max())):
            near = np.abs(sample - edge) < 12e-12
            axes.semilogy((sample[near] - edge) * 1e12, np.clip(ber[near], 1e-18, 1), style,
                          label=f"{corner}, {vcm:g} V")
    for axes in [whole] + walls:
        axes.axhline(TARGET, color="grey", linewidth=0.8)
        axes.set_ylim(1e-18, 1)
        axes.set_ylabel("BER")
    whole.set_xlabel("sampling instant from the input bit's start (ns)")
    whole.legend(fontsize=8, loc="upper center")
    whole.set_title("Model, 100 mV, 400 Mb/s, PRBS7, from the block runs on the extracted core", fontsize=10)
    walls[0].set_xlabel("ps from the left edge of the eye")
    walls[1].set_xlabel("ps from the right edge of the eye")
    walls[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    print(f"plot: {path}")


if __name__ == "__main__":
    main()
