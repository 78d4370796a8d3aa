"""The second simulation of alpha (rudas/activity.py): its schedule, its comparison, and the run
of DFFHQNx2 at tt against the Markov alpha, within 0.05 on every transistor."""

from pathlib import Path

import pytest

from rudas import activity, stress
from rudas.measure.bench import Bench
from rudas.activity import ActivityError

PROFILE = Path(__file__).resolve().parent.parent / "config" / "mission_profile.toml"
PINS = {"CLK", "D", "SE", "SI", "ENA", "RESETN", "SETN"}


def test_schedule_is_the_same_for_one_seed_and_differs_for_another():
    first, end = activity.schedule(["CLK", "D"], {"CLK": 0.5, "D": 0.3}, cycles=20, seed=7)
    again, _ = activity.schedule(["CLK", "D"], {"CLK": 0.5, "D": 0.3}, cycles=20, seed=7)
    other, _ = activity.schedule(["CLK", "D"], {"CLK": 0.5, "D": 0.3}, cycles=20, seed=8)
    assert first == again and first["D"] != other["D"]
    assert end == pytest.approx(activity.FIRST_EDGE + 20 * activity.PERIOD)


def test_schedule_timing_by_hand():
    # CLK high 0.8 of a 500 ps period: rises at 100, falls at 500, rises at 600; D moves 30 ps after each
    changes, end = activity.schedule(["CLK", "D"], {"CLK": 0.8, "D": 0.5}, cycles=2, seed=1)
    assert [t for t, _ in changes["CLK"]] == pytest.approx([100.0, 500.0, 600.0, 1000.0])
    assert [level for _, level in changes["CLK"]] == [1, 0, 1, 0]
    assert [t for t, _ in changes["D"]] == pytest.approx([130.0, 530.0, 630.0, 1030.0])
    assert end == pytest.approx(1100.0)


def test_schedule_share_of_draws():
    changes, _ = activity.schedule(["CLK", "D"], {"CLK": 0.5, "D": 0.3}, cycles=2000, seed=3)
    share = sum(level for _, level in changes["D"]) / len(changes["D"])
    assert share == pytest.approx(0.3, abs=0.02)


def test_a_clock_without_edges_fails():
    with pytest.raises(ActivityError, match="no edge"):
        activity.schedule(["CLK", "D"], {"CLK": 1.0, "D": 0.3}, cycles=2)


def test_pwl_skips_repeated_levels():
    assert activity.pwl(0, [(100.0, 0), (200.0, 1), (300.0, 1)], 20.0, 0.7) == "0 0 190p 0 210p 0.7"


DEVICES = [{"device": "MN", "type": "nmos", "gate": "a", "alpha": 0.3},
           {"device": "MP", "type": "pmos", "gate": "a", "alpha": 0.7}]


def test_compare_by_type():
    rows = activity.compare(DEVICES, {"a": 0.32})
    assert rows[0][4] == pytest.approx(0.32) and rows[1][4] == pytest.approx(0.68)
    assert rows[0][5] == pytest.approx(0.02) and rows[1][5] == pytest.approx(-0.02)


@pytest.mark.parametrize("share, missed", [(0.349, []), (0.351, ["MN", "MP"]), (0.251, []), (0.249, ["MN", "MP"])])
def test_misses_just_either_side_of_the_bound(share, missed):
    assert [row[0] for row in activity.misses(activity.compare(DEVICES, {"a": share}))] == missed


def test_compare_fails_on_a_missing_or_garbled_share():
    with pytest.raises(ActivityError, match="no share of time for gate net a"):
        activity.compare(DEVICES, {"b": 0.3})
    with pytest.raises(ActivityError, match="outside 0 to 1"):
        activity.compare(DEVICES, {"a": 1.2})


@pytest.mark.spice
def test_dffhqnx2_alpha_against_ngspice(tmp_path):
    profile = stress.read_profile(PROFILE, PINS)
    result = stress.stress("DFFHQNx2_ASAP7_75t_R", profile)
    bench = Bench("DFFHQNx2_ASAP7_75t_R", "tt", build=tmp_path / "build")
    above = activity.activity_run(bench, profile.probability, tmp_path / "activity")
    rows = activity.compare(result["devices"], above)
    for name, kind, gate, markov, simulated, difference in rows:
        print(f"{name} {kind} gate {gate}: Markov {markov:.4f}, ngspice {simulated:.4f}")
    assert len(rows) == 26
    assert not activity.misses(rows), activity.misses(rows)
