"""The counter's cells aged from its own activity (rudas/counterage.py): the activity file read,
alpha and delta-VT by hand for an inverter and a NAND2, each transistor's greatest shift over the
instances picked in both orders, and the aged copies of the instances for the aged counter run."""

import math
from pathlib import Path

import pytest

from rudas import agedpaths, counterage, stress
from rudas.counterage import CounterAgeError

CASES = Path(__file__).resolve().parent / "cases" / "counterage"
PROFILE = Path(__file__).resolve().parent.parent / "config" / "mission_profile.toml"


@pytest.fixture
def profile():
    return stress.read_profile(PROFILE)


def test_activity_is_read():
    found = counterage.read_activity(CASES / "activity.toml")
    assert found["_2_"] == ("INVx1_ASAP7_75t_R", {"A": 0.7, "Y": 0.3})
    assert found["_4_"][0] == "DFFHQNx2_ASAP7_75t_R"


@pytest.mark.parametrize("old, new, says", [
    ('A = 0.7000\nY = 0.3000', 'A = 1.0001\nY = 0.3000', "not a number from 0 to 1"),
    ('A = 0.7000\nY = 0.3000', 'A = "high"\nY = 0.3000', "not a number from 0 to 1"),
    ('cell = "NAND2xp5_ASAP7_75t_R"', 'kind = "NAND2xp5_ASAP7_75t_R"', "has no cell"),
    ('[instances._1_]', '[instances._1_', "garbled"),
])
def test_garbled_activity_fails(tmp_path, old, new, says):
    text = (CASES / "activity.toml").read_text()
    assert old in text
    path = tmp_path / "activity.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CounterAgeError, match=says):
        counterage.read_activity(path)


