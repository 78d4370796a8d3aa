"""Transient decks of one cell: sources, runs and every .meas, and the figures read back."""

from dataclasses import dataclass

from rudas import spice
from rudas.measure.common import FF, FINE_STEP, PS, RAIL, CharacteriseError
from rudas.measure.waves import Result


STARTS = ("uic", "held", "settled")
# ngspice's DC iteration limit for the settled start's operating point, and the limit of the one
# further try where that does not converge (its default is 100)
SETTLED_ITERATIONS = 100000


@dataclass(frozen=True)
class Meas:
    """One .meas; its name is spelled here alone, for the deck line and for the read-back."""
    name: str
    text: str
    optional: bool = False       # a crossing that may never happen reads None

    def line(self):
        return f"meas tran {self.name} {self.text}"

    def read(self, values, where):
        if self.name in values:
            return values[self.name]
        if self.optional:
            return None
        raise CharacteriseError(f"{where}: {self.name} was not measured")


def check_time(transient):
    """The stored state is checked 2 ps before the first input moves."""
    starts = [wave.start for wave in transient.waves.values() if wave.start is not None]
    return (min(starts) if starts else transient.stop) - 2.0


def wave_values(wave):
    return {"t1": wave.t1 * PS, "t2": wave.t2 * PS, "t3": wave.t3 * PS, "t4": wave.t4 * PS,
            "v0": wave.v0, "v1": wave.v1, "v2": wave.v2}


def thresholds(bench):
    """Lower and upper slew thresholds as fractions of VDD."""
    return tuple(float(bench.header.attributes[f"slew_{side}_threshold_pct_rise"]) / 100
                 for side in ("lower", "upper"))


def transient_measures(bench, state, transient, index):
    """Every measure of the index-th transient of a deck, keyed by what it reads."""
    number = spice.format_value
    measures = {}

    # stored state before the first edge
    at = number(check_time(transient) * PS)
    for position, net in enumerate(bench.storage_nets(state)):
        measures["check", net] = Meas(f"k{position}_{index}", f"find v({bench.node(net)}) at={at}")

    # each output's end and last crossings
    lower, upper = thresholds(bench)
    end = number((transient.stop - 1.0) * PS)
    for out in bench.outputs:
        name = out.lower()
        measures["final", out] = Meas(f"f_{name}_{index}", f"find v({out}) at={end}")
        for key, prefix, fraction in (("middle", "m", 0.5), ("low", "l", lower), ("high", "h", upper)):
            measures[key, out] = Meas(f"{prefix}_{name}_{index}",
                                      f"when v({out})={number(fraction * bench.vdd)} cross=LAST", optional=True)

    if transient.charge:
        pin, start, stop = transient.charge
        measures["charge"] = Meas(f"q_{index}", f"integ i(vin_{pin.lower()}) "
                                                f"from={number(start * PS)} to={number(stop * PS)}")

    # extremes and first crossing over a window
    if transient.window:
        start, stop = (number(t * PS) for t in transient.window)
        for out in bench.outputs:
            name = out.lower()
            measures["least", out] = Meas(f"xl_{name}_{index}", f"min v({out}) from={start} to={stop}")
            measures["greatest", out] = Meas(f"xh_{name}_{index}", f"max v({out}) from={start} to={stop}")
            measures["first", out] = Meas(f"c_{name}_{index}", f"when v({out})={number(0.5 * bench.vdd)} cross=1",
                                          optional=True)

    for name, text in transient.measures:
        measures["extra", name] = Meas(f"{name}_{index}", text, optional=True)
    return measures


