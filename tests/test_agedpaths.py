"""The aged counter's checks (rudas/agedpaths.py): the pessimistic side of a derated path on max and
min, the 10 % band just past each limit, the derate/sdc row of signoff/pending, and the aged
copies of the counter's instances."""

import re
from pathlib import Path

import pytest

from rudas import agedpaths, liberty, paths
from rudas.agedpaths import AgedPathError, Bound


def bound(delay, error, spice=100.0):
    path = paths.TimedPath(delay, "rise", "x/D", 0, "x", [paths.Point("x/D", "c", 1, spice * (1 + error), 10.0)])
    return Bound(paths.Row(path, paths.Match(0, 0, 0.0, [spice]), []))


@pytest.mark.parametrize("delay, above, below", [("max", True, False), ("min", False, True)])
def test_pessimistic_side_of_max_and_min(delay, above, below):
    assert bound(delay, 0.02).pessimistic is above
    assert bound(delay, -0.02).pessimistic is below
    assert bound(delay, 0.0).pessimistic


def test_derate_band_just_past_10_percent():
    inside = [bound("max", 0.0999), bound("min", -0.0999)]
    assert agedpaths.derate_misses(inside) == []
    outside = [bound("max", 0.1001), bound("min", -0.1001)]
    assert agedpaths.derate_misses(outside) == outside


def test_an_optimistic_path_misses_inside_the_band():
    optimistic = [bound("max", -0.001), bound("min", 0.001)]
    assert agedpaths.derate_misses(optimistic) == optimistic


def test_library_file_is_held_to_its_side_alone():
    far = [bound("max", 0.25), bound("min", -0.25)]
    assert agedpaths.library_misses(far) == []
    optimistic = [bound("max", -0.001), bound("min", 0.001)]
    assert agedpaths.library_misses(optimistic) == optimistic


@pytest.mark.parametrize("misses, listed, fails, says", [
    (["a"], False, True, "has no derate/sdc row"),
    (["a"], True, False, "is listed"),
    ([], True, True, "still lists"),
    ([], False, False, "passes"),
])
def test_derate_verdict(misses, listed, fails, says):
    failed, message = agedpaths.derate_verdict(misses, listed)
    assert failed is fails and says in message


def test_derate_row_is_read_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# derate/sdc in a comment does not count\ncorner/ff    not built\n")
    assert not agedpaths.derate_listed(pending)
    pending.write_text("corner/ff    not built\nderate/sdc   misses\n")
    assert agedpaths.derate_listed(pending)
    pending.write_text("derate/sdc/extra   another key\n")
    assert not agedpaths.derate_listed(pending)
    with pytest.raises(AgedPathError, match="does not exist"):
        agedpaths.derate_listed(tmp_path / "none")


def test_missing_or_garbled_stress_file_fails(tmp_path):
    with pytest.raises(AgedPathError, match="does not exist"):
        agedpaths.check([], [], "x.sdc", tmp_path / "none.json", "n.v", "c.sdc", tmp_path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"instances\": ")
    with pytest.raises(AgedPathError, match="garbled"):
        agedpaths.check([], [], "x.sdc", garbled, "n.v", "c.sdc", tmp_path)


class Instance:
    def __init__(self, name, cell):
        self.name, self.cell = name, cell


class Netlist:
    def __init__(self, instances):
        self.instances = instances


class Counter:
    def __init__(self, instances):
        self.netlist = Netlist(instances)


def test_each_instance_gets_its_own_copy():
    counter = Counter([Instance("_1_", "INVx1_ASAP7_75t_R"), Instance("_2_", "INVx1_ASAP7_75t_R")])
    stress = {"instances": {
        "_1_": {"cell": "INVx1_ASAP7_75t_R", "source": "counter activity", "shifts": {"M0": 0.010, "M1": 0.020}},
        "_2_": {"cell": "INVx1_ASAP7_75t_R", "source": "counter activity", "shifts": {"M0": 0.030, "M1": 0.040}}}}
    text, names = agedpaths.copies(counter, stress)
    assert names == {"_1_": "INVx1_ASAP7_75t_R__x_1_", "_2_": "INVx1_ASAP7_75t_R__x_2_"}
    first, second = text.split(".subckt INVx1_ASAP7_75t_R__x_2_")
    assert "delvtrand=-0.01" in first and "delvtrand=-0.02" in first and "delvtrand=-0.03" not in first
    assert "delvtrand=-0.03" in second and "delvtrand=-0.04" in second
    assert ".subckt PM_" not in text


