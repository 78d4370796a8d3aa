"""The counter's timed paths: OpenSTA's report read, paths matched to a run, the 10 % gate, the
stage bound, the SDF annotation and the activity of the nets."""

import re
from pathlib import Path

import numpy
import pytest

from rudas import boolean, cellmodels, counterspice, liberty, libfunction, pathcheck, paths, stages
from rudas.counter import CounterError, read_netlist
from rudas.counterspice import Deck, Stimulus, Wave

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "counter" / "paths_report.txt"
NETLIST = ROOT / "sta" / "counter_mapped.v"
SAMPLES = sorted((ROOT / "samples" / "tt").glob("*.lib"))


@pytest.fixture(scope="module")
def netlist():
    return read_netlist(NETLIST)


@pytest.fixture(scope="module")
def library():
    return cellmodels.read_library(SAMPLES)


# OpenSTA's report

def test_report_is_read():
    found = paths.parse_report(CASE.read_text())
    assert [(path.key, path.rank) for path in found] == [
        (("max", "rise", "_20_/D"), 0), (("max", "rise", "_21_/D"), 0), (("max", "rise", "_21_/D"), 1)]
    first = found[0]
    assert [point.pin for point in first.points] == ["clk", "gate/CLK", "gate/GCLK", "_20_/CLK", "_20_/QN",
                                                     "_19_/A", "_19_/Y", "_20_/D"]
    queue = first.points[4]
    assert (queue.edge, queue.slew, queue.load, queue.arrival, queue.cell) == \
        (1, 22.439, 1.474, 83.25, "DFFHQNx2_ASAP7_75t_R")
    assert first.points[5].load is None and first.arrival == 104.05 and first.startpoint == "_20_"
    # the NOR's output falls on the second path: the edge mark is read, not assumed
    assert [point.edge for point in found[1].points if point.pin.startswith("_13_")] == [1, -1]


@pytest.mark.parametrize("old, new, says", [
    ("   61.135   83.250 ^ _20_/QN", "   61.1x5   83.250 ^ _20_/QN", "figures"),
    ("83.250 ^ _20_/QN", "83.250 ~ _20_/QN", "cannot read"),
    ("                            104.050   data arrival time\n", "", "clock reconvergence"),
])
def test_a_garbled_report_fails(old, new, says):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(paths.PathError, match=says):
        paths.parse_report(text.replace(old, new, 1))


def test_a_block_without_a_path_fails():
    with pytest.raises(paths.PathError, match="no path"):
        paths.parse_report("rudas path max rise _20_/D\nNo paths found.\nrudas end\n")
    with pytest.raises(paths.PathError, match="no path block"):
        paths.parse_report("Startpoint: _20_\n")
    text = CASE.read_text()
    with pytest.raises(paths.PathError, match="ends inside"):
        paths.parse_report(text[:text.rindex("rudas end")])


# Paths against a run

CLOCK_AT = (100.0, 600.0, 1100.0)


def flat_waves(netlist):
    nets = {"clk", "enable", "test_enable"} | {net for i in netlist.instances for net in i.pins.values()}
    return {net: Wave(0, []) for net in nets}


def driven(netlist, queue_rises):
    """A run whose clock rises at CLOCK_AT; QN of _20_ rises queue_rises[k] ps after edge k and its
    buffer 20 ps later, so that the path to _20_/D rising is driven there, or both fall (None)."""
    waves = flat_waves(netlist)
    waves["clk"] = Wave(0, [c for at in CLOCK_AT for c in ((at, 1), (at + 250, -1))])
    waves["gated_clock"] = Wave(0, [c for at in CLOCK_AT for c in ((at + 20, 1), (at + 270, -1))])
    queue, buffer = [], []
    for at, rise in zip(CLOCK_AT, queue_rises):
        queue.append((at + 60, -1) if rise is None else (at + rise, 1))
        buffer.append((at + 80, -1) if rise is None else (at + rise + 20, 1))
    waves["_01_"] = Wave(0, queue)
    waves["_07_ [ 0 ]"] = Wave(0, buffer)
    deck = Deck("", {}, list(CLOCK_AT), 1600.0, 0.7, [0, 1, 2], [1, 1, 1])
    return waves, deck


