"""The stress stage (rudas/stress.py): the mission profile reader, the delta-VT terms and their
clamp, and alpha by hand for an inverter and for DFFHQNx2's master latch."""

import math
from pathlib import Path

import pytest

from rudas import kit, netlist, stress, switchlevel
from rudas.stress import StressError

PROFILE = Path(__file__).resolve().parent.parent / "config" / "mission_profile.toml"
PINS = {"CLK", "D", "SE", "SI", "ENA", "RESETN", "SETN"}


@pytest.fixture
def profile():
    return stress.read_profile(PROFILE, PINS)


# The reader

def test_profile_says_it_is_assumed():
    head = PROFILE.read_text().splitlines()[0]
    assert "ASSUMED EXAMPLE VALUES, NOT CALIBRATED" in head


def test_profile_values(profile):
    assert profile.seconds == pytest.approx(10 * 365.25 * 86400)
    assert profile.probability["D"] == 0.3 and profile.kA == 0.62


def test_unknown_pin_of_the_first_set_is_read_from_the_kit():
    assert stress.first_set_pins() == PINS


@pytest.mark.parametrize("old, new, key", [
    ("years = 10 ", "# years = 10 ", "key years is missing"),
    ("kA = 0.62 ", "# kA = 0.62 ", "key kA is missing"),
    ("D = 0.3", "D = 1.01", "probability.D is 1.01, outside 0 to 1"),
    ("D = 0.3", "D = -0.01", "probability.D is -0.01, outside 0 to 1"),
    ("kA = 0.62 ", "kA = 0.0 ", "bti.kA is 0, not positive"),
    ("kA = 0.62 ", "kA = -0.1 ", "bti.kA is -0.1, not positive"),
    ("TS = 5e-10 ", "TS = 0.0 ", "bti.TS is 0, not positive"),
    ("years = 10 ", "years = 0 ", "key years is 0, not positive"),
    ("SETN = 0.95", "SETN = 0.95\nFOO = 0.5", "probability.FOO names no input pin"),
    ("vdd = 0.7 ", "vdd = \"high\" ", "key vdd is 'high', not a number"),
    ("[bti]", "[btx]", "key bti is missing"),
    ("kF = 0.002 ", "kF = 0.002\nkG = 1 ", "unknown key bti.kG"),
])
def test_bad_profile_names_its_key(tmp_path, old, new, key):
    text = PROFILE.read_text()
    assert old in text
    path = tmp_path / "profile.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StressError, match=key.replace("(", r"\(").replace(".", r"\.")):
        stress.read_profile(path, PINS)


def test_garbled_or_missing_profile_fails(tmp_path):
    path = tmp_path / "profile.toml"
    path.write_text("years = = 10\n")
    with pytest.raises(StressError):
        stress.read_profile(path, PINS)
    with pytest.raises(StressError, match="does not exist"):
        stress.read_profile(tmp_path / "none.toml", PINS)


def test_a_cell_pin_the_profile_lacks(profile):
    cell = netlist.read_cell("DFFASRHQNx1_ASAP7_75t_R", kit.netlist_path())
    probability = {pin: p for pin, p in profile.probability.items() if pin != "SETN"}
    with pytest.raises(StressError, match="no probability for pin SETN"):
        stress.stationary(switchlevel.Analysis(cell), probability)


@pytest.mark.parametrize("temperature, flagged", [(125.0, False), (125.1, True), (-40.0, False), (-40.1, True)])
def test_temperature_range(profile, temperature, flagged):
    profile.temperature_c = temperature
    assert profile.extrapolated == flagged


# The delta-VT terms on the raw functions

@pytest.mark.parametrize("offset", [0.05, 0.2, 0.37, 0.5])
def test_slow_term_is_odd_about_one_half(profile, offset):
    assert stress.slow_term(0.5 + offset, profile) == pytest.approx(-stress.slow_term(0.5 - offset, profile))
    assert stress.slow_term(0.5 + offset, profile) > 0


@pytest.mark.parametrize("alpha", [0.0, 0.1, 0.3, 0.49])
def test_fast_term_is_symmetric(profile, alpha):
    assert stress.fast_term(alpha, profile) == pytest.approx(stress.fast_term(1 - alpha, profile))


def test_terms_by_hand(profile):
    # t = 10 years = 3.15576e8 s, log10 t = 8.49911; at alpha = 1:
    # slow = 0.004 * (log10 1.62 - log10 0.62) * 8.49911 = 0.004 * 0.417125 * 8.49911 = 0.0141808 V
    assert stress.slow_term(1.0, profile) == pytest.approx(0.0141808, rel=1e-4)
    # at alpha = 0.5: fast = (0.12 + 0.002 * log10 5e-10) * 2 log10 1.12 = 0.1014020 * 0.0984320 = 0.0099812 V
    assert stress.fast_term(0.5, profile) == pytest.approx(0.0099812, rel=1e-4)


def test_clamp_either_side_of_zero():
    assert stress.clamp(1e-9) == 1e-9
    assert stress.clamp(-1e-9) == 0.0
    assert stress.clamp(0.0) == 0.0


def test_negative_slow_term_is_clamped_and_the_rest_kept(profile):
    below = stress.delta_vt(0.499, profile)
    above = stress.delta_vt(0.501, profile)
    assert below["slow_raw"] < 0 and below["slow"] == 0.0 and below["dvt"] == pytest.approx(below["fast"])
    assert above["slow_raw"] > 0 and above["dvt"] == pytest.approx(above["slow"] + above["fast"])


def test_a_negative_fast_term_is_clamped(profile):
    profile.kA = 0.1           # log10(0.6) + log10(0.6) < 0 at alpha = 0.5
    found = stress.delta_vt(0.5, profile)
    assert found["fast_raw"] < 0 and found["fast"] == 0.0


@pytest.mark.parametrize("alpha", [-0.01, 1.01])
def test_alpha_outside_range_fails(profile, alpha):
    with pytest.raises(StressError, match="outside 0 to 1"):
        stress.delta_vt(alpha, profile)


# alpha by hand

def test_inverter_by_hand():
    # INVx1: the nMOS is stressed while A is high (0.2 of the time), the pMOS while A is low (0.8)
    cell = netlist.read_cell("INVx1_ASAP7_75t_R", kit.netlist_path())
    shares = stress.stationary(switchlevel.Analysis(cell), {"A": 0.2})
    alphas = {(d["type"], d["gate"]): d["alpha"] for d in stress.device_alphas(cell, shares)}
    assert alphas == {("nmos", "A"): pytest.approx(0.2), ("pmos", "A"): pytest.approx(0.8)}


def test_master_latch_pmos_by_hand(profile):
    # DFFHQNx2's master net 8 is !D while CLK is low, and holds that value through the high half,
    # since D moves only after the clock. So net 8 is low for P(D) = 0.3 of the time: M19 (pMOS,
    # gate 8) has alpha 0.3, and M18 (pMOS, gate 7 = !8) alpha 0.7.
    found = {d["device"]: d for d in stress.stress("DFFHQNx2_ASAP7_75t_R", profile)["devices"]}
    assert (found["M19"]["type"], found["M19"]["gate"]) == ("pmos", "8")
    assert found["M19"]["alpha"] == pytest.approx(0.3)
    assert (found["M18"]["type"], found["M18"]["gate"]) == ("pmos", "7")
    assert found["M18"]["alpha"] == pytest.approx(0.7)


def test_a_clock_share_weights_the_half_cycles(profile):
    # with CLK high 0.8 of the time, its inverter's nMOS (gate CLK) is stressed 0.8 and pMOS 0.2
    cell = netlist.read_cell("DFFHQNx2_ASAP7_75t_R", kit.netlist_path())
    shares = stress.stationary(switchlevel.Analysis(cell), {"CLK": 0.8, "D": 0.3})
    found = {d["device"]: d["alpha"] for d in stress.device_alphas(cell, shares)}
    assert found["M0"] == pytest.approx(0.8) and found["M13"] == pytest.approx(0.2)
    assert found["M19"] == pytest.approx(0.3)


# The worst-case vector of a cell that no design drives

def test_worst_case_by_hand(profile):
    # With a = alpha + kA and b = 1 - alpha + kA the slope of slow + fast is zero where
    # kS log t (a + b) + F (b - a) = 0, a + b = 1 + 2 kA, b - a = 1 - 2 alpha, F = kC + kF log TS:
    # log t = 8.499104, F = 0.12 + 0.002 * (-9.301030) = 0.1013979,
    # alpha* = (1 + 0.004 * 8.499104 * 2.24 / 0.1013979) / 2 = (1 + 0.751020) / 2 = 0.875510;
    # slow = 0.0339964 * (log10 1.495510 - log10 0.744490) = 0.0102986 V,
    # fast = 0.1013979 * (log10 1.495510 + log10 0.744490) = 0.0047300 V, in all 15.0286 mV.
    alpha, dvt = stress.worst_case(profile)
    assert alpha == pytest.approx(0.875510, abs=1e-5)
    assert dvt == pytest.approx(0.0150286, rel=1e-4)
    # 0.5, the activity the library assumed before, gives the fast term alone: 9.98 mV
    assert stress.delta_vt(0.5, profile)["dvt"] == pytest.approx(0.0099812, rel=1e-4)


def test_worst_case_at_alpha_one(profile):
    # no fast term: the slow term rises with alpha, to 14.1808 mV at 1 (test_terms_by_hand)
    profile.kC = profile.kF = 0.0
    assert stress.worst_case(profile) == (1.0, pytest.approx(0.0141808, rel=1e-4))


def test_worst_case_at_alpha_zero(profile):
    # a stress time under one second makes log t negative, so the slow term favours alpha 0:
    # 1e-9 years = 0.0315576 s, log t = -1.500896; at 0: 0.004 * 1.500896 * 0.417125 = 2.50423 mV
    profile.kC = profile.kF = 0.0
    profile.years = 1e-9
    assert stress.worst_case(profile) == (0.0, pytest.approx(0.00250423, rel=1e-4))


def test_worst_case_tie_takes_the_smaller_alpha(profile):
    # no slow term and F < 0 with a b < 1 at the ends: the fast term is equal at 0 and 1
    profile.kS = 0.0
    profile.kC, profile.kA = 0.0, 0.3
    alpha, dvt = stress.worst_case(profile)
    assert alpha == 0.0 and dvt == pytest.approx(stress.delta_vt(1.0, profile)["dvt"]) and dvt > 0


@pytest.mark.parametrize("kS, kA, kC, kF, years", [
    (0.004, 0.62, 0.12, 0.002, 10), (0.004, 0.3, 0.02, 0.002, 10), (0.01, 0.1, 0.05, 0.001, 1),
    (0.002, 1.5, 0.2, 0.01, 30), (0.004, 0.62, 0.0, 0.002, 10)])
def test_worst_case_against_a_dense_scan(profile, kS, kA, kC, kF, years):
    profile.kS, profile.kA, profile.kC, profile.kF, profile.years = kS, kA, kC, kF, years
    scan = max(stress.delta_vt(step / 20000, profile)["dvt"] for step in range(20001))
    alpha, dvt = stress.worst_case(profile)
    assert scan - 1e-9 <= dvt and dvt == pytest.approx(stress.delta_vt(alpha, profile)["dvt"])


def test_worst_case_stress_ages_every_transistor_alike(profile):
    result = stress.worst_case_stress("AND2x2_ASAP7_75t_R", profile)
    assert result["worst_case"] and len(result["devices"]) == 8     # the kit netlist: M0 to M7
    assert {round(device["dvt"], 9) for device in result["devices"]} == {round(stress.worst_case(profile)[1], 9)}
    assert "peaks at alpha 0.8755" in stress.report_lines(result)[0]


def test_worst_shifts_of_a_cell_and_the_first_set_refused(profile):
    from rudas import cli
    shifts = cli.worst_shifts("XOR2xp5_ASAP7_75t_R", PROFILE)
    assert shifts and all(value == pytest.approx(0.0150286, rel=1e-4) for value in shifts.values())
    with pytest.raises(StressError, match="first set"):
        stress.worst_case_stress("DFFHQNx2_ASAP7_75t_R", profile)


def test_characterise_takes_one_ageing_at_a_time(tmp_path):
    from rudas import cli
    with pytest.raises(SystemExit, match="give one"):
        cli.main(["characterise", "AND2x2_ASAP7_75t_R", "--task", "leakage", "--worst-case",
                  "--counter-stress", str(tmp_path / "counter.json"), "--out", str(tmp_path / "x.json")])
