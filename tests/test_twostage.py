"""The two-stage check (rudas/twostage.py) without ngspice."""

from pathlib import Path

import pytest

from rudas import twostage
from rudas.counterspice import Wave
from rudas.twostage import Check, TwoStageError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "twostage"
SAMPLES = [ROOT / "samples" / "tt" / "DFFHQNx2_ASAP7_75t_R.lib", ROOT / "samples" / "tt" / "ICGx1_ASAP7_75t_R.lib"]


@pytest.fixture(scope="module")
def design():
    return twostage.read_design(twostage.NETLIST)


# The netlist

def test_netlist_is_read(design):
    assert design.gate.name == "gate"
    assert [flop.name for flop in design.flops] == ["f0", "f1", "f2", "f3"]
    assert design.expected() == [("gate/GCLK", "rise")] + [
        (f"f{number}/QN", edge) for number in range(4) for edge in ("rise", "fall")]


def test_a_netlist_with_another_cell_fails():
    with pytest.raises(TwoStageError, match="BUFx2_ASAP7_75t_R"):
        twostage.read_design(CASES / "extra_cell.v")


# OpenSTA's arrival lines

def test_arrival_lines_are_read(design):
    found = twostage.parse_arrivals((CASES / "arrivals.txt").read_text(), design.expected())
    assert len(found) == 18
    assert found[("gate/GCLK", "rise", "max")] == 22.115026
    assert found[("f3/QN", "fall", "min")] == 84.202621


@pytest.mark.parametrize("old, new", [
    ("rudas arrival f2/QN rise max 80.817940", "rudas arrival f2/QN rise max INF"),
    ("rudas arrival f2/QN rise max 80.817940", "rudas arrival f2/QN rise max"),
    ("rudas arrival f2/QN rise max 80.817940", "rudas arrival f2/QN up max 80.817940"),
    ("rudas arrival f2/QN rise max 80.817940", "rudas arrival f2/QN rise max 80.8 ps"),
])
def test_a_garbled_arrival_line_fails(design, old, new):
    text = (CASES / "arrivals.txt").read_text()
    assert old in text
    with pytest.raises(TwoStageError, match="cannot read"):
        twostage.parse_arrivals(text.replace(old, new), design.expected())


@pytest.mark.parametrize("line, says", [
    ("rudas arrival gate/GCLK rise min 22.115026\n", "lack gate/GCLK rise min"),
    ("rudas arrival f1/QN fall max 84.202621\n", "lack f1/QN fall max"),
])
def test_a_missing_pin_or_edge_fails(design, line, says):
    text = (CASES / "arrivals.txt").read_text()
    assert line in text
    with pytest.raises(TwoStageError, match=says):
        twostage.parse_arrivals(text.replace(line, ""), design.expected())


def test_a_repeated_or_unexpected_arrival_fails(design):
    text = (CASES / "arrivals.txt").read_text()
    with pytest.raises(TwoStageError, match="twice"):
        twostage.parse_arrivals(text + "rudas arrival f0/QN rise max 80.0\n", design.expected())
    with pytest.raises(TwoStageError, match="hold f4/QN rise max"):
        twostage.parse_arrivals(text + "rudas arrival f4/QN rise max 80.0\n", design.expected())


def test_opensta_prints_every_arrival(design):
    """The committed DFFHQNx2 sample carries capacitance ranges, so GCLK's min arrival, at the lower
    end of the four CLK pins' ranges, lies below its max."""
    text = twostage.run_sta(SAMPLES, twostage.NETLIST, twostage.SDC)
    found = twostage.parse_arrivals(text, design.expected())
    for pin, edge in design.expected():
        assert 0 < found[(pin, edge, "min")] <= found[(pin, edge, "max")]
    assert found[("gate/GCLK", "rise", "min")] < found[("gate/GCLK", "rise", "max")]


# The verdict

def test_min_just_above_the_run_misses():
    assert Check("f0/QN", "rise", "min", 80.01, 80.0).missed
    assert not Check("f0/QN", "rise", "min", 79.99, 80.0).missed


def test_max_10_01_percent_above_misses():
    assert Check("gate/GCLK", "rise", "max", 110.01, 100.0).missed
    assert not Check("gate/GCLK", "rise", "max", 109.99, 100.0).missed
    assert Check("gate/GCLK", "rise", "min", 89.99, 100.0).missed


@pytest.mark.parametrize("delay, sta", [("max", 110.0), ("min", 90.0), ("max", 100.0), ("min", 100.0)])
def test_a_value_exactly_at_the_bound_passes(delay, sta):
    assert not Check("f0/QN", "fall", delay, sta, 100.0).missed


