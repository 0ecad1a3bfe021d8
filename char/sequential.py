# ---------------------------------------------------------------------------
#  sequential.py    decks, measurements and tables of the latch and divider
# ---------------------------------------------------------------------------

import numpy as np

import measure

# Transients are timed on RL CL of the output, whose own capacitance in a
# divider is about 30 fF (extracted wiring and devices). A setup or hold
# trial reads only the stored state, so it takes fewer points.
RL         = 200e6
INTRINSIC  = 30e-15
SETTLE     = 25
SHORT      = 6
POINTS     = 4000
TRIAL      = 500

# Setup and hold are tables over the clock's and the data's transition,
# searched at the load that makes each the largest: a loaded output needs
# longer to pass its trip point before the latch closes (setup), and an
# unloaded one follows the data sooner (hold). Each search spans +-reach,
# REACH time constants of the load beyond the two half ramps, in a fixed
# number of bisection steps. The Liberty value lies MARGIN of the boundary
# (and at least FLOOR) on the safe side.
REACH      = 5
STEPS      = 10
MARGIN     = 0.1
FLOOR      = 20e-9
CHECK_LOAD = {"setup": -1, "hold": 0}

LATCH      = {
    "name":     "stscl_latch",
    "kind":     "latch",
    "data":     ("D", "D_N"),
    "clock":    ("CLK", "CLK_N"),
    "outputs":  ("Q", "Q_N"),
    "bias":     ("VN", "VP"),
    "state":    ["latch(IQ, IQN) {", '  enable : "CLK";', '  data_in : "D";', "}"],
}
DIVIDER    = {
    "name":     "stscl_div2",
    "kind":     "divider",
    "clock":    ("CLK", "CLK_N"),
    "outputs":  ("Q", "Q_N"),
    "bias":     ("VN", "VP"),
    "state":    ["ff(IQ, IQN) {", '  clocked_on : "CLK";', '  next_state : "Q_N";', "}"],
}

DECK = """* {cell} {what} at {corner}, slew {slew_ns:g} ns, load {load_ff:g} fF
* ---------------------------------------------------------------------------
*  deck.sp    {title}
* ---------------------------------------------------------------------------
.lib {models} {process}
.temp {temp}
.param vdd = {vdd}
.include {netlist}
.include {fixture_netlist}

xdut {ports} {cell}
vvdd  vdd  0  {vdd}
vvss  vss  0  0
{fixture}
{sources}
{loads}
{start}
.option method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18
.control
set num_threads = 1
set wr_singlescale
{run}
.endc
.end
"""

RUN = """tran {step} {stop} 0 {step}
{currents}
wrdata wave.txt {vectors}"""


class SequentialError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Waveforms
# ---------------------------------------------------------------------------

def ramp_of(slew):
    return slew / 0.6


def time_constant(load):
    return RL * (INTRINSIC + load)


# Piecewise-linear points of a pin that starts at start and moves to each
# level of changes, {time of the 50 % point: level}, over ramp.
def pwl(start, changes, ramp):
    points, level, last = [(0.0, start)], start, 0.0
    for middle in sorted(changes):
        begin, end = middle - ramp / 2, middle + ramp / 2
        if begin <= last:
            raise SequentialError(f"an edge at {middle:.4g} s overlaps the one before")
        points += [(begin, level), (end, changes[middle])]
        level, last = changes[middle], end
    return points