def transient_deck(bench, state, transients, step, title, folder, iterations=SETTLED_ITERATIONS):
    """One deck that runs the transients one after another from the stored state, each
    with its own waves and load set by alterparam."""
    number = spice.format_value
    first = transients[0]
    params = []
    sources = []
    for pin in bench.inputs:
        key = f"p_{pin.lower()}"
        params.append(".param " + " ".join(f"{key}_{name}={number(value)}"
                                           for name, value in wave_values(first.waves[pin]).items()))
        sources.append(f"vin_{pin.lower()} {pin} 0 pwl(0 {{{key}_v0}} {{{key}_t1}} {{{key}_v0}} "
                       f"{{{key}_t2}} {{{key}_v1}} {{{key}_t3}} {{{key}_v1}} "
                       f"{{{key}_t4}} {{{key}_v2}} 1 {{{key}_v2}})")
    params.append(f".param cl={number(first.load * FF)}")
    loads = [f"cload_{out.lower()} {out} 0 {{cl}}" for out in bench.outputs]

    starts = {transient.start for transient in transients}
    if len(starts) != 1 or not starts <= set(STARTS):
        raise CharacteriseError(f"{title}: the transients of one deck start from {sorted(starts)}, not one of {STARTS}")
    (start_from,) = starts
    runs = []
    for index, transient in enumerate(transients):
        for pin in bench.inputs:
            key = f"p_{pin.lower()}"
            runs += [f"alterparam {key}_{name}={number(value)}"
                     for name, value in wave_values(transient.waves[pin]).items()]
        runs.append(f"alterparam cl={number(transient.load * FF)}")
        runs.append("reset")
        start = " uic" if start_from == "uic" else ""
        runs.append(f"tran {number(FINE_STEP * PS)} {number(transient.stop * PS)} 0 {number(step * PS)}{start}")
        runs += [meas.line() for meas in transient_measures(bench, state, transient, index).values()]
        runs.append("destroy all")
    initial = settled_lines(bench, state, iterations) if start_from == "settled" else bench.initial_lines(state)
    return bench.render(title, folder, params, sources, loads, initial, runs)


def settled_lines(bench, state, iterations=SETTLED_ITERATIONS):
    """The stored state's own operating point: .nodeset at the rail on every node of each net the
    switch-level model knows, which guides the operating point into the state and then lets every
    node find its DC voltage (a net the model calls 1 may sit well below VDD; holding it there with
    .ic moved DFFASRHQNx1's removal by 1.5 ps), and the floating nets free. The DC iteration limit
    is raised from 100 to SETTLED_ITERATIONS: at 100 the operating point of DFFASRHQNx1 with RESETN
    and SETN both low does not converge, at 1000 that with SETN low alone does not, and at 10000
    that of two of its aged netlists with SETN low does not. An operating point that converges
    within a lower limit converges to the same voltages under this one; one that fails at 10000
    spent about 60 s in gmin and source stepping before the timestep error, where 100000 Newton
    iterations converge in about 8 s (an aged DFFASRHQNx1 non-sequential deck)."""
    return [f".option itl1={iterations}"] + [line.replace(".ic ", ".nodeset ", 1)
                                             for line in bench.switch_level_lines(state)]


def optional_names(bench, state, transients):
    return [meas.name for index, transient in enumerate(transients)
            for meas in transient_measures(bench, state, transient, index).values() if meas.optional]


def read_results(bench, state, transients, values, title, folder):
    """One Result a transient; a storage net that left its rail before the first edge fails."""
    results = []
    for index, transient in enumerate(transients):
        measures = transient_measures(bench, state, transient, index)

        def read(key):
            return measures[key].read(values, title)

        for net in bench.storage_nets(state):
            seen = read(("check", net))
            wanted = bench.vdd * state.values[net]
            if abs(seen - wanted) > RAIL * bench.vdd:
                raise CharacteriseError(f"{title}, transient {index}: storage net {net} is at {seen:.3f} V before "
                                        f"the first edge, not {wanted:.3f} V (deck in {folder})")

        final = {out: read(("final", out)) for out in bench.outputs}
        crossing = {}
        for out in bench.outputs:
            times = [read((key, out)) for key in ("middle", "low", "high")]
            crossing[out] = None if times[0] is None else tuple(None if t is None else t / PS for t in times)
        charge = read("charge") if transient.charge else None
        result = Result(final, crossing, charge,
                        measured={name: read(("extra", name)) for name, _ in transient.measures})
        if transient.window:
            result.extremes = {out: (read(("least", out)), read(("greatest", out))) for out in bench.outputs}
            result.first = {out: None if read(("first", out)) is None else read(("first", out)) / PS
                            for out in bench.outputs}
        results.append(result)
    return results
