"""Second simulation of ICGx1's minimum pulse width where GCLK follows the CLK pulse (the three
min_pulse_width rise_constraint arcs that signoff does not simulate): a separately written deck
replays the written width plus and minus 1 ps at 20 ps of slew and the lightest load."""

from pathlib import Path

import pytest

from conftest import read_library, written_table
from rudas import kit, netlist, spice

pytestmark = pytest.mark.spice

CELL = "ICGx1_ASAP7_75t_R"
CORNER = "tt"
WRITTEN = Path(__file__).resolve().parent.parent / "samples" / CORNER / f"{CELL}.lib"
DECK = Path(__file__).parent / "cases" / "second" / "icg_pulse.sp"

PS = 1e-12
FF = 1e-15
SLEW = 20.0                      # ps, 10 to 90 % as the written header says
LOAD = 0.72                      # fF, the lightest load of the delay grid
MARGIN = 1.0                     # ps either side of the written width
WIDE = 200.0                     # ps, the reference pulse
WIDE_AT = 100.0                  # ps, 50 % of the reference pulse's rise
GAP = 300.0                      # ps from the reference pulse's fall to the test pulse's rise
SETTLE = 300.0
MAX_STEP = 1.0
RAIL = 0.10                      # share of VDD
PUSH_OUT = 1.10


def written_width(when):
    slews, _, values = written_table(WRITTEN, CELL, "CLK", "min_pulse_width", "rise_constraint", when)
    return values[0][slews.index(SLEW)]


def ramp_of(slew):
    library = read_library(WRITTEN)
    lower = float(library["slew_lower_threshold_pct_rise"])
    upper = float(library["slew_upper_threshold_pct_rise"])
    return slew * 100.0 / (upper - lower)


def pulse_top(rise_at, width, ramp, vdd):
    """Where the straight ramps of a pulse with 50 % points width apart level off: at VDD for a
    pulse wider than its ramp, else at the triangle's peak, where the two ramps meet."""
    if width >= ramp:
        return {"TEST_TOP_START": (rise_at + ramp / 2) * PS, "TEST_TOP_END": (rise_at + width - ramp / 2) * PS,
                "TEST_TOP": vdd}
    peak = rise_at + width / 2
    return {"TEST_TOP_START": peak * PS, "TEST_TOP_END": (peak + 0.001) * PS,
            "TEST_TOP": vdd * (0.5 + width / (2 * ramp))}


def followed(found, vdd):
    """The rule for a pulse that GCLK must follow: it reaches within RAIL of VDD, ends back low,
    and its 50 % rise comes no later than PUSH_OUT times the reference pulse's delay."""
    reference = found["gclk_wide"] - found["clk_wide"]
    if "gclk_test" not in found or found["gclk_peak"] < (1 - RAIL) * vdd or found["gclk_end"] > RAIL * vdd:
        return False
    return found["gclk_test"] - found["clk_test"] <= PUSH_OUT * reference


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icg_pulse")
    corner = kit.corner(CORNER)
    netlist_file = folder / f"{CELL}.sp"
    netlist_file.write_text(netlist.simulation_netlist(CELL, kit.netlist_path()))
    ports = " ".join(netlist.read_cell(CELL, kit.netlist_path()).ports)
    return folder, corner, netlist_file, ports, spice.Ngspice(cache=folder / "cache")


def replay(bench, ena, se, width):
    folder, corner, netlist_file, ports, runner = bench
    vdd = float(corner["vdd"])
    ramp = ramp_of(SLEW)
    test_at = WIDE_AT + WIDE + GAP
    stop = test_at + width + ramp + SETTLE
    values = {
        "MODEL": corner["model"], "NETLIST": netlist_file, "TEMP": corner["temp"], "VDD": vdd,
        "ENA": vdd * ena, "SE": vdd * se, "PORTS": ports, "LOAD": LOAD * FF, "HALF": vdd / 2,
        "WIDE_RISE_START": (WIDE_AT - ramp / 2) * PS, "WIDE_RISE_END": (WIDE_AT + ramp / 2) * PS,
        "WIDE_FALL_START": (WIDE_AT + WIDE - ramp / 2) * PS, "WIDE_FALL_END": (WIDE_AT + WIDE + ramp / 2) * PS,
        "TEST_RISE_START": (test_at - ramp / 2) * PS, "TEST_FALL_END": (test_at + width + ramp / 2) * PS,
        **pulse_top(test_at, width, ramp, vdd),
        "MAX_STEP": MAX_STEP * PS, "STOP": stop * PS, "END_AT": (stop - 1.0) * PS,
    }
    found = runner.run(spice.render(DECK.read_text(), values), folder / f"ena{ena}_se{se}_{width:.4f}",
                       expect=["clk_wide", "gclk_wide", "clk_test", "clk_test_fall", "gclk_peak", "gclk_end"],
                       optional=["gclk_test"])
    found = {name: value / PS if name.startswith(("clk_", "gclk_wide", "gclk_test")) else value
             for name, value in found.items()}
    realised = found["clk_test_fall"] - found["clk_test"]
    assert abs(realised - width) <= 0.05, f"the deck made a {realised:.3f} ps pulse for {width:.3f} ps"
    return followed(found, vdd), found


@pytest.mark.parametrize("when, ena, se", [("(!ENA * SE)", 0, 1), ("(ENA * !SE)", 1, 0), ("(ENA * SE)", 1, 1)])
def test_followed_pulse_replay(bench, when, ena, se):
    width = written_width(when)
    wide, _ = replay(bench, ena, se, width + MARGIN)
    narrow, found = replay(bench, ena, se, width - MARGIN)
    assert wide and not narrow, (f"CLK high pulse under {when} at {SLEW} ps: written {width} ps; "
                                 f"+{MARGIN} ps followed: {wide}, -{MARGIN} ps followed: {narrow} {found}")


@pytest.mark.parametrize("peak, end, delay, passes", [
    (0.631, 0.0, 10.0, True), (0.629, 0.0, 10.0, False),       # reaches within 10 % of VDD
    (0.7, 0.069, 10.0, True), (0.7, 0.071, 10.0, False),       # ends back low
    (0.7, 0.0, 10.99, True), (0.7, 0.0, 11.01, False),         # push-out against a 10 ps reference
])
def test_followed_rule_limits(peak, end, delay, passes):
    found = {"clk_wide": 100.0, "gclk_wide": 110.0, "clk_test": 600.0, "gclk_test": 600.0 + delay,
             "gclk_peak": peak, "gclk_end": end}
    assert followed(found, 0.7) == passes


@pytest.mark.parametrize("width, top", [(35.0, 0.7), (25.0, 0.7), (15.0, 0.56)])
def test_pulse_top_by_hand(width, top):
    # ramp 25 ps at 0.7 V: a 15 ps pulse peaks 7.5 ps after its rising 50 % point, at 0.35 + 0.21 V
    found = pulse_top(100.0, width, 25.0, 0.7)
    assert found["TEST_TOP"] == pytest.approx(top)
    assert found["TEST_TOP_START"] == pytest.approx((112.5 if width >= 25.0 else 107.5) * PS)


def test_a_pulse_that_never_crosses_is_not_followed():
    found = {"clk_wide": 100.0, "gclk_wide": 110.0, "clk_test": 600.0, "gclk_peak": 0.65, "gclk_end": 0.0}
    assert not followed(found, 0.7)
