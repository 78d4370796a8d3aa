"""Leakage power of every stable state."""

from importlib import resources

from rudas import spice
from rudas.measure.common import PS, RAIL, CharacteriseError
from rudas.measure.deck import Meas

LEAK_STEP = 1000.0               # ps, the greatest time step
LEAK_FROM = 1800000.0            # ps, the average runs from here
LEAK_STOP = 2000000.0            # ps; the 0.9 to 1 us average of DFFHQNx2 was within 2.2 % of this one


def measure_leakage(bench, folder):
    """[(inputs and outputs of the state, leakage power in nW)] of every stable state: VDD times the
    supply current averaged from LEAK_FROM to LEAK_STOP; the storage nets must keep the state's
    values there."""
    template = resources.files("rudas").joinpath("decks/leakage.sp").read_text()
    number = spice.format_value
    found = []
    for index, state in enumerate(bench.analysis.states):
        nets = bench.storage_nets(state) + list(bench.outputs)
        supply = Meas("leak", f"avg i(vvdd) from={number(LEAK_FROM * PS)} to={number(LEAK_STOP * PS)}")
        held = {net: Meas(f"n{position}", f"find v({bench.node(net)}) at={number(LEAK_STOP * PS)}")
                for position, net in enumerate(nets)}
        measures = [supply, *held.values()]
        folder_of_state = folder / f"s{index}"
        deck = spice.render(template, {
            "TITLE": f"{bench.cell_name} {bench.corner_name} leakage of state {index}",
            "MODEL": bench.corner["model"], "NETLIST": bench.netlist_from(folder_of_state),
            "TEMP": bench.corner["temp"], "VDD": bench.vdd,
            "SOURCES": "\n".join(f"vin_{pin.lower()} {pin} 0 {number(bench.vdd * state.vector[pin])}"
                                 for pin in bench.inputs),
            "PORTS": " ".join(bench.cell.ports), "CELL": bench.cell_name,
            "INITIAL": "\n".join(bench.initial_lines(state)), "STEP": number(LEAK_STEP * PS),
            "STOP": number(LEAK_STOP * PS), "MEASURES": "\n".join(meas.line() for meas in measures)})
        where = f"{bench.cell_name} leakage of {state.levels}"
        values = bench.spice.run(deck, folder_of_state, expect=[meas.name for meas in measures], name="leakage")
        for net, meas in held.items():
            seen = meas.read(values, where)
            if abs(seen - bench.vdd * state.values[net]) > RAIL * bench.vdd:
                raise CharacteriseError(f"{where}: {net} settles at {seen:.3f} V")
        found.append((dict(state.vector, **{out: state.values[out] for out in bench.outputs}),
                      -supply.read(values, where) * bench.vdd * 1e9))
    return found


def task_leakage(bench, jobs=1):
    return {"leakage": [{"state": state, "power_nw": power}
                        for state, power in measure_leakage(bench, bench.runs / "leakage")]}


def leakage_groups(entries):
    """Liberty leakage of (state, power in nW) entries: one leakage_power group in pW per `when` of
    the state's inputs and outputs (the greatest where stored nets alone tell states apart) and
    cell_leakage_power, their mean."""
    by_when = {}
    for state, power in entries:
        when = " * ".join(pin if value else f"!{pin}" for pin, value in state.items())
        by_when[when] = max(by_when.get(when, power), power)
    if not by_when:
        raise CharacteriseError("no leakage state to write")
    groups = [{"value": round(1000.0 * power, 4), "when": when} for when, power in by_when.items()]
    return groups, round(sum(group["value"] for group in groups) / len(groups), 4)