def test_missing_activity_fails(tmp_path):
    with pytest.raises(CounterAgeError, match="make counter-paths"):
        counterage.read_activity(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text("[run]\nstart = 0\n")
    with pytest.raises(CounterAgeError, match="no instances"):
        counterage.read_activity(empty)


def test_inverter_by_hand(profile):
    # the nMOS gate is A, high 0.7 of the time; the pMOS gate is A too, low 0.3 of the time
    devices = {d["type"]: d for d in counterage.instance_devices("INVx1_ASAP7_75t_R", {"A": 0.7}, profile)}
    assert devices["nmos"]["alpha"] == pytest.approx(0.7)
    assert devices["pmos"]["alpha"] == pytest.approx(0.3)
    kS, kA, kC, kF, TS = 0.004, 0.62, 0.12, 0.002, 5e-10
    seconds = 10 * 365.25 * 86400

    def by_hand(alpha):
        slow = kS * (math2(alpha + kA) - math2(1 - alpha + kA)) * math2(seconds)
        fast = (kC + kF * math2(TS)) * (math2(alpha + kA) + math2(1 - alpha + kA))
        return max(slow, 0.0) + max(fast, 0.0)

    assert devices["nmos"]["dvt"] == pytest.approx(by_hand(0.7), rel=1e-12)
    assert devices["pmos"]["dvt"] == pytest.approx(by_hand(0.3), rel=1e-12)
    assert devices["nmos"]["dvt"] > devices["pmos"]["dvt"]


def math2(value):
    return math.log10(value)


def test_nand2_gates_take_their_own_pins(profile):
    devices = counterage.instance_devices("NAND2xp5_ASAP7_75t_R", {"A": 0.2, "B": 0.7}, profile)
    for device in devices:
        share = {"A": 0.2, "B": 0.7}[device["gate"]]
        assert device["alpha"] == pytest.approx(share if device["type"] == "nmos" else 1 - share)


def test_a_pin_without_a_share_fails(profile):
    with pytest.raises(CounterAgeError, match="no share for input B"):
        counterage.instance_devices("NAND2xp5_ASAP7_75t_R", {"A": 0.2}, profile)


def test_a_storage_cell_is_not_aged_by_its_pins(profile):
    with pytest.raises(CounterAgeError, match="mission profile"):
        counterage.instance_devices("DFFHQNx2_ASAP7_75t_R", {"CLK": 0.5, "D": 0.3}, profile)


@pytest.mark.parametrize("first, second", [("u1", "u2"), ("u2", "u1")])
def test_greatest_shift_of_each_transistor_in_both_orders(first, second):
    # first holds the greater M0, second the greater M1, so no instance holds both
    found = {first: {"M0": 0.030, "M1": 0.010}, second: {"M0": 0.020, "M1": 0.025}}
    shifts, holder, whole = counterage.envelope(found)
    assert shifts == {"M0": 0.030, "M1": 0.025}
    assert holder == {"M0": first, "M1": second}
    assert whole is None


@pytest.mark.parametrize("first, second", [("u1", "u2"), ("u2", "u1")])
def test_one_instance_most_stressed_in_both_orders(first, second):
    found = {first: {"M0": 0.030, "M1": 0.026}, second: {"M0": 0.020, "M1": 0.025}}
    shifts, holder, whole = counterage.envelope(found)
    assert shifts == {"M0": 0.030, "M1": 0.026} and whole == first


def test_envelope_of_unlike_instances_fails():
    with pytest.raises(CounterAgeError, match="same transistors"):
        counterage.envelope({"u1": {"M0": 0.01}, "u2": {"M1": 0.01}})
    with pytest.raises(CounterAgeError, match="no instance"):
        counterage.envelope({})


def test_counter_stress_of_the_case(profile):
    activity = counterage.read_activity(CASES / "activity.toml")
    result = counterage.counter_stress(activity, profile, lambda cell: {"storage vector of": cell})
    assert result["instances"]["_4_"]["source"] == "mission profile"
    assert result["instances"]["_4_"]["shifts"] == {"storage vector of": "DFFHQNx2_ASAP7_75t_R"}
    inverter = result["cells"]["INVx1_ASAP7_75t_R"]
    assert inverter["instances"] == ["_1_", "_2_"] and inverter["most_stressed"] is None
    by_type = {d["type"]: d for d in counterage.instance_devices("INVx1_ASAP7_75t_R", {"A": 0.7}, profile)}
    nmos = next(name for name, holder in inverter["from"].items() if holder == "_2_")
    assert inverter["shifts"][nmos] == pytest.approx(by_type["nmos"]["dvt"])
    text = "\n".join(counterage.report_lines(result))
    assert "none the most stressed in every transistor" in text
    assert "NAND2xp5_ASAP7_75t_R: one instance, _3_." in text


def test_cell_shifts_file(tmp_path):
    with pytest.raises(CounterAgeError, match="does not exist"):
        counterage.cell_shifts(tmp_path / "none.json", "INVx1_ASAP7_75t_R")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"cells\": ")
    with pytest.raises(CounterAgeError, match="garbled"):
        counterage.cell_shifts(garbled, "INVx1_ASAP7_75t_R")
    known = tmp_path / "known.json"
    known.write_text('{"cells": {"INVx1_ASAP7_75t_R": {"shifts": {"M0": 0.02, "M1": 0.01}}}}')
    assert counterage.cell_shifts(known, "INVx1_ASAP7_75t_R") == {"M0": 0.02, "M1": 0.01}
    with pytest.raises(CounterAgeError, match="no combinational cell of the counter"):
        counterage.cell_shifts(known, "NOR2xp33_ASAP7_75t_R")


def test_top_subckt_is_renamed_and_keeps_its_devices():
    from rudas import ageing, kit, netlist
    text = ageing.aged_netlist(netlist.simulation_netlist("INVx1_ASAP7_75t_R", kit.netlist_path()),
                               {"M0": 0.02, "M1": 0.01})
    block = agedpaths.top_subckt(text, "INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R__x_1_")
    lines = block.splitlines()
    assert lines[0] == ".subckt INVx1_ASAP7_75t_R__x_1_ VSS VDD A Y" and lines[-1] == ".ends"
    assert sum("delvtrand=-0.02" in line for line in lines) == 1
    assert sum("delvtrand=-0.01" in line for line in lines) == 1
    assert "PM_INVx1" not in lines[0] and not any(line.startswith(".subckt PM_") for line in lines)
    with pytest.raises(agedpaths.AgedPathError, match="0 subcircuits"):
        agedpaths.top_subckt(text, "NAND2xp5_ASAP7_75t_R", "x")


def test_equal_shifts_name_the_first_instance():
    shifts, holder, whole = counterage.envelope({"u2": {"M0": 0.02}, "u1": {"M0": 0.02}})
    assert shifts == {"M0": 0.02} and holder == {"M0": "u1"} and whole == "u1"