def pwl_text(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# the complement of a pin, mirrored about the middle of the swing
def mirrored(points, levels):
    low, high = levels
    return [(time, low + high - value) for time, value in points]


def pair_sources(pin, complement, points, levels):
    return [f"v{pin.lower()}  {pin.lower()}  0  pwl({pwl_text(points)})",
            f"v{complement.lower()}  {complement.lower()}  0  pwl({pwl_text(mirrored(points, levels))})"]


# the same pins moved to new waveforms of as many points, between runs of a session
def alter_lines(pairs, levels):
    lines = []
    for (pin, complement), points in pairs.items():
        for name, values in ((pin, points), (complement, mirrored(points, levels))):
            lines.append(f"alter @v{name.lower()}[pwl] = [ {pwl_text(values)} ]")
    return lines


# A deck of one run, or of a session that takes its transients as commands.
def deck(settings, cell, what, title, pairs, start, stop, load, slew, points=POINTS, session=False):
    sources, currents, vectors = [], [], []
    for (pin, complement), waveform in pairs.items():
        sources += pair_sources(pin, complement, waveform, settings["levels"])
        for name in (pin, complement):
            currents.append(f"let i{name.lower()} = i(v{name.lower()})")
            vectors.append(f"i{name.lower()}")
    outputs = cell["outputs"]
    loads = [f"c{pin.lower()}  {pin.lower()}  0  {load}" for pin in outputs if load > 0]
    probes = [f"v({name.lower()})" for pair in pairs for name in pair]
    probes += [f"v({pin.lower()})" for pin in outputs]
    currents.append("let ivdd = i(vvdd)")
    corner = settings["corner"]
    return DECK.format(cell=cell["name"], what=what, corner=corner["name"], slew_ns=slew * 1e9,
                       load_ff=load * 1e15, title=title, models=settings["models"],
                       process=corner["process"], temp=corner["temp"], vdd=corner["vdd"],
                       netlist=settings["netlist"], fixture_netlist=settings["fixture_netlist"],
                       ports=settings["ports"], fixture=settings["fixture"], sources="\n".join(sources),
                       loads="\n".join(loads), start=start,
                       run="" if session else RUN.format(step=stop / points, stop=stop,
                                                         currents="\n".join(currents),
                                                         vectors=" ".join(probes + vectors + ["ivdd"])))


# the probe names that a deck writes, in order
def probes(cell, pairs):
    names = [name.lower() for pair in pairs for name in pair]
    names += [pin.lower() for pin in cell["outputs"]]
    names += [f"i{name.lower()}" for pair in pairs for name in pair]
    return tuple(names + ["ivdd"])


# ---------------------------------------------------------------------------
#  Plans of the runs
# ---------------------------------------------------------------------------

# Latch, data to output: clock high, data up then down. Returns the pin
# waveforms, the window split and the stop time.
def data_plan(levels, slew, load):
    low, high = levels
    ramp, settle = ramp_of(slew), SETTLE * time_constant(load)
    rise = ramp
    fall = rise + ramp + settle
    stop = fall + ramp + settle
    pairs = {"data": pwl(low, {rise: high, fall: low}, ramp),
             "clock": [(0.0, high)]}
    return pairs, (fall - ramp,), stop


# Latch, clock to output: clock down, data changed while holding, clock up
# (the output follows), then the same with the data back. The first edge
# waits a short span, whose settled current is the first period's baseline,
# and the two periods' energies part two ramps before the second closing
# edge.
def latch_clock_plan(levels, slew, load):
    low, high = levels
    ramp, tau = ramp_of(slew), time_constant(load)
    settle, short = SETTLE * tau, SHORT * tau
    first_down = ramp + short
    data_up = first_down + 2 * ramp
    first_up = data_up + ramp + short
    second_down = first_up + ramp + settle
    data_down = second_down + 2 * ramp
    second_up = data_down + ramp + short
    stop = second_up + ramp + settle
    pairs = {"clock": pwl(high, {first_down: low, first_up: high, second_down: low,
                                 second_up: high}, ramp),
             "data": pwl(low, {data_up: high, data_down: low}, ramp)}
    cuts = (data_up + ramp, second_down - ramp, data_down + ramp, second_down - 2 * ramp)
    return pairs, cuts, stop


# Divider, clock to output: two whole clock periods from the start state.
# Each rising edge is timed in a window of its own. A divider's output moves
# once a clock period, so each output edge is charged the energy of its whole
# period, the master's move at the falling edge included.
def divider_plan(levels, slew, load):
    low, high = levels
    ramp, tau = ramp_of(slew), time_constant(load)
    settle = SETTLE * tau
    first_up = ramp + settle / 4
    first_down = first_up + ramp + settle
    second_up = first_down + ramp + settle / 2
    second_down = second_up + ramp + settle
    stop = second_down + ramp + settle / 2
    pairs = {"clock": pwl(low, {first_up: high, first_down: low, second_up: high,
                                second_down: low}, ramp)}
    cuts = (settle / 8, first_down - ramp, second_up - ramp - settle / 4, second_down - ramp)
    return pairs, cuts, stop


# the half-width of a constraint search
def search_reach(clock_slew, data_slew, load):
    return REACH * time_constant(load) + (ramp_of(clock_slew) + ramp_of(data_slew)) / 2


# Setup or hold trial of a latch at offset (s) of the data edge from the
# clock's closing edge, both 50 % points; data goes from old to new. Every
# trial of one search has the same edges, three points a pin, so that its
# sources can be altered between runs.
def constraint_plan(levels, clock_slew, data_slew, load, offset, old, new, kind):
    low, high = levels
    clock_ramp, data_ramp = ramp_of(clock_slew), ramp_of(data_slew)
    tau, reach = time_constant(load), search_reach(clock_slew, data_slew, load)
    closing = SHORT * tau + reach + max(clock_ramp, data_ramp)
    stop = closing + reach + max(clock_ramp, data_ramp) + SETTLE * tau
    level = {0: low, 1: high}
    moved = closing - offset if kind == "setup" else closing + offset
    pairs = {"clock": pwl(high, {closing: low}, clock_ramp),
             "data": pwl(level[old], {moved: level[new]}, data_ramp)}
    return pairs, stop


# ---------------------------------------------------------------------------
#  Measurement
# ---------------------------------------------------------------------------

def window(wave, begin, end):
    inside = (wave["time"] >= begin) & (wave["time"] < end)
    if inside.sum() < 3:
        raise SequentialError(f"no samples between {begin:.4g} and {end:.4g} s")
    return {key: value[inside] for key, value in wave.items()}


# One edge of a related input and its effect on both outputs.
def measure_edge(part, source, levels, vdd, outputs, charge_pins):
    time = part["time"]
    result = {"rises": measure.edge_rises(part[source])}
    for output in outputs:
        key = output.lower()
        result[key] = {
            "delay": measure.edge_delay(time, part[source], part[key], levels),
            "slew": measure.edge_slew(time, part[key]),
            "out_rises": measure.edge_rises(part[key]),
        }
    result["caps"] = {pin: measure.pin_capacitance(time, part[f"i{pin.lower()}"], levels[1] - levels[0])
                      for pin in charge_pins}
    result["energy"] = measure.edge_energy(time, part["ivdd"], vdd)
    result["static_before"] = measure.static_power(part["ivdd"], vdd, 0)
    result["static_after"] = measure.static_power(part["ivdd"], vdd, -1)
    return result


# Supply energy over a window that holds edges of a related pin, in whose
# states the cell draws different currents: each span between edges is taken
# less its own settled current, read a ramp before the next edge (or at the
# window's end).
def segmented_energy(part, source, levels, vdd, ramp):
    time, drawn = part["time"], -np.asarray(part["ivdd"])
    middle = 0.5 * (levels[0] + levels[1])
    above = part[source] >= middle
    crossings = time[1:][above[1:] != above[:-1]]
    if len(crossings) == 0:
        raise SequentialError(f"{source} has no edge in the energy window")
    bounds = [time[0]] + list(crossings) + [time[-1]]
    samples = [t - ramp for t in crossings] + [time[-1]]
    if min(sample - begin for sample, begin in zip(samples, bounds)) < 0:
        raise SequentialError("an edge stands too near the start of its energy window")
    static = np.interp(samples, time, drawn)
    baseline = np.zeros_like(time)
    for begin, end, current in zip(bounds, bounds[1:], static):
        baseline[(time >= begin) & (time <= end)] = current
    return float(vdd * np.trapezoid(drawn - baseline, time))


# An output that should stand moves by at most half its stated swing (the
# cell's output levels) from its first value, on either side of the pair.
def stands(wave, levels):
    half = 0.5 * (levels[1] - levels[0])
    return all(float(np.max(np.abs(wave[key] - wave[key][0]))) <= half for key in ("q", "q_n"))


# the stored value at the end of a run: 1 where Q ends above Q_N
def stored(wave, levels):
    difference = wave["q"][-1] - wave["q_n"][-1]
    if abs(difference) < 0.25 * (levels[1] - levels[0]):
        raise SequentialError(f"Q and Q_N end {difference * 1e3:.3g} mV apart, "
                              f"neither state is stored")
    return int(difference > 0)


# ---------------------------------------------------------------------------
#  Bisection of a constraint
# ---------------------------------------------------------------------------

# The least offset at which trial(offset) holds, over -reach to +reach in a
# fixed number of steps. The far ends are tried first: the trial must fail
# at -reach and hold at +reach.
def boundary(trial, reach, steps=STEPS):
    if reach <= 0 or steps < 1:
        raise SequentialError(f"no search over {reach} s in {steps} steps")
    if not trial(reach):
        raise SequentialError(f"the cell fails even with {reach * 1e6:.4g} us of margin")
    if trial(-reach):
        raise SequentialError(f"the cell holds even {reach * 1e6:.4g} us short, "
                              f"so the search range does not span its boundary")
    low, high = -reach, reach
    for _ in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high


# the Liberty value: the boundary moved to the safe side
def constraint_value(edge):
    return edge + max(MARGIN * abs(edge), FLOOR)


# ---------------------------------------------------------------------------
#  Tables
# ---------------------------------------------------------------------------

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


# Arc tables of outputs against one related input from a grid of runs,
# {(i, j): [edge, edge]}. sense None gives an edge arc (timing_type).
def arc_tables(grid, outputs, loads, vdd, related, senses, edge_type=None):
    shape = (max(i for i, _ in grid) + 1, max(j for _, j in grid) + 1)
    arcs = {}
    for output, sense in zip(outputs, senses):
        key = output.lower()
        tables = {name: np.full(shape, np.nan) for name in TABLES}
        for (i, j), edges in grid.items():
            for edge in edges:
                out = edge[key]
                if sense is not None and out["out_rises"] != (edge["rises"] == (sense == "positive_unate")):
                    raise SequentialError(f"{output} moves against its {sense} arc from {related}")
                word = "rise" if out["out_rises"] else "fall"
                tables[f"cell_{word}"][i, j] = out["delay"]
                tables[f"{word}_transition"][i, j] = out["slew"]
                tables[f"{word}_power"][i, j] = edge["energy"] - loads[j] * vdd ** 2
        for name, values in tables.items():
            if np.isnan(values).any():
                raise SequentialError(f"{output} has no {name.replace('_', ' ')} from {related} "
                                      f"at every grid point")
        arc = {"related": related, "sense": sense, "type": edge_type}
        arc.update({name: values.tolist() for name, values in tables.items()})
        arcs[output] = arc
    return arcs
