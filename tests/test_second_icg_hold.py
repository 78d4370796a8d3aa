"""Second simulation of ICGx1's hold where GCLK rises with CLK (ENA falling under !SE, SE falling
under !ENA): a separately written deck, started from the operating point with the latch holding 1,
replays the written hold_rising fall_constraint and times GCLK's 50 % crossing against 1.1 times the
CLK to GCLK delay at a relaxed offset, at the lightest load of the delay grid."""

from pathlib import Path

import pytest

from conftest import read_library, written_table
from rudas import kit, netlist, spice

pytestmark = pytest.mark.spice

CELL = "ICGx1_ASAP7_75t_R"
CORNER = "tt"
WRITTEN = Path(__file__).resolve().parent.parent / "samples" / CORNER / f"{CELL}.lib"
DECK = Path(__file__).parent / "cases" / "second" / "icg_hold.sp"

PS = 1e-12
FF = 1e-15
LOAD = 0.72                      # fF, the lightest load of the delay grid
CLK_AT = 300.0                   # ps, 50 % of the CLK rise
RELAXED = 200.0                  # ps past half of both ramps, the pin's fall in the relaxed run
SETTLE = 300.0
MAX_STEP = 1.0
RAIL = 0.10                      # share of VDD
PUSH_OUT = 1.10
EARLIER = 1.0                    # ps before the written hold, where the pin falls too soon


def written_hold(pin, when, pin_slew, clock_slew):
    """The written hold_rising fall_constraint at (pin slew, CLK slew), both on the grid."""
    pins, clocks, values = written_table(WRITTEN, CELL, pin, "hold_rising", "fall_constraint", when)
    return values[pins.index(pin_slew)][clocks.index(clock_slew)]


def ramp_of(slew):
    library = read_library(WRITTEN)
    lower = float(library["slew_lower_threshold_pct_rise"])
    upper = float(library["slew_upper_threshold_pct_rise"])
    return slew * 100.0 / (upper - lower)


def gated(found, relaxed, vdd):
    """The rule for GCLK rising with CLK: it ends within RAIL of VDD of VDD, and its last 50 %
    crossing comes no later than PUSH_OUT times the relaxed CLK to GCLK delay after CLK's."""
    if "gclk_mid" not in found or found["gclk_end"] < (1 - RAIL) * vdd:
        return False
    return found["gclk_mid"] - found["clk_mid"] <= PUSH_OUT * relaxed


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icg_hold")
    corner = kit.corner(CORNER)
    netlist_file = folder / f"{CELL}.sp"
    netlist_file.write_text(netlist.simulation_netlist(CELL, kit.netlist_path()))
    ports = " ".join(netlist.read_cell(CELL, kit.netlist_path()).ports)
    return folder, corner, netlist_file, ports, spice.Ngspice(cache=folder / "cache")


def replay(bench, pin, other, pin_slew, clock_slew, offset):
    """GCLK's figures with the pin falling offset ps after CLK's 50 % point, times in ps."""
    folder, corner, netlist_file, ports, runner = bench
    vdd = float(corner["vdd"])
    pin_ramp, clock_ramp = ramp_of(pin_slew), ramp_of(clock_slew)
    pin_at = CLK_AT + offset
    stop = max(CLK_AT + clock_ramp / 2, pin_at + pin_ramp / 2) + SETTLE
    values = {
        "MODEL": corner["model"], "NETLIST": netlist_file, "TEMP": corner["temp"], "VDD": vdd,
        "PIN": pin, "OTHER": other, "PORTS": ports, "LOAD": LOAD * FF, "HALF": vdd / 2,
        "PIN_START": (pin_at - pin_ramp / 2) * PS, "PIN_END": (pin_at + pin_ramp / 2) * PS,
        "CLK_START": (CLK_AT - clock_ramp / 2) * PS, "CLK_END": (CLK_AT + clock_ramp / 2) * PS,
        "MAX_STEP": MAX_STEP * PS, "STOP": stop * PS, "END_AT": (stop - 1.0) * PS,
    }
    found = runner.run(spice.render(DECK.read_text(), values), folder / f"{pin}_{pin_slew}_{clock_slew}_{offset:.4f}",
                       expect=["clk_mid", "pin_mid", "gclk_end"], optional=["gclk_mid"])
    found = {name: value if name == "gclk_end" else value / PS for name, value in found.items()}
    realised = found["pin_mid"] - found["clk_mid"]
    assert abs(realised - offset) <= 0.05, f"the deck put the {pin} edge at {realised:.3f} ps for {offset:.3f} ps"
    return found


CASES = [("ENA", "SE", "!SE", 10.0, 20.0), ("ENA", "SE", "!SE", 160.0, 40.0),
         ("SE", "ENA", "!ENA", 10.0, 20.0), ("SE", "ENA", "!ENA", 160.0, 40.0)]


@pytest.mark.parametrize("pin, other, when, pin_slew, clock_slew", CASES)
def test_gated_clock_in_time_at_written_hold(bench, pin, other, when, pin_slew, clock_slew):
    vdd = float(bench[1]["vdd"])
    relaxed_offset = (ramp_of(pin_slew) + ramp_of(clock_slew)) / 2 + RELAXED
    relaxed = replay(bench, pin, other, pin_slew, clock_slew, relaxed_offset)
    assert gated(relaxed, float("inf"), vdd), f"GCLK does not rise in the relaxed run: {relaxed}"
    delay = relaxed["gclk_mid"] - relaxed["clk_mid"]
    hold = written_hold(pin, when, pin_slew, clock_slew)
    at_written = replay(bench, pin, other, pin_slew, clock_slew, hold)
    earlier = replay(bench, pin, other, pin_slew, clock_slew, hold - EARLIER)
    where = (f"{pin} falling hold under {when} at {pin_slew:g} / {clock_slew:g} ps: written {hold} ps, "
             f"relaxed CLK to GCLK {delay:.2f} ps")
    assert gated(at_written, delay, vdd), f"{where}; at the written hold GCLK gives {at_written}"
    assert not gated(earlier, delay, vdd), f"{where}; {EARLIER} ps before it GCLK still passes: {earlier}"


@pytest.mark.parametrize("end, delay, passes", [
    (0.631, 10.0, True), (0.629, 10.0, False),       # ends within 10 % of VDD of VDD
    (0.7, 10.99, True), (0.7, 11.01, False),         # push-out against a 10 ps relaxed delay
])
def test_gated_rule_limits(end, delay, passes):
    found = {"clk_mid": 300.0, "gclk_mid": 300.0 + delay, "gclk_end": end}
    assert gated(found, 10.0, 0.7) == passes


def test_a_gclk_that_never_crosses_fails():
    assert not gated({"clk_mid": 300.0, "gclk_end": 0.0}, 10.0, 0.7)
