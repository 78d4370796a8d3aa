"""Counter stages against direct runs of their cells alone."""

from dataclasses import dataclass

from rudas.measure.common import FINE_STEP
from rudas.measure.delay import case_output, delay_cases, measure_points
from rudas.counter import CounterError, pin_net

SHARE = 0.02                  # of the direct delay
FLOOR = 0.5                   # ps


class StageError(CounterError):
    pass


@dataclass
class Stage:
    instance: str
    cell: str
    pin: str                  # the input
    output: str
    edge: int                 # the output's, +1 rise or -1 fall
    slew: float               # ps at the input, as OpenSTA has it
    load: float               # fF at the output, as OpenSTA has it
    side: dict                # the other inputs' levels when the input moves
    sta: float                # OpenSTA's increment, ps
    direct: float = None      # the cell alone in ngspice, ps

    @property
    def key(self):
        return (self.instance, self.pin, self.output, self.edge, self.slew, self.load,
                tuple(sorted(self.side.items())))

    @property
    def error(self):
        return self.sta - self.direct

    @property
    def bound(self):
        return max(SHARE * abs(self.direct), FLOOR)

    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in sorted(self.side.items()))
        edge = "rise" if self.edge > 0 else "fall"
        return f"{self.instance} ({self.cell}) {self.pin} to {self.output} {edge}" + (f" with {side}" if side else "")


def stages(rows, netlist, library, waves):
    """The distinct stages of the rows' paths, each with the side levels of its cycle in the run:
    each side input's level when the stage's input crosses 50 %, and the output's before it."""
    found = {}
    instances = {instance.name: instance for instance in netlist.instances}
    for row in rows:
        points = row.path.points
        for index, point in enumerate(points):
            if point.load is None or index == 0 or "/" not in point.pin:
                continue
            entry = points[index - 1]
            name, output = point.pin.rsplit("/", 1)
            if entry.pin.rsplit("/", 1)[0] != name:
                raise StageError(f"{row.path.label()}: {point.pin} follows {entry.pin} of another instance")
            instance = instances[name]
            pin = entry.pin.rsplit("/", 1)[1]
            moved = row.match.at + row.match.arrivals[index - 1]
            side = {other: waves[net].level(moved) for other, net in instance.pins.items()
                    if other != pin and other in library[instance.cell].inputs}
            side[output] = waves[pin_net(point.pin, netlist)].level(moved)
            stage = Stage(name, instance.cell, pin, output, point.edge, entry.slew, point.load, side,
                          point.arrival - entry.arrival)
            found.setdefault(stage.key, stage)
    return list(found.values())


def case_for(bench, stage):
    """The delay case of the cell's own tables that the stage runs: its input, output edge and the
    stable state of its side levels (the output's level before the move among them)."""
    wanted = dict(stage.side)
    before = wanted.pop(stage.output)
    edge = "rise" if stage.edge > 0 else "fall"
    for arc, output_edge, minterm, case in delay_cases(bench):
        if case["pin"] != stage.pin or arc["pin"] != stage.output or output_edge != edge:
            continue
        state = bench.analysis.states[case["state"]]
        if state.values[stage.output] == before and all(state.vector[p] == v for p, v in wanted.items()):
            return dict(case, output=stage.output)
    raise StageError(f"{stage.label()}: no delay case of {stage.cell} has these side levels")


def run_direct(stage, bench, folder):
    case = case_for(bench, stage)
    ((delay, _),) = measure_points(bench, case, [(stage.slew, stage.load)], folder, step=FINE_STEP)
    if case_output(bench, case) != stage.output:
        raise StageError(f"{stage.label()}: the case measures {case_output(bench, case)}")
    stage.direct = delay
    return stage


def misses(found):
    """The stages whose OpenSTA increment is further than the bound from the direct run."""
    for stage in found:
        if stage.direct is None:
            raise StageError(f"{stage.label()}: no direct run")
    return [stage for stage in found if abs(stage.error) > stage.bound]


def worst(found):
    """The stage of the greatest error over its bound; the first of equals."""
    if not found:
        raise StageError("no stage to judge")
    return max(found, key=lambda stage: abs(stage.error) / stage.bound)
