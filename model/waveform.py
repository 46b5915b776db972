"""Waveforms written by ngspice, and the thresholds and delays read from them."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, names, stop=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    names are the expected header, scale first. With stop given, the scale
    must reach it, so a file cut off at a line boundary is refused too.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = lines[0].split()
    if header != list(names):
        raise WaveformError(f"{path}: header {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: value not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: scale not increasing")
    if stop is not None and scale[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {scale[-1]:.6g}, before {stop:.6g}")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be rise or fall, not {edge}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge, after=-np.inf, before=np.inf):
    found = crossings(time, value, level, edge)
    found = found[(found > after) & (found < before)]
    if found.size == 0:
        raise WaveformError(f"no {edge} through {level:.4g} between {after:.4g} and {before:.4g}")
    return found[0]


def delay(time, source, response, source_level, response_level, edge, after=-np.inf, invert=False):
    """From the source's first crossing after `after` to the response's next crossing.

    The response moves the same way as the source unless invert is set, and
    must cross before the source crosses again.
    """
    start = first_crossing(time, source, source_level, edge, after)
    following = [t for other in ("rise", "fall")
                 for t in crossings(time, source, source_level, other) if t > start]
    response_edge = edge if not invert else ("fall" if edge == "rise" else "rise")
    # the response must answer this source edge, before the source moves again
    end = first_crossing(time, response, response_level, response_edge, start,
                         min(following, default=np.inf))
    return end - start


def edge_delays(time, source, response, source_level, response_level, window):
    """Delay of every source edge, paired with the response edge that follows it.

    A response edge must come before the next source edge and within window,
    else the edge is refused. Returns (start times, delays, edges).
    """
    starts = []
    for edge in ("rise", "fall"):
        starts += [(t, edge) for t in crossings(time, source, source_level, edge)]
    starts.sort()
    times, delays, edges = [], [], []
    for number, (start, edge) in enumerate(starts):
        limit = starts[number + 1][0] if number + 1 < len(starts) else time[-1]
        end = first_crossing(time, response, response_level, edge, start, min(limit, start + window))
        times.append(start)
        delays.append(end - start)
        edges.append(edge)
    return np.array(times), np.array(delays), edges


def trip_points(time, drive, output, output_level):
    """Rising and falling trip points of a comparator under a triangle drive.

    The drive must rise through the output's rising edge and fall through its
    falling edge, each once. The rising trip point is the drive at the
    output's rising edge, and it must lie above the falling one, else the
    output is inverted or has no hysteresis and the sweep is refused.
    """
    rises = crossings(time, output, output_level, "rise")
    falls = crossings(time, output, output_level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise WaveformError(f"{rises.size} rising and {falls.size} falling output edges, expected one of each")

    # the drive's direction over a hundredth of the sweep, since the
    # comparator's kickback dents the drive at each edge
    width = (time[-1] - time[0]) / 100

    def trend(at):
        return np.interp(at + width, time, drive) - np.interp(at - width, time, drive)

    if trend(rises[0]) <= 0 or trend(falls[0]) >= 0:
        raise WaveformError("output edges do not follow the drive's direction")

    rise_trip = float(np.interp(rises[0], time, drive))
    fall_trip = float(np.interp(falls[0], time, drive))
    if rise_trip <= fall_trip:
        raise WaveformError(f"rising trip {rise_trip:.4g} not above falling trip {fall_trip:.4g}")
    return rise_trip, fall_trip


def corner_frequency(frequency, gain):
    """DC gain (the first point) and the frequency at which the gain has fallen by 3 dB."""
    target = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise WaveformError("gain never falls 3 dB")
    index = below[0]
    if index == 0:
        raise WaveformError("gain below its DC value at the first point")
    # log-frequency interpolation between the points either side
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    g0, g1 = gain[index - 1], gain[index]
    return gain[0], float(np.exp(f0 + (target - g0) * (f1 - f0) / (g1 - g0)))
