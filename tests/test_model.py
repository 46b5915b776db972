"""Short tests of the model's waveform measurements, fit and figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import waveform                                    # noqa: E402
from model.bench import summary                               # noqa: E402
from model.thresholds import thresholds                       # noqa: E402
from model.receiver import (Comparator, Law, Preamp, Receiver, eye_width,   # noqa: E402
                            fit_law, prbs7)

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["time", "vin", "vout"]


def load(name, stop=5e-9):
    return waveform.read_table(CASES / name, NAMES, stop)


# reading files

def test_known_file_reads():
    table = load("delay_known.txt")
    assert table["time"].size == 10
    assert table["vout"][4] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["delay_truncated.txt", "delay_short.txt",
                                  "delay_garbled.txt", "delay_header.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(waveform.WaveformError):
        load(name)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(empty, NAMES)


# delays

def test_known_delays():
    table = load("delay_known.txt")
    rise = waveform.delay(table["time"], table["vin"], table["vout"], 0.0, 0.9, "rise")
    fall = waveform.delay(table["time"], table["vin"], table["vout"], 0.0, 0.9, "fall", after=2e-9)
    assert rise == pytest.approx(0.55e-9, abs=1e-13)
    assert fall == pytest.approx(0.35e-9, abs=1e-13)


def test_edge_delays_pair_each_edge():
    table = load("delay_known.txt")
    _, delays, edges = waveform.edge_delays(table["time"], table["vin"], table["vout"], 0.0, 0.9, 1e-9)
    assert edges == ["rise", "fall"]
    assert delays == pytest.approx([0.55e-9, 0.35e-9], abs=1e-13)


def test_swapped_edges_fail():
    table = load("delay_swapped.txt")
    with pytest.raises(waveform.WaveformError):
        waveform.delay(table["time"], table["vin"], table["vout"], 0.0, 0.9, "rise")
    with pytest.raises(waveform.WaveformError):
        waveform.edge_delays(table["time"], table["vin"], table["vout"], 0.0, 0.9, 1e-9)


def test_swapped_edges_read_inverted():
    # read as an inverting stage, the swapped file gives the known answer
    table = load("delay_swapped.txt")
    rise = waveform.delay(table["time"], table["vin"], table["vout"], 0.0, 0.9, "rise", invert=True)
    assert rise == pytest.approx(0.55e-9, abs=1e-13)


def test_crossings_direction():
    time = np.linspace(0, 1, 101)
    value = np.sin(2 * np.pi * time)
    assert waveform.crossings(time, value, 0.5, "rise") == pytest.approx([1 / 12], abs=2e-3)
    assert waveform.crossings(time, value, 0.5, "fall") == pytest.approx([5 / 12], abs=2e-3)
    with pytest.raises(waveform.WaveformError):
        waveform.crossings(time, value, 0.5, "up")


# trip points

def test_known_trip_points():
    table = waveform.read_table(CASES / "trip_known.txt", NAMES, 2e-6)
    rise, fall = waveform.trip_points(table["time"], table["vin"], table["vout"], 0.9)
    assert rise == pytest.approx(0.02, abs=1e-6)
    assert fall == pytest.approx(-0.02, abs=1e-6)


def test_swapped_trip_points_fail():
    table = waveform.read_table(CASES / "trip_swapped.txt", NAMES, 2e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.trip_points(table["time"], table["vin"], table["vout"], 0.9)


def test_trip_without_edges_fails():
    table = waveform.read_table(CASES / "trip_known.txt", NAMES, 2e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.trip_points(table["time"], table["vin"], np.zeros_like(table["vin"]), 0.9)


# gain and bandwidth

def test_corner_frequency_of_one_pole():
    frequency = np.logspace(5, 10, 201)
    gain = 2.5 / np.abs(1 + 1j * frequency / 9e8)
    dc, corner = waveform.corner_frequency(frequency, gain)
    assert dc == pytest.approx(2.5, rel=1e-4)
    assert corner == pytest.approx(9e8, rel=5e-3)


def test_corner_frequency_needs_the_fall():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(waveform.WaveformError):
        waveform.corner_frequency(frequency, np.full(21, 2.5))


# the law and the model

def test_law_fit_recovers_its_terms():
    overdrive = np.array([0.01, 0.02, 0.04, 0.08, 0.16, 0.32])
    law = Law(0.2e-9, 0.3e-9 * 0.1 ** 0.6, 0.6)
    fitted = fit_law(overdrive, law.delay(overdrive))
    assert fitted.n == pytest.approx(0.6, rel=1e-3)
    assert fitted.delay(0.1) == pytest.approx(law.delay(0.1), rel=1e-4)


def test_law_fit_refuses_too_few_points():
    with pytest.raises(ValueError):
        fit_law([0.01, 0.02, 0.04], [3e-9, 2e-9, 1e-9])


def test_preamp_step_is_one_pole():
    amplifier = Preamp(2.5, 1e9)
    time = np.arange(0, 3e-9, 0.5e-12)
    out = amplifier.respond(time, np.full(time.size, 0.1), -0.25)
    assert out == pytest.approx(0.25 - 0.5 * np.exp(-time / amplifier.tau), abs=1e-12)


def receiver(rise_t0=0.5e-9, fall_t0=0.5e-9):
    law = Law(0.0, 0.3e-9 * 0.1 ** 0.6, 0.6)
    comparator = Comparator(0.03, -0.03, Law(rise_t0, law.q, law.n), Law(fall_t0, law.q, law.n),
                            0.1e-9, 0.1e-9)
    return Receiver(Preamp(2.5, 1e9), comparator, 0.3e-3)


def test_model_delay_grows_as_the_input_falls():
    model = receiver()
    assert model.delay(0.05, "rise") > model.delay(0.1, "rise") > model.delay(0.4, "rise")


def test_model_edges_stay_apart():
    # a slower falling stage shows on the falling edge alone
    model = receiver(fall_t0=0.7e-9)
    assert model.delay(0.1, "fall") - model.delay(0.1, "rise") == pytest.approx(0.2e-9, abs=1e-12)


def test_model_thresholds_are_input_referred():
    model = receiver()
    assert model.hysteresis == pytest.approx(0.06 / 2.5)
    assert model.offset == pytest.approx(0.0)


def test_eye_of_the_model():
    model = receiver(fall_t0=0.55e-9)
    sample = np.arange(0, 5e-9, 1e-12)
    ber = model.ber(sample, 0.1, prbs7(127), 2.5e-9)
    width = eye_width(sample, ber, 1e-12)
    # the unit less the rise-fall difference and about 2 x 7 sigma of jitter
    assert 2.40e-9 < width < 2.45e-9


def test_prbs7_period():
    bits = prbs7(254)
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:])


# the bench's figures: each worst taken over both orders of unequal values

def entry(rise, fall, measured_rise, measured_fall, hysteresis, offset):
    return {"model_delay": {"rise": rise, "fall": fall},
            "receiver_delay": {"rise": measured_rise, "fall": measured_fall},
            "hysteresis": hysteresis, "offset": offset, "noise": 3e-4,
            "ddj_rise": [0.0, 1e-12], "ddj_fall": [0.0, 3e-12], "eye": 2.4e-9}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_each_worst(order):
    entries = [entry(1.0e-9, 1.1e-9, 1.0e-9, 1.0e-9, 0.020, 0.001),
               entry(1.2e-9, 1.0e-9, 1.0e-9, 1.0e-9, 0.030, -0.002)][::order]
    figures = summary(entries)
    assert figures["delay_error_pct"] == pytest.approx(20.0)
    assert figures["hysteresis_min_mv"] == pytest.approx(20.0)
    assert figures["hysteresis_max_mv"] == pytest.approx(30.0)
    assert figures["offset_mv"] == pytest.approx(-2.0)
    assert figures["tplh_ns"] == pytest.approx(1.2)
    assert figures["tphl_ns"] == pytest.approx(1.1)
    assert figures["dcd_ps"] == pytest.approx(200.0)
    assert figures["ddj_ps"] == pytest.approx(3.0)


# the short thresholds bench: the comparator's trips over each common mode's gain

@pytest.mark.parametrize("order", [1, -1])
def test_thresholds_take_each_worst(order):
    figures = thresholds(0.040, -0.020, [2.0, 3.0][::order])
    assert figures["hysteresis_min_mv"] == pytest.approx(20.0)
    assert figures["hysteresis_max_mv"] == pytest.approx(30.0)
    assert figures["offset_mv"] == pytest.approx(5.0)
    assert figures["comparator_hysteresis_mv"] == pytest.approx(60.0)


def test_thresholds_keep_the_offset_sign():
    figures = thresholds(0.020, -0.040, [2.0, 4.0])
    assert figures["offset_mv"] == pytest.approx(-5.0)
