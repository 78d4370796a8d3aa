"""The stored state at time zero: the voltage of every node after a write cycle into it."""

from rudas import spice
from rudas.measure.common import FF, FIRST_EDGE, PS, RAIL, CharacteriseError, constraint_load
from rudas.measure.deck import Meas

CYCLE_SPACING = 200.0          # ps between two moves
CYCLE_SLEW = 20.0
CYCLE_SETTLE = 400.0           # ps after the last move
CYCLE_MOVES = 8
CYCLE_STEP = 1.0


def write_cycle(bench, state):
    """The shortest input sequence from the state back to it in which every storage net
    takes both values, so that the nets the switch-level model leaves floating are charged
    as a real capture leaves them."""
    analysis = bench.analysis
    storage = bench.storage_nets(state)
    known = [(net, value) for net, value in state.values.items() if value in (0, 1)]
    start = (tuple(sorted(state.values.items())), frozenset())
    queue = [(state.values, [], frozenset())]
    seen = {start}
    for _ in range(CYCLE_MOVES):
        following = []
        for values, moves, toggled in queue:
            for pin in bench.inputs:
                after = analysis.machine.transition(values, pin, 1 - values[pin], analysis.direct)
                flipped = toggled | {net for net in storage if after.get(net) != state.values[net]}
                path = moves + [(pin, 1 - values[pin])]
                if flipped == set(storage) and all(after[net] == value for net, value in known):
                    return path
                key = (tuple(sorted(after.items())), flipped)
                if key not in seen:
                    seen.add(key)
                    following.append((after, path, flipped))
        queue = following
    raise CharacteriseError(f"{bench.cell_name}: no write cycle of up to {CYCLE_MOVES} moves "
                            f"returns to {state.levels} with every storage net toggled")


def settled_voltages(bench, state):
    """{node: V} at the end of the write cycle into the state, from one ngspice run."""
    number = spice.format_value
    moves = write_cycle(bench, state)
    ramp = bench.ramp(CYCLE_SLEW)
    points = {pin: [(0.0, bench.vdd * state.vector[pin])] for pin in bench.inputs}
    for position, (pin, value) in enumerate(moves):
        t50 = FIRST_EDGE + position * CYCLE_SPACING
        points[pin] += [(t50 - ramp / 2, bench.vdd * (1 - value)), (t50 + ramp / 2, bench.vdd * value)]
    stop = FIRST_EDGE + len(moves) * CYCLE_SPACING + CYCLE_SETTLE
    sources = [f"vin_{pin.lower()} {pin} 0 pwl(" + " ".join(f"{number(t * PS)} {number(v)}" for t, v in points[pin]) + ")"
               for pin in bench.inputs]
    nodes = [node for net in sorted(bench.cell.nets) if net not in bench.inputs and net not in ("VDD", "VSS")
             for node in bench.net_nodes(net)]
    measures = {node: Meas(f"s{position}", f"find v({node}) at={number((stop - 1.0) * PS)}")
                for position, node in enumerate(nodes)}

    def deck(step):
        runs = [f"tran {number(CYCLE_STEP * PS)} {number(stop * PS)} 0 {number(step * PS)} uic"]
        runs += [meas.line() for meas in measures.values()]
        return bench.render(f"write cycle into {state.levels}", folder,
                            [f".param cl={number(constraint_load(bench) * FF)}"], sources,
                            [f"cload_{out.lower()} {out} 0 {{cl}}" for out in bench.outputs],
                            bench.switch_level_lines(state), runs)

    # the tasks of one cell run side by side and share this folder
    folder = bench.runs / "snapshot" / f"s{bench.analysis.states.index(state)}"
    with spice.folder_held(folder):
        found = spice.run_with_retry(deck, CYCLE_STEP, folder, expect=[meas.name for meas in measures.values()],
                                     spice=bench.spice, name="cycle")
    bench.count(1)

    volts = {node: meas.read(found, f"write cycle into {state.levels}") for node, meas in measures.items()}
    for net in bench.storage_nets(state) + list(bench.outputs):
        for node in bench.net_nodes(net):
            wanted = bench.vdd * state.values[net]
            if abs(volts[node] - wanted) > RAIL * bench.vdd:
                raise CharacteriseError(f"{bench.cell_name}: after the write cycle {moves} node {node} of "
                                        f"{net} is at {volts[node]:.3f} V, not {wanted:.3f} V (deck in {folder})")
    return volts
