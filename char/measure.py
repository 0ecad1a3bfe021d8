# ---------------------------------------------------------------------------
#  measure.py    crossings, delays, slews and charges of transient runs
# ---------------------------------------------------------------------------

import os

import numpy as np

SETTLED = 0.01


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Waveform files
# ---------------------------------------------------------------------------

# wrdata with wr_singlescale: one time column, then one column a vector
def read_wave(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform {path}: the ngspice run wrote nothing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable waveform {path}: {error}")
    if data.shape[0] < 3 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"not {len(names) + 1} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    wave = {"time": data[:, 0]}
    wave.update({name: data[:, k + 1] for k, name in enumerate(names)})
    return wave


# ---------------------------------------------------------------------------
#  Levels and crossings
# ---------------------------------------------------------------------------

# first and last values, with the last one held still
def settled_levels(time, value, share=0.1):
    tail = time >= time[-1] - share * (time[-1] - time[0])
    swing = abs(value[-1] - value[0])
    if swing <= 0:
        raise MeasureError("the node did not move")
    if np.ptp(value[tail]) > SETTLED * swing:
        raise MeasureError(f"the node still moves by {np.ptp(value[tail]):.3g} V at the end "
                           f"of a {swing:.3g} V edge")
    return float(value[0]), float(value[-1])


# time of the first crossing of a level in the given sense
def crossing(time, value, level, rising):
    sign = 1.0 if rising else -1.0
    above = sign * (value - level) >= 0
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if len(hits) == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V")
    k = hits[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k])
                 / (value[k + 1] - value[k]))


# ---------------------------------------------------------------------------
#  Edges
# ---------------------------------------------------------------------------

# delay from the input's threshold to the output's, thresholds in shares of each swing
def edge_delay(time, source, sink, source_levels, threshold=0.5):
    low, high = source_levels
    start, end = source[0], source[-1]
    if abs(start - low) > abs(start - high):
        low, high = high, low
    source_time = crossing(time, source, low + threshold * (high - low), high > low)
    first, last = settled_levels(time, sink)
    sink_time = crossing(time, sink, first + threshold * (last - first), last > first)
    return sink_time - source_time


# 20 to 80 percent time of the output's own settled swing
def edge_slew(time, sink, lower=0.2, upper=0.8):
    first, last = settled_levels(time, sink)
    rising = last > first
    begin = crossing(time, sink, first + lower * (last - first), rising)
    end = crossing(time, sink, first + upper * (last - first), rising)
    return end - begin


# sense of an output's edge
def edge_rises(value):
    if value[-1] == value[0]:
        raise MeasureError("the output did not move")
    return bool(value[-1] > value[0])


# ---------------------------------------------------------------------------
#  Charges and energies
# ---------------------------------------------------------------------------

# charge into a pin over a swing; ngspice gives a source's current into its + node
def pin_capacitance(time, source_current, swing):
    if swing == 0:
        raise MeasureError("a pin capacitance needs a non-zero swing")
    charge = -np.trapezoid(source_current, time)
    return abs(charge / swing)


# energy of one edge from a supply, less its static power over the run
def edge_energy(time, supply_current, vdd):
    drawn = -np.asarray(supply_current)
    static = 0.5 * (drawn[0] + drawn[-1])
    return float(vdd * np.trapezoid(drawn - static, time))


# static power from the settled supply current
def static_power(supply_current, vdd, index):
    return float(-vdd * supply_current[index])