def test_a_driven_path_is_timed(netlist):
    (path, *_) = paths.parse_report(CASE.read_text())
    waves, deck = driven(netlist, [80.0, None, None])
    (row,) = paths.compare([path], netlist, waves, deck, 500.0, [path.key])
    assert row.match.cycle == 0 and row.match.arrivals == [0, 0, 20, 20, 80, 80, 100, 100]
    assert row.spice == 100.0 and row.error == pytest.approx(0.0405)


@pytest.mark.parametrize("rises", [[80.0, None, 82.0], [82.0, None, 80.0]])
def test_max_takes_the_latest_cycle_and_min_the_earliest(netlist, rises):
    (path, *_) = paths.parse_report(CASE.read_text())
    waves, deck = driven(netlist, rises)
    (late,) = paths.compare([path], netlist, waves, deck, 500.0, [path.key])
    assert late.spice == 102.0
    early_path = paths.TimedPath("min", path.edge, path.endpoint, 0, path.startpoint, path.points)
    (early,) = paths.compare([early_path], netlist, waves, deck, 500.0, [early_path.key])
    assert early.spice == 100.0


def test_a_path_the_run_never_drives_fails(netlist):
    found = paths.parse_report(CASE.read_text())
    waves, deck = driven(netlist, [80.0, None, None])
    with pytest.raises(paths.PathError, match="none of OpenSTA's 2 paths"):
        paths.compare(found, netlist, waves, deck, 500.0, [path.key for path in found])


def test_a_disabled_cycle_drives_no_path(netlist):
    (path, *_) = paths.parse_report(CASE.read_text())
    waves, deck = driven(netlist, [80.0, None, None])
    deck.enabled[0] = 0
    with pytest.raises(paths.PathError, match="none of OpenSTA's 1 paths"):
        paths.compare([path], netlist, waves, deck, 500.0, [path.key])


def test_an_end_missing_from_either_side_fails(netlist):
    (path, *_) = paths.parse_report(CASE.read_text())
    waves, deck = driven(netlist, [80.0, None, None])
    with pytest.raises(paths.PathError, match="lacks max fall _20_/D"):
        paths.compare([path], netlist, waves, deck, 500.0, [path.key, ("max", "fall", "_20_/D")])
    with pytest.raises(paths.PathError, match="has max rise _20_/D beyond"):
        paths.compare([path], netlist, waves, deck, 500.0, [])
    del waves["_07_ [ 0 ]"]
    with pytest.raises(paths.PathError, match="no waveform of _07_"):
        paths.compare([path], netlist, waves, deck, 500.0, [path.key])


def test_every_flop_data_pin_is_expected(netlist, library):
    ends = paths.expected_ends(netlist, library)
    assert len(ends) == 16 and ("min", "fall", "_23_/D") in ends
    assert not [end for end in ends if end[2].endswith("/CLK")]


def row(error, spice=100.0):
    path = paths.TimedPath("max", "rise", "x/D", 0, "x", [paths.Point("x/D", "c", 1, spice * (1 + error), 10.0)])
    return paths.Row(path, paths.Match(0, 0, 0.0, [spice]), [])


def test_the_gate_holds_10_percent_either_way():
    assert paths.gate([row(0.0999), row(-0.0999)]) == []
    outside = [row(0.1001), row(-0.1001)]
    assert paths.gate(outside) == outside


def sided(delay, sta, spice=100.0):
    path = paths.TimedPath(delay, "rise", "x/D", 0, "x", [paths.Point("x/D", "c", 1, sta, 10.0)])
    return paths.Row(path, paths.Match(0, 0, 0.0, [spice]), [])


def test_max_below_and_min_above_the_run_are_on_the_wrong_side():
    # just past the run either way, and exactly at it
    below, above = sided("max", 99.99), sided("min", 100.01)
    assert paths.wrong_side([sided("max", 100.0), below, sided("min", 100.0), above]) == [below, above]
    assert paths.wrong_side([sided("max", 100.01), sided("min", 99.99)]) == []


def test_a_wrong_side_path_must_be_listed_and_a_listed_row_must_miss():
    misses = [sided("min", 103.0)]
    assert paths.side_verdict(misses, False, "side/counter-tt")[0] is True
    assert paths.side_verdict(misses, True, "side/counter-tt")[0] is False
    assert paths.side_verdict([], True, "side/counter-tt")[0] is True
    assert paths.side_verdict([], False, "side/counter-tt") == (False, "every path lies on the pessimistic side")


