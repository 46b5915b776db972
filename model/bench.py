"""The model bench: block runs at one corner, the fit, and the model against the whole receiver.

signoff runs it once a corner with the corner's models in $SIGNOFF_HEADER and
the cells in $SIGNOFF_NETLIST, and every deck and result stays in $SIGNOFF_DIR.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import waveform                              # noqa: E402
from model.receiver import Comparator, Preamp, Receiver, eye_width, fit_law, prbs7   # noqa: E402

ROOT = Path.cwd()
DECKS = Path(__file__).resolve().parent / "decks"
COMMON_MODES = (1.05, 1.35)
VD = 0.1
UNIT = 2.5e-9
PATTERN_START = 10e-9
# overdrives of comp_step above the trip point
OVERDRIVES = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32)
STEP_HOLD = 8e-9
STEP_EDGE = 20e-12
PATTERN_BITS = 48


class BenchError(RuntimeError):
    pass


def kit_cell(name):
    """The kit's SPICE of one standard cell, for the flip-flop that loads OUT."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise BenchError(f"{name} not in {library}")
    return match.group(0) + "\n"


def simulate(name, params, outputs, stop=None):
    """Run model/decks/NAME.sp with the corner's header and cells; read its wrdata file."""
    work = Path(os.environ["SIGNOFF_DIR"])
    tag = name + "".join(f"_{key}_{value:g}" for key, value in sorted(params.items()) if key == "vcm")
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    result = f"{name}.txt"
    deck = [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {work / 'load.spice'}"]
    deck += [f".param {key}={value:.6g}" for key, value in params.items()]
    body = body.replace("$ROOT", str(ROOT)).replace(f"wrdata {result}", f"wrdata {tag}.txt")
    (work / f"{tag}.sp").write_text("\n".join(deck) + "\n" + body)
    (work / f"{tag}.txt").unlink(missing_ok=True)

    run = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{tag}.log").write_text(run.stdout + run.stderr)
    # a failed operating point alone is let through: each deck settles for
    # nanoseconds from its transient start before the first measured edge
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.search(r"^\s*error|interrupted|timestep too small|aborted", line, re.I)]
    if run.returncode != 0 or errors:
        raise BenchError(f"{tag}: ngspice exit {run.returncode}; " + "; ".join(errors[:3]))
    return waveform.read_table(work / f"{tag}.txt", outputs, stop)


def step_source(settled, rise_levels, fall_levels):
    """Each overdrive's rising step from -settled, then its falling step from +settled."""
    points, time = [(0.0, -settled)], 0.0
    for rise, fall in zip(rise_levels, fall_levels):
        for level in (rise, settled, fall, -settled):
            time += STEP_HOLD
            points += [(time, points[-1][1]), (time + STEP_EDGE, level)]
    text = "vstep drive 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")\n"
    return text, time + STEP_HOLD


def comparator_trips(vdd):
    """The comparator's own trip points, from a slow triangle about VCMREF."""
    trip = simulate("comp_trip", {}, ["time", "vin", "vout"], 2.9e-6)
    return waveform.trip_points(trip["time"], trip["vin"], trip["vout"], vdd / 2)


def comparator(vdd, settled):
    """Trip points, then the delay law of each edge from steps that start where the preamplifier settles."""
    half = vdd / 2
    work = Path(os.environ["SIGNOFF_DIR"])
    rise_trip, fall_trip = comparator_trips(vdd)

    rise_levels = [rise_trip + v for v in OVERDRIVES]
    fall_levels = [fall_trip - v for v in OVERDRIVES]
    text, stop = step_source(settled, rise_levels, fall_levels)
    (work / "step.inc").write_text(text)
    step = simulate("comp_step", {"stop": stop}, ["time", "vin", "vdec", "vout"], stop)

    law_points = {"rise": [], "fall": []}
    buffer = {"rise": [], "fall": []}
    for k, overdrive in enumerate(OVERDRIVES):
        for edge, start, trip_level in (("rise", (4 * k + 1) * STEP_HOLD, rise_trip),
                                        ("fall", (4 * k + 3) * STEP_HOLD, fall_trip)):
            begin = waveform.first_crossing(step["time"], step["vin"], trip_level, edge,
                                            start - 1e-9, start + 1e-9)
            decision = waveform.first_crossing(step["time"], step["vdec"], half, edge,
                                               begin, start + STEP_HOLD)
            out = waveform.first_crossing(step["time"], step["vout"], half, edge,
                                          decision, start + STEP_HOLD)
            law_points[edge].append((overdrive, decision - begin))
            buffer[edge].append(out - decision)
    laws = {edge: fit_law(*zip(*points)) for edge, points in law_points.items()}
    block = Comparator(rise_trip, fall_trip, laws["rise"], laws["fall"],
                       float(np.mean(buffer["rise"])), float(np.mean(buffer["fall"])))
    return block, law_points, buffer


def preamp(vcm):
    ac = simulate("preamp_ac", {"vcm": vcm}, ["frequency", "gain"])
    gain, bandwidth = waveform.corner_frequency(ac["frequency"], ac["gain"])
    return Preamp(gain, bandwidth)