@pytest.mark.parametrize("delay, sta, spice, missed", [
    ("max", 105.0, 100.0, False),
    ("max", 100.0, 105.0, True),
    ("min", 100.0, 105.0, False),
    ("min", 105.0, 100.0, True),
])
def test_both_orders_of_unequal_values(delay, sta, spice, missed):
    item = Check("f0/QN", "fall", delay, sta, spice)
    assert item.missed is missed
    assert item.error == pytest.approx((sta - spice) / spice)
    assert ("the run" in item.problem()) is missed


def test_compare_takes_the_latest_for_max_and_the_earliest_for_min():
    sta = {("gate/GCLK", "rise", "max"): 21.0, ("gate/GCLK", "rise", "min"): 19.0}
    checks = twostage.compare(sta, {("gate/GCLK", "rise"): [20.5, 19.5]})
    assert [(item.delay, item.spice) for item in checks] == [("max", 20.5), ("min", 19.5)]
    assert not any(item.missed for item in checks)
    with pytest.raises(TwoStageError, match="never moves"):
        twostage.compare(sta, {("gate/GCLK", "rise"): []})


# The pending row

@pytest.mark.parametrize("misses, listed, fails, says", [
    (["a"], False, True, "has no range/two-stage row"),
    (["a"], True, False, "is listed"),
    ([], True, True, "still lists"),
    ([], False, False, "passes"),
])
def test_verdict(misses, listed, fails, says):
    failed, message = twostage.verdict(misses, listed)
    assert failed is fails and says in message


def test_the_row_is_read_from_the_pending_list():
    assert twostage.row_listed(CASES / "pending_listed")
    assert not twostage.row_listed(CASES / "pending_unlisted")
    with pytest.raises(TwoStageError, match="indented"):
        twostage.row_listed(CASES / "pending_garbled")
    with pytest.raises(TwoStageError, match="does not exist"):
        twostage.row_listed(CASES / "none")


# The stimulus and the run's waves

def test_each_flop_falls_at_one_measured_edge_and_rises_at_another(design):
    moves = twostage.expected_moves(design)
    assert moves[("gate/GCLK", "rise")] == [1, 2]
    for flop in design.flops:
        rises, falls = moves[(f"{flop.name}/QN", "rise")], moves[(f"{flop.name}/QN", "fall")]
        assert len(rises) == len(falls) == 1 and rises != falls
    assert sorted(moves[(f"{flop.name}/QN", "rise")][0] for flop in design.flops) == [1, 1, 2, 2]


CLOCK_AT = (200.0, 700.0, 1200.0)


def waves_of(design, delays=None):
    """A run whose clock rises at CLOCK_AT, GCLK 20 ps later and each QN as the stimulus moves it."""
    delays = delays or {}
    clock = [(at + offset, edge) for at in CLOCK_AT for offset, edge in ((0.0, 1), (250.0, -1))]
    gclk = [(at + offset, edge) for at in CLOCK_AT for offset, edge in ((20.0, 1), (270.0, -1))]
    waves = {"clk": Wave(0, clock), "gclk": Wave(0, gclk)}
    for flop in design.flops:
        start = twostage.levels(design)[flop.pins["D"]]
        crossings = []
        for number in (1, 2):
            moved = start[number] != start[number - 1]
            if moved:
                edge = 1 if start[number] == 0 else -1
                delay = delays.get((f"{flop.name}/QN", number), 80.0)
                crossings.append((CLOCK_AT[number] + delay, edge))
        waves[flop.pins["QN"]] = Wave(1 - start[0], crossings)
    return waves


def test_arrivals_are_read_from_the_waves(design):
    found = twostage.arrivals(design, waves_of(design, {("f1/QN", 1): 78.0}), 500.0)
    assert found[("gate/GCLK", "rise")] == [20.0, 20.0]
    assert found[("f1/QN", "rise")] == [78.0]
    assert found[("f0/QN", "rise")] == [80.0]


def test_a_pin_that_does_not_make_its_edge_fails(design):
    waves = waves_of(design)
    waves["qn2"] = Wave(waves["qn2"].start, waves["qn2"].crossings[:1])
    with pytest.raises(TwoStageError, match="f2/QN makes no edge after clock edge 2"):
        twostage.arrivals(design, waves, 500.0)
    waves = waves_of(design)
    waves["qn0"] = Wave(1 - waves["qn0"].start, [(t, -edge) for t, edge in waves["qn0"].crossings])
    with pytest.raises(TwoStageError, match="f0/QN is not 1 after the first clock edge"):
        twostage.arrivals(design, waves, 500.0)


def test_a_missing_clock_edge_fails(design):
    waves = waves_of(design)
    waves["clk"] = Wave(0, waves["clk"].crossings[2:])
    with pytest.raises(TwoStageError, match="rose 2 times"):
        twostage.arrivals(design, waves, 500.0)


def test_a_missing_liberty_file_exits_1(tmp_path, capsys):
    assert twostage.main(["--liberty", str(tmp_path / "none.lib"), "--build", str(tmp_path)]) == 1
    assert "none.lib does not exist" in capsys.readouterr().err
