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
