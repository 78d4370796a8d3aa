import pytest


from rudas import spice
from rudas.measure import deck, snapshot
from rudas.measure.bench import Bench
from rudas.measure.common import CharacteriseError
from rudas.measure.waves import Transient, constant, edge

CELL = "DFFHQNx2_ASAP7_75t_R"
pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench(CELL, "tt", build=tmp_path_factory.mktemp("build"))


def stored(bench, clock, output):
    """The stable state with CLK at `clock`, D low and QN at `output`."""
    for state in bench.analysis.states:
        if state.vector == {"CLK": clock, "D": 0} and state.values["QN"] == output:
            return state
    raise AssertionError(f"no state with CLK={clock}, D=0, QN={output}")


def held(bench, state, stop=400.0):
    waves = {pin: constant(bench.vdd * state.vector[pin]) for pin in bench.inputs}
    return Transient(waves, 1.44, stop)


# Both stored values hold with every input still

@pytest.mark.parametrize("clock", [0, 1])
@pytest.mark.parametrize("output", [0, 1])
def test_stored_value_holds(bench, tmp_path, clock, output):
    state = stored(bench, clock, output)
    (result,) = bench.simulate(state, [held(bench, state)], tmp_path, f"hold QN={output}")
    assert abs(result.final["QN"] - bench.vdd * output) < 0.05 * bench.vdd


# QN keeps its value until the clock edge that changes it

def test_output_moves_only_after_the_edge(bench, tmp_path):
    state = stored(bench, 0, 0)
    ramp = bench.ramp(10.0)
    t50 = 200.0
    waves = {pin: constant(bench.vdd * state.vector[pin]) for pin in bench.inputs}
    waves["CLK"] = edge(True, t50, ramp, bench.vdd)
    (result,) = bench.simulate(state, [Transient(waves, 1.44, 500.0)], tmp_path, "capture")
    assert result.final["QN"] > 0.9 * bench.vdd
    middle, low, high = result.crossing["QN"]
    assert middle > t50
    assert low > t50 - ramp / 2


# One .ic per net is not enough: the storage check must catch it

def test_one_alias_per_net_is_caught(bench, tmp_path, monkeypatch):
    # QN=1 happens to survive one alias per net, so the stored 0 is the case that shows it
    state = stored(bench, 0, 0)

    def first_alias_only(state):
        lines = []
        for net, value in sorted(state.values.items()):
            if value not in (0, 1) or net in bench.inputs or net in ("VDD", "VSS"):
                continue
            aliases = bench.cell.aliases.get(net, [net])
            node = aliases[0] if aliases[0] in bench.cell.ports else f"xdut.{aliases[0]}"
            lines.append(f".ic v({node})={bench.vdd * value}")
        return lines

    monkeypatch.setattr(bench, "initial_lines", first_alias_only)
    with pytest.raises(CharacteriseError, match="storage net"):
        bench.simulate(state, [held(bench, state)], tmp_path, "one alias")


def test_storage_check_time_precedes_every_input():
    waves = {"CLK": edge(True, 60.0, 10.0, 0.7), "D": constant(0.0)}
    assert deck.check_time(Transient(waves, 1.0, 300.0)) == pytest.approx(53.0)


# Write cycle and the snapshot it leaves

@pytest.mark.parametrize("index", range(8))
def test_write_cycle_returns_with_every_storage_net_toggled(bench, index):
    state = bench.analysis.states[index]
    moves = snapshot.write_cycle(bench, state)
    values = state.values
    toggled = set()
    for pin, value in moves:
        values = bench.analysis.machine.transition(values, pin, value, bench.analysis.direct)
        toggled |= {net for net in bench.storage_nets(state) if values[net] != state.values[net]}
    assert toggled == set(bench.storage_nets(state))
    assert all(values[net] == value for net, value in state.values.items() if value in (0, 1))
    assert len(moves) == 6


def test_write_cycle_too_long_raises(bench, monkeypatch):
    monkeypatch.setattr("rudas.measure.snapshot.CYCLE_MOVES", 5)
    with pytest.raises(CharacteriseError, match="no write cycle"):
        snapshot.write_cycle(bench, stored(bench, 0, 0))


def test_snapshot_holds_the_state_and_charges_floating_nodes(bench):
    state = stored(bench, 0, 0)
    volts = bench.snapshot(state)
    for net in bench.storage_nets(state) + ["QN"]:
        for node in bench.net_nodes(net):
            assert abs(volts[node] - bench.vdd * state.values[net]) < 0.1 * bench.vdd, node
    # stack-internal nodes settle away from both rails, which the switch-level .ic cannot give
    assert any(0.1 * bench.vdd < value < 0.9 * bench.vdd or value < -0.05 for value in volts.values())


# A copy of the project hits the cache of the original

def test_copied_build_hits_the_cache(tmp_path):
    runner = spice.Ngspice(cache=tmp_path / "cache")
    first = Bench(CELL, "tt", build=tmp_path / "a" / "build", spice_runner=runner)
    state = stored(first, 0, 0)
    (result,) = first.simulate(state, [held(first, state, 200.0)], first.runs / "held", "held")
    runs = runner.runs
    copy = Bench(CELL, "tt", build=tmp_path / "b" / "build", spice_runner=runner)
    (again,) = copy.simulate(state, [held(copy, state, 200.0)], copy.runs / "held", "held")
    assert runner.runs == runs
    assert again.final == result.final
