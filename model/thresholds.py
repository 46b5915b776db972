"""The model's offset and hysteresis at the input: the comparator's trip run and the preamplifier's gain.

A short command bench beside the model bench. The comparator's ratio moves
these figures alone, so they need no delay fit and no whole-receiver run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import waveform                                        # noqa: E402
from model.bench import COMMON_MODES, BenchError, comparator_trips, kit_cell, preamp   # noqa: E402


def thresholds(rise_trip, fall_trip, gains):
    """Input-referred hysteresis and offset at each common mode, from the comparator's trips over the gain."""
    hysteresis = [(rise_trip - fall_trip) / gain for gain in gains]
    offsets = [(rise_trip + fall_trip) / 2 / gain for gain in gains]
    return {
        "hysteresis_min_mv": 1e3 * min(hysteresis),
        "hysteresis_max_mv": 1e3 * max(hysteresis),
        "offset_mv": 1e3 * max(offsets, key=abs),
        "comparator_hysteresis_mv": 1e3 * (rise_trip - fall_trip),
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ["SIGNOFF_DIR"])
    (work / "load.spice").write_text(kit_cell("sky130_fd_sc_hd__dfxtp_1"))

    gains = [preamp(vcm).gain for vcm in COMMON_MODES]
    rise_trip, fall_trip = comparator_trips(vdd)
    for name, value in thresholds(rise_trip, fall_trip, gains).items():
        print(f"{name} = {value:.5g}")
    print(f"gain_min = {min(gains):.5g}")
    print(f"gain_max = {max(gains):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, ValueError, KeyError, OSError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        sys.exit(1)
