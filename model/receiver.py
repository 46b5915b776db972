"""Behavioural model of the Silvar receiver, from the figures of its blocks."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import curve_fit
from scipy.signal import lfilter
from scipy.special import erfc

STEP = 0.5e-12


@dataclass
class Law:
    """Delay of the comparator's decision against its overdrive: t0 + q / V^n."""

    t0: float
    q: float
    n: float

    def delay(self, overdrive):
        return self.t0 + self.q / np.power(overdrive, self.n)


def fit_law(overdrive, delay):
    """Least-squares fit of t0 + q / V^n, in ns and mV so that the three terms are of one size."""
    volts = np.asarray(overdrive, float)
    seconds = np.asarray(delay, float)
    if volts.size < 4 or np.any(volts <= 0) or np.any(seconds <= 0):
        raise ValueError("the law needs four or more positive overdrives and delays")
    millivolts, nanoseconds = volts * 1e3, seconds * 1e9

    def law(v, t0, q, n):
        return t0 + q / np.power(v, n)

    start = (nanoseconds.min() * 0.8, (nanoseconds.max() - nanoseconds.min()) * millivolts.min(), 1.0)
    (t0, q, n), _ = curve_fit(law, millivolts, nanoseconds, p0=start,
                              bounds=([0, 0, 0.2], [np.inf, np.inf, 3.0]), max_nfev=20000)
    # back to seconds and volts: q / (1000 V)^n ns
    return Law(t0 * 1e-9, q * 1e-9 / 1000 ** n, float(n))


@dataclass
class Preamp:
    gain: float
    bandwidth: float

    @property
    def tau(self):
        return 1 / (2 * np.pi * self.bandwidth)

    def respond(self, time, vin, start):
        """Output for input samples vin on a uniform grid, from output start.

        Exact for an input that is linear over each step.
        """
        step = time[1] - time[0]
        decay = np.exp(-step / self.tau)
        slope = np.diff(vin) / step
        drive = self.gain * ((vin[:-1] - slope * self.tau) * (1 - decay) + slope * step)
        out, _ = lfilter([1.0], [1.0, -decay], drive, zi=[decay * start])
        return np.concatenate(([start], out))


@dataclass
class Comparator:
    rise_trip: float
    fall_trip: float
    rise: Law
    fall: Law
    buffer_rise: float
    buffer_fall: float

    @property
    def offset(self):
        return (self.rise_trip + self.fall_trip) / 2

    @property
    def hysteresis(self):
        return self.rise_trip - self.fall_trip


