"""The second simulation of the stress stage: a seeded ngspice run of a cell with random inputs at
the mission profile's probabilities gives each gate net's share of time above half of VDD, and
every transistor's alpha from it must agree with the Markov alpha of rudas/stress.py within
AGREEMENT.

The inputs follow the chain's own timing: each half cycle the clock moves first, and every other
input takes a fresh draw INPUT_DELAY after it. The first WARM_UP cycles are not counted.
"""

from importlib import resources

import numpy

from rudas import spice, stress
from rudas.measure.bench import Bench
from rudas.measure.common import ABSTOL, constraint_load

CYCLES = 400
SEED = 20261223
PERIOD = 500.0                  # ps
INPUT_DELAY = 30.0              # ps from the clock's 50 % point to the other inputs' 50 % points
SLEW = 20.0                     # ps, 10 to 90 %
FIRST_EDGE = 100.0              # ps
WARM_UP = 2                     # cycles not counted
PRINT_STEP = 1.0                # ps, the step the run is linearised at
MAX_STEP = 5.0                  # ps
AGREEMENT = 0.05
PS = 1e-12


class ActivityError(Exception):
    pass


def schedule(inputs, probability, cycles=CYCLES, seed=SEED):
    """Per input, its (50 % time in ps, new level) changes, and the end of the last half cycle.

    The clock (CLK) is high for its probability's share of each period; every other input is drawn
    afresh each half cycle, INPUT_DELAY after the clock moves."""
    rng = numpy.random.default_rng(seed)
    clocked = stress.CLOCK in inputs
    others = [pin for pin in inputs if pin != stress.CLOCK] if clocked else list(inputs)
    high = probability[stress.CLOCK] if clocked else 0.5
    if clocked and not 0.0 < high < 1.0:
        raise ActivityError(f"the clock's probability {high} leaves it no edge")
    changes = {pin: [] for pin in inputs}
    at = FIRST_EDGE
    level = 0
    for half in range(2 * cycles):
        level = 1 - level
        if clocked:
            changes[stress.CLOCK].append((at, level))
        for pin in others:
            changes[pin].append((at + INPUT_DELAY, int(rng.random() < probability[pin])))
        at += PERIOD * (high if level == 1 else 1 - high)
    return changes, at


def pwl(start_level, changes, ramp, vdd):
    """A PWL source text: straight ramps between levels, centred on each change's time."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for t50, new in changes:
        if new == level:
            continue
        points += [(t50 - ramp / 2, level * vdd), (t50 + ramp / 2, new * vdd)]
        level = new
    return " ".join(f"{spice.format_value(t * PS)} {spice.format_value(v)}" for t, v in points)


def activity_run(bench, probability, folder, cycles=CYCLES, seed=SEED):
    """{gate net: share of time above half of VDD} over the counted window, from one run."""
    state = bench.analysis.states[0]
    clocked = stress.CLOCK in bench.inputs
    if clocked and state.vector[stress.CLOCK] != 0:
        raise ActivityError(f"{bench.cell_name}: the first state has the clock high")
    changes, stop = schedule(bench.inputs, probability, cycles, seed)
    ramp = bench.ramp(SLEW)
    sources = [f"vin_{pin.lower()} {pin} 0 pwl({pwl(state.vector[pin], changes[pin], ramp, bench.vdd)})"
               for pin in bench.inputs]
    gates = sorted({device.gate for device in bench.cell.devices})
    vectors = [f"v({bench.node(net)})" for net in gates]
    first = int(round((FIRST_EDGE + WARM_UP * PERIOD) / PRINT_STEP))
    last = int(round(stop / PRINT_STEP)) - 1
    # one share a gate net, named once here for the deck and the read-back
    names = {net: f"a{number}" for number, net in enumerate(gates)}
    shares = []
    for net, vector in zip(gates, vectors):
        shares.append(f"let {names[net]} = mean({vector}[{first},{last}] gt {spice.format_value(bench.vdd / 2)})")
        shares.append(f"print {names[net]}")
    load = constraint_load(bench)
    values = {
        "TITLE": f"{bench.cell_name} {bench.corner_name} activity {cycles} cycles seed {seed}",
        "MODEL": bench.corner["model"], "NETLIST": bench.netlist_from(folder), "TEMP": bench.corner["temp"],
        "ABSTOL": ABSTOL, "VDD": bench.vdd, "SOURCES": "\n".join(sources),
        "PORTS": " ".join(bench.cell.ports), "CELL": bench.cell_name,
        "LOADS": "\n".join(f"cload_{out.lower()} {out} 0 {spice.format_value(load * 1e-15)}" for out in bench.outputs),
        "INITIAL": "\n".join(bench.initial_lines(state)),
        "PRINT_STEP": spice.format_value(PRINT_STEP * PS), "STOP": spice.format_value(stop * PS),
        "MAX_STEP": spice.format_value(MAX_STEP * PS), "VECTORS": " ".join(vectors), "SHARES": "\n".join(shares),
    }
    template = resources.files("rudas").joinpath("decks/activity.sp").read_text()
    found = bench.spice.run(spice.render(template, values), folder, expect=list(names.values()), name="activity")
    return {net: found[name] for net, name in names.items()}


def compare(devices, above):
    """Per device (name, type, gate, Markov alpha, ngspice alpha, difference), from the shares of
    time above half of VDD: an nMOS is stressed above, a pMOS below."""
    rows = []
    for device in devices:
        if device["gate"] not in above:
            raise ActivityError(f"no share of time for gate net {device['gate']} of {device['device']}")
        share = above[device["gate"]]
        if not 0.0 <= share <= 1.0:
            raise ActivityError(f"the share of time of net {device['gate']} is {share}, outside 0 to 1")
        simulated = share if device["type"] == "nmos" else 1.0 - share
        rows.append((device["device"], device["type"], device["gate"], device["alpha"], simulated,
                     simulated - device["alpha"]))
    return rows


def misses(rows, agreement=AGREEMENT):
    return [row for row in rows if abs(row[5]) > agreement]


def main(cell_name, profile_path, corner="tt"):
    profile = stress.read_profile(profile_path)
    result = stress.stress(cell_name, profile)
    bench = Bench(cell_name, corner)
    above = activity_run(bench, profile.probability, bench.runs / "activity")
    rows = compare(result["devices"], above)
    missed = misses(rows)
    print(f"{cell_name} at {corner}: alpha from the Markov chain against {CYCLES} cycles of random inputs in "
          f"ngspice (seed {SEED}), agreement {AGREEMENT}")
    for name, kind, gate, markov, simulated, difference in rows:
        mark = "miss" if abs(difference) > AGREEMENT else "ok  "
        print(f"{mark}  {name:<6} {kind:<5} gate {gate:<6} Markov {markov:.4f}  ngspice {simulated:.4f}  "
              f"difference {difference:+.4f}")
    worst = max(rows, key=lambda row: abs(row[5]))
    print(f"worst {worst[0]}: {worst[5]:+.4f}; {len(missed)} of {len(rows)} transistors miss")
    return 1 if missed else 0