def noise(vcm, gain):
    density = simulate("preamp_noise", {"vcm": vcm}, ["frequency", "density"])
    power = np.trapezoid(density["density"] ** 2, density["frequency"])
    return float(np.sqrt(power)) / gain


def pattern_source(bits, edge=100e-12):
    points = [(0.0, -1.0)]
    for k, bit in enumerate(bits):
        level = 1.0 if bit else -1.0
        start = PATTERN_START + k * UNIT
        points += [(start, points[-1][1]), (start + edge, level)]
    return "vpat sig 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")\n"


def pattern_spread(vcm, block):
    """Crossing times of the preamplifier's output through the trip points, less each edge's mean."""
    work = Path(os.environ["SIGNOFF_DIR"])
    (work / "pattern.inc").write_text(pattern_source(prbs7(PATTERN_BITS)))
    run = simulate("preamp_pattern", {"vcm": vcm}, ["time", "vin", "vpre"], 132e-9)
    spread = {}
    for edge, level in (("rise", block.rise_trip), ("fall", block.fall_trip)):
        starts = waveform.crossings(run["time"], run["vin"], 0.0, edge)
        starts = starts[starts > PATTERN_START - 1e-9]
        delays = np.array([waveform.first_crossing(run["time"], run["vpre"], level, edge, t, t + UNIT)
                           - t for t in starts])
        spread[edge] = delays - delays.mean()
    return spread


def receiver_delays(vcm, vdd):
    run = simulate("receiver_delay", {"vcm": vcm}, ["time", "vin", "vout"], 70e-9)
    rise = waveform.delay(run["time"], run["vin"], run["vout"], 0.0, vdd / 2, "rise", after=20e-9)
    fall = waveform.delay(run["time"], run["vin"], run["vout"], 0.0, vdd / 2, "fall", after=45e-9)
    return rise, fall


def summary(entries):
    """The bench's figures from the model's results at each common mode."""
    delays = [(entry["model_delay"][edge], entry["receiver_delay"][edge])
              for entry in entries for edge in ("rise", "fall")]
    hysteresis = [entry["hysteresis"] for entry in entries]
    offsets = [entry["offset"] for entry in entries]
    return {
        "delay_error_pct": max(abs(model - measured) / measured * 100 for model, measured in delays),
        "hysteresis_min_mv": 1e3 * min(hysteresis),
        "hysteresis_max_mv": 1e3 * max(hysteresis),
        "offset_mv": 1e3 * max(offsets, key=abs),
        "noise_mv": 1e3 * max(entry["noise"] for entry in entries),
        "tplh_ns": 1e9 * max(entry["model_delay"]["rise"] for entry in entries),
        "tphl_ns": 1e9 * max(entry["model_delay"]["fall"] for entry in entries),
        "dcd_ps": 1e12 * max(abs(entry["model_delay"]["rise"] - entry["model_delay"]["fall"])
                             for entry in entries),
        "ddj_ps": 1e12 * max(np.ptp(entry[key]) for entry in entries for key in ("ddj_rise", "ddj_fall")),
        "eye_ps": 1e12 * min(entry["eye"] for entry in entries),
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ["SIGNOFF_DIR"])
    (work / "load.spice").write_text(kit_cell("sky130_fd_sc_hd__dfxtp_1"))

    # blocks
    amplifiers = {vcm: preamp(vcm) for vcm in COMMON_MODES}
    settled = VD * np.mean([amplifier.gain for amplifier in amplifiers.values()])
    block, law_points, buffer = comparator(vdd, settled)
    results = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
               "comparator": {"rise_trip": block.rise_trip, "fall_trip": block.fall_trip,
                              "rise": vars(block.rise), "fall": vars(block.fall),
                              "buffer_rise": block.buffer_rise, "buffer_fall": block.buffer_fall,
                              "law_points": law_points, "buffer": buffer},
               "common_modes": {}}

    for vcm in COMMON_MODES:
        amplifier = amplifiers[vcm]
        spread = pattern_spread(vcm, block)
        model = Receiver(amplifier, block, noise(vcm, amplifier.gain), spread["rise"], spread["fall"])

        # the model, then the whole receiver that it is judged against
        predicted = {edge: model.delay(VD, edge) for edge in ("rise", "fall")}
        sample = np.arange(0, 2 * UNIT, 1e-12)
        eye = eye_width(sample, model.ber(sample, VD, prbs7(127), UNIT), 1e-12)
        measured = dict(zip(("rise", "fall"), receiver_delays(vcm, vdd)))

        results["common_modes"][f"{vcm:g}"] = {
            "gain": amplifier.gain, "bandwidth": amplifier.bandwidth, "noise": model.noise,
            "offset": model.offset, "hysteresis": model.hysteresis,
            "ddj_rise": list(spread["rise"]), "ddj_fall": list(spread["fall"]),
            "model_delay": predicted, "receiver_delay": measured, "eye": eye,
            "jitter": {edge: model.jitter(VD, edge) for edge in ("rise", "fall")}}

    (work / "model.json").write_text(json.dumps(results, indent=1))
    for name, value in summary(list(results["common_modes"].values())).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