@dataclass
class Receiver:
    """One-pole preamplifier, tau dv/dt = A vin - v, into the comparator's law.

    The comparator decides once the integral of (v - vtrip)^n dt past its trip
    point reaches q, so that a step of overdrive V takes q / V^n, and its
    output stage then adds t0. Offset and hysteresis at the input are the
    comparator's own over A.
    """

    preamp: Preamp
    comparator: Comparator
    noise: float                                  # input-referred, V rms
    ddj_rise: np.ndarray = field(default_factory=lambda: np.zeros(1))
    ddj_fall: np.ndarray = field(default_factory=lambda: np.zeros(1))

    @property
    def offset(self):
        return self.comparator.offset / self.preamp.gain

    @property
    def hysteresis(self):
        return self.comparator.hysteresis / self.preamp.gain

    def step(self, vd, edge, rise_time=100e-12, span=6e-9):
        """Preamplifier output for a settled input of -vd stepped to +vd (or back).

        Time zero is the input's zero crossing, the middle of a linear edge.
        """
        sign = 1 if edge == "rise" else -1
        time = np.arange(-rise_time, span, STEP)
        vin = sign * vd * np.clip(time / (rise_time / 2), -1, 1)
        vout = self.preamp.respond(time, vin, -sign * vd * self.preamp.gain)
        return time, vout

    def decide(self, time, vout, edge):
        """Time of OUT's edge for the preamplifier output vout."""
        comparator = self.comparator
        if edge == "rise":
            law, overdrive, tbuf = comparator.rise, vout - comparator.rise_trip, comparator.buffer_rise
        else:
            law, overdrive, tbuf = comparator.fall, comparator.fall_trip - vout, comparator.buffer_fall
        past = np.nonzero(overdrive > 0)[0]
        if past.size == 0:
            raise ValueError(f"the {edge} input never passes the trip point")
        first = past[0]
        integral = np.cumsum(np.power(np.clip(overdrive[first:], 0, None), law.n)) * STEP
        reached = np.nonzero(integral >= law.q)[0]
        if reached.size == 0:
            raise ValueError(f"the {edge} decision is not reached within the span")
        return time[first + reached[0]] + law.t0 + tbuf

    def delay(self, vd, edge):
        time, vout = self.step(vd, edge)
        return self.decide(time, vout, edge)

    def jitter(self, vd, edge):
        """Crossing-time sigma from the input noise: noise at the comparator over the output's slope."""
        time, vout = self.step(vd, edge)
        trip = self.comparator.rise_trip if edge == "rise" else self.comparator.fall_trip
        index = np.argmin(np.abs(vout - trip))
        slope = abs(np.gradient(vout, time)[index])
        return self.noise * self.preamp.gain / slope

    def ber(self, sample, vd, bits, unit):
        """Bit-error ratio against the sampling instant, measured from the input bit's start.

        A bit is wrong when OUT has not yet moved to it at the sample, or has
        already moved to the next bit. Each transition's delay is the edge's
        model delay plus each data-dependent offset in turn, with Gaussian
        crossing jitter.
        """
        sample = np.asarray(sample, float)
        delays = {edge: self.delay(vd, edge) + spread
                  for edge, spread in (("rise", self.ddj_rise), ("fall", self.ddj_fall))}
        sigmas = {edge: self.jitter(vd, edge) for edge in ("rise", "fall")}
        bits = np.asarray(bits)
        total = np.zeros_like(sample)
        for k in range(bits.size):
            previous, current, following = bits[k - 1], bits[k], bits[(k + 1) % bits.size]
            if current != previous:
                edge = "rise" if current else "fall"
                late = q_function((sample[:, None] - delays[edge][None, :]) / sigmas[edge])
                total += late.mean(axis=1)
            if following != current:
                edge = "rise" if following else "fall"
                early = q_function((unit + delays[edge][None, :] - sample[:, None]) / sigmas[edge])
                total += early.mean(axis=1)
        floor = q_function((vd - abs(self.offset) - self.hysteresis / 2) / self.noise)
        return total / bits.size + floor


def q_function(x):
    return 0.5 * erfc(x / np.sqrt(2))


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 from the seed, as the checker and the benches run it."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return np.array(bits)


def eye_width(sample, ber, target):
    """Width of the span of sampling instants about the best one with BER at or below target."""
    best = int(np.argmin(ber))
    if ber[best] > target:
        return 0.0
    left = best
    while left > 0 and ber[left - 1] <= target:
        left -= 1
    right = best
    while right < ber.size - 1 and ber[right + 1] <= target:
        right += 1
    if left == 0 or right == ber.size - 1:
        raise ValueError("the eye reaches the end of the sampled span")
    return float(sample[right] - sample[left])


def receiver_from(results, vcm):
    """The model at one common mode, from the results that the model bench writes."""
    comparator = results["comparator"]
    entry = results["common_modes"][f"{vcm:g}"]
    block = Comparator(comparator["rise_trip"], comparator["fall_trip"],
                       Law(**comparator["rise"]), Law(**comparator["fall"]),
                       comparator["buffer_rise"], comparator["buffer_fall"])
    return Receiver(Preamp(entry["gain"], entry["bandwidth"]), block, entry["noise"],
                    np.array(entry["ddj_rise"]), np.array(entry["ddj_fall"]))