@pytest.mark.parametrize("errors", [(0.02, -0.07), (-0.07, 0.02)])
def test_worst_path_is_the_largest_error_in_either_order(errors):
    rows = [row(error) for error in errors]
    assert paths.worst(rows).error == pytest.approx(-0.07)
    with pytest.raises(paths.PathError):
        paths.worst([])


def test_one_arrival_is_the_sum_of_our_tables(tmp_path):
    """OpenSTA's arrival at _20_/D rising against the three stages worked out here from the sample
    tables: each delay interpolated at the slew the stage before gives and the sum of the pin
    capacitances on the net."""
    from liberty.parser import parse_liberty

    merged = tmp_path / "samples.lib"
    merged.write_text(liberty.merge(SAMPLES, "rudas_tt"))
    text = paths.run_sta([merged], NETLIST, ROOT / "sta" / "counter.sdc")
    (path, *_) = [p for p in paths.parse_report(text) if p.key == ("max", "rise", "_20_/D")]
    cells = {}
    for sample in SAMPLES:
        for cell in parse_liberty(sample.read_text()).get_groups("cell"):
            cells[str(cell.args[0]).strip('"')] = cell

    def pin(cell, name):
        (found,) = [p for p in cells[cell].get_groups("pin") if str(p.args[0]).strip('"') == name]
        return found

    def lookup(cell, output, related, table_name, slew, load):
        """The greatest over the groups of the arc, each interpolated bilinearly."""
        values = []
        for timing in pin(cell, output).get_groups("timing"):
            if str(timing.get("related_pin")).strip('"') != related:
                continue
            for group in timing.get_groups(table_name):
                xs = [float(x) for x in group.get_array("index_1")[0]]
                ys = [float(y) for y in group.get_array("index_2")[0]]
                grid = group.get_array("values")
                i = max(k for k in range(len(xs) - 1) if xs[k] <= slew or k == 0)
                j = max(k for k in range(len(ys) - 1) if ys[k] <= load or k == 0)
                u, v = (slew - xs[i]) / (xs[i + 1] - xs[i]), (load - ys[j]) / (ys[j + 1] - ys[j])
                values.append((1 - u) * (1 - v) * grid[i][j] + u * (1 - v) * grid[i + 1][j]
                              + (1 - u) * v * grid[i][j + 1] + u * v * grid[i + 1][j + 1])
        return max(values)

    def rise_cap(cell, name):
        return float(pin(cell, name).get("rise_capacitance"))

    dff, icg, inv, nor, buf = ("DFFHQNx2_ASAP7_75t_R", "ICGx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
                               "NOR2xp33_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
    clock_load = 4 * rise_cap(dff, "CLK")
    queue_load = rise_cap(inv, "A") + rise_cap(nor, "A") + rise_cap(buf, "A")
    gate = lookup(icg, "GCLK", "CLK", "cell_rise", 20.0, clock_load)
    gate_slew = lookup(icg, "GCLK", "CLK", "rise_transition", 20.0, clock_load)
    flop = lookup(dff, "QN", "CLK", "cell_rise", gate_slew, queue_load)
    flop_slew = lookup(dff, "QN", "CLK", "rise_transition", gate_slew, queue_load)
    buffer = lookup(buf, "Y", "A", "cell_rise", flop_slew, rise_cap(dff, "D"))
    assert path.arrival == pytest.approx(gate + flop + buffer, abs=0.5)
    # a swapped edge at the flop would be far off
    swapped = lookup(dff, "QN", "CLK", "cell_fall", gate_slew, queue_load)
    assert abs(gate + swapped + buffer - path.arrival) > 1.0


# Stages

def stage(sta, direct):
    return stages.Stage("x", "c", "A", "Y", 1, 10.0, 1.0, {}, sta, direct)


@pytest.mark.parametrize("direct, inside, outside", [(30.0, 30.59, 30.61), (10.0, 10.49, 10.51),
                                                     (10.0, 9.51, 9.49)])
def test_a_stage_holds_2_percent_or_half_a_picosecond(direct, inside, outside):
    assert stages.misses([stage(inside, direct)]) == []
    assert len(stages.misses([stage(outside, direct)])) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_stage_in_either_order(order):
    found = [stage(30.3, 30.0), stage(10.45, 10.0)]
    found = found[::-1] if order else found
    assert stages.worst(found).direct == 10.0


def test_a_stage_without_its_direct_run_fails():
    with pytest.raises(stages.StageError, match="no direct run"):
        stages.misses([stage(10.0, None)])


# The counter deck's pieces

def test_constraints_are_read_once_each(tmp_path):
    constraints = counterspice.read_sdc()
    assert (constraints.period, constraints.transition, constraints.load) == (500.0, 20.0, 1.0)
    text = (ROOT / "sta" / "counter.sdc").read_text()
    for old, new, says in [("-period 500", "-period 5x0", "not a number"),
                           ("set_load 1 [all_outputs]", "", "0 lines give the load"),
                           ("set_load 1 [all_outputs]", "set_load 1 [all_outputs]\nset_load 2 [all_outputs]",
                            "2 lines give the load")]:
        path = tmp_path / "counter.sdc"
        path.write_text(text.replace(old, new))
        with pytest.raises(CounterError, match=says):
            counterspice.read_sdc(path)
    with pytest.raises(CounterError, match="do not exist"):
        counterspice.read_sdc(tmp_path / "none.sdc")


def test_node_names_are_unique():
    assert counterspice.node_names(["count [ 3 ]", "_08_ [ 1 ]"]) == {"count [ 3 ]": "n_count_3_",
                                                                     "_08_ [ 1 ]": "n__08__1_"}
    with pytest.raises(CounterError, match="both map"):
        counterspice.node_names(["a [ 1 ]", "a_1_"])


def test_crossings_are_interpolated():
    time = [0.0, 10.0, 20.0, 30.0]
    found = counterspice.crossings(numpy.array(time), numpy.array([0.0, 0.5, 0.7, 0.1]), 0.35)
    # 0.35 is 0.35 of the way from 0 to 0.5, and 0.35 of 0.6 down from 0.7 to 0.1
    assert found == [(7.0, 1), (pytest.approx(20.0 + 10.0 * 0.35 / 0.6), -1)]


def test_share_of_time_high_by_hand():
    wave = Wave(1, [(100.0, -1), (400.0, 1)])
    # high from 0 to 100 and from 400 to 500 of the window 50 to 500
    assert wave.share_high(50.0, 500.0) == pytest.approx(150.0 / 450.0)
    assert Wave(0, []).share_high(0.0, 10.0) == 0.0 and wave.level(200.0) == 0
    with pytest.raises(CounterError):
        wave.share_high(10.0, 10.0)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(n_a)\n0 0\n1e-12 0.7\n")
    assert counterspice.read_crossings(path, ["n_a"], 0.35)["n_a"]["crossings"] == [(0.5, 1)]
    with pytest.raises(CounterError, match="columns"):
        counterspice.read_crossings(path, ["n_b"], 0.35)
    path.write_text("")
    with pytest.raises(CounterError, match="empty"):
        counterspice.read_crossings(path, ["n_a"], 0.35)


def test_the_registers_show_the_count(netlist, library):
    inputs = {"clk": 0, "enable": 1, "test_enable": 0}
    for count in (0, 5, 15):
        registers = counterspice.registers_for(netlist, library, count, inputs)
        values = counterspice.logic(netlist, library, registers, inputs)
        assert counterspice.count_of(values) == count
        # each flop's D holds the next count
        assert sum(values[f"_0{8 if bit else 7}_ [ {bit} ]"] << bit for bit in range(4)) == (count + 1) % 16


# SDF

ANNOTATED = """\
                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            41          41           0
----------------------------------------------------------------
                                     73          73           0

                                                          Not
Check type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell setup arcs                       8           8           0
----------------------------------------------------------------
                                     16          15           1
"""


def test_annotation_totals_are_read():
    assert pathcheck.annotation(ANNOTATED) == [(73, 73, 0), (16, 15, 1)]
    with pytest.raises(CounterError, match="1 annotation totals"):
        pathcheck.annotation(ANNOTATED[:ANNOTATED.index("Not\nCheck")])


@pytest.mark.parametrize("when, sdf", [("(ENA * !SE)", "ENA & ~SE"), ("!(A * B)", "~(A & B)"),
                                       ("A * B + !A * !B", "A & B | ~A & ~B"), ("(A + B) * C", "(A | B) & C"),
                                       ("A ^ B * C", "A ^ B & C"), ("!A'", "~~A")])
def test_sdf_condition_is_the_same_function(when, sdf):
    assert libfunction.sdf_condition(when) == sdf
    variables = sorted(boolean.names(boolean.parse(when)))
    assert boolean.truth_set(sdf.replace("~", "!"), variables) == boolean.truth_set(when, variables)


def test_written_samples_carry_sdf_cond_and_max_transition():
    for sample in SAMPLES:
        text = sample.read_text()
        for group in re.findall(r"timing \(\) \{(.*?)\n      \}", text, re.S):
            when = re.search(r'when : "([^"]*)"', group)
            cond = re.search(r'sdf_cond : "([^"]*)"', group)
            assert (when is None) == (cond is None), sample.name
            if when:
                assert cond.group(1) == libfunction.sdf_condition(when.group(1))
        greatest = max(float(index.split(",")[-1]) for index in
                       re.findall(r'index_1 \("([^"]*)"\);\s*index_2', text))
        inputs = re.findall(r"direction : input;(.*?)(?:timing|\n    \})", text, re.S)
        assert inputs and all(f"max_transition : {greatest:g};" in pin for pin in inputs), sample.name


# Activity

def test_activity_against_a_hand_count(tmp_path, library):
    """A short run from count 2 over six enabled edges: the counts after them are 3 to 8, so the
    NOR of the two low flops (count[0] and count[1] both 1) is high after edges 0 and 4 of 6, and
    count[2] after edges 1 to 4; each share is that count over six periods."""
    counter = counterspice.Counter(NETLIST, library, build=tmp_path / "build")
    stimulus = Stimulus(start=2, enables=[1] * 6, title="activity test")
    deck, waves = counter.run(stimulus, tmp_path / "run")
    shares, window = pathcheck.activity(waves, deck)
    assert window == (deck.edges[0], deck.edges[-1] + 500.0)
    after = [(count + 1) % 16 for count in deck.counts]
    assert after == [3, 4, 5, 6, 7, 8]
    both_low_flops = sum(1 for count in after if count & 3 == 3) / len(after)
    bit2 = sum(1 for count in after if count & 4) / len(after)
    assert (both_low_flops, bit2) == (pytest.approx(2 / 6), pytest.approx(4 / 6))
    # each pulse is longer or shorter than its periods by the difference of its rise and fall
    # delays, some 15 ps of the 3000 ps window, so the hand count holds to 0.02 (a swapped sense
    # or a factor of 2 is 0.33 away)
    assert shares["_04_"] == pytest.approx(both_low_flops, abs=0.02)
    assert shares["count [ 2 ]"] == pytest.approx(bit2, abs=0.02)
    assert shares["test_enable"] == 0.0 and shares["clk"] == pytest.approx(0.5, abs=0.001)


def test_clock_arrivals_at_every_flop(netlist, library):
    found = paths.parse_report(CASE.read_text())
    waves, deck = driven(netlist, [80.0, None, None])
    with pytest.raises(paths.PathError, match="no path of OpenSTA's goes through _22_/CLK"):
        paths.clock_arrivals(found, netlist, library, waves, deck, 500.0)
    clocks = [paths.TimedPath("max", "rise", f"{flop}/D", 0, flop,
                              [paths.Point(f"{flop}/CLK", "DFFHQNx2_ASAP7_75t_R", 1, 22.0 + number, 20.0)])
              for number, flop in enumerate(("_20_", "_21_", "_22_", "_23_"))]
    arrivals = paths.clock_arrivals(found + clocks, netlist, library, waves, deck, 500.0)
    assert [(a.pin, a.sta, a.spice) for a in arrivals] == [
        ("_20_/CLK", 22.115, 20.0), ("_21_/CLK", 23.0, 20.0), ("_22_/CLK", 24.0, 20.0), ("_23_/CLK", 25.0, 20.0)]
    assert arrivals[0].error == pytest.approx(0.10575)
    deck.enabled[:] = [0, 0, 0]
    with pytest.raises(paths.PathError, match="never clocks"):
        paths.clock_arrivals(found + clocks, netlist, library, waves, deck, 500.0)