def test_an_instance_without_shifts_fails():
    counter = Counter([Instance("_1_", "INVx1_ASAP7_75t_R")])
    with pytest.raises(AgedPathError, match="no shifts of instance _1_"):
        agedpaths.copies(counter, {"instances": {}})
    with pytest.raises(AgedPathError, match="not INVx1"):
        agedpaths.copies(counter, {"instances": {"_1_": {"cell": "BUFx2_ASAP7_75t_R", "source": "x",
                                                        "shifts": {}}}})


def test_one_derated_arrival_by_hand(tmp_path):
    """OpenSTA's arrival at _22_/D rising with the committed derates against each stage of the
    underated path scaled by hand by its cell's late derate for the edge at the stage's input."""
    root = Path(__file__).resolve().parent.parent
    merged = tmp_path / "samples.lib"
    merged.write_text(liberty.merge(sorted((root / "samples" / "tt").glob("*.lib")), "rudas_tt"))
    netlist, sdc = root / "sta" / "counter_mapped.v", root / "sta" / "counter.sdc"
    derates = root / "samples" / "sdc" / "rudas_tt_aged_derate.sdc"
    late = {(cell, edge): float(value) for edge, value, cell in re.findall(
        r"^set_timing_derate -cell_delay -late -(rise|fall) (\S+) \[get_lib_cells \*/(\S+)\]$",
        derates.read_text(), re.MULTILINE)}

    def path(sdc_files):
        found = paths.parse_report(paths.run_sta([merged], netlist, sdc_files))
        return next(p for p in found if p.key == ("max", "rise", "_22_/D"))

    plain, derated = path([sdc]), path([sdc, derates])
    assert [point.pin for point in plain.points] == [point.pin for point in derated.points]
    by_hand, previous = 0.0, None
    for point in plain.points:
        if previous is not None and point.load is not None:
            edge = "rise" if previous.edge > 0 else "fall"
            by_hand += (point.arrival - previous.arrival) * late[(point.cell, edge)]
        elif previous is not None:
            by_hand += point.arrival - previous.arrival
        previous = point
    assert late[("NOR2xp33_ASAP7_75t_R", "fall")] == pytest.approx(1.1521)
    assert derated.arrival == pytest.approx(by_hand, abs=0.01)
    assert derated.arrival > plain.arrival * 1.05


class RunCounter(Counter):
    class constraints:
        period = 500.0

    def run(self, stimulus, folder):
        return None, None


@pytest.mark.parametrize("order", [(130.0, 125.0), (125.0, 130.0)])
def test_fresh_arrival_is_latest_for_max_and_earliest_for_min(monkeypatch, order):
    rows = [bound("max", 0.0).row, bound("min", 0.0).row]
    monkeypatch.setattr(agedpaths.paths, "matches", lambda path, *rest: [
        paths.Match(cycle, 0, 0.0, [arrival]) for cycle, arrival in enumerate(order)])
    found = agedpaths.fresh_arrivals(rows, RunCounter([]), "run")
    assert found == {("max", "rise", "x/D"): 130.0, ("min", "rise", "x/D"): 125.0}


def test_an_aged_path_the_fresh_run_never_drives_fails(monkeypatch):
    monkeypatch.setattr(agedpaths.paths, "matches", lambda path, *rest: [])
    with pytest.raises(AgedPathError, match="drives no cycle"):
        agedpaths.fresh_arrivals([bound("max", 0.0).row], RunCounter([]), "run")
