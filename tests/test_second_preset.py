"""Second simulation of DFFASRHQNx1's SETN to QN preset arcs under !RESETN, which signoff does not
simulate (it allows no input sequence with both asynchronous pins active): a separately written
deck measures the delay and the rise transition at one point of each written table."""

from pathlib import Path

import pytest

from conftest import read_library, written_table
from rudas import kit, netlist, spice

pytestmark = pytest.mark.spice

CELL = "DFFASRHQNx1_ASAP7_75t_R"
CORNER = "tt"
WRITTEN = Path(__file__).resolve().parent.parent / "samples" / CORNER / f"{CELL}.lib"
DECK = Path(__file__).parent / "cases" / "second" / "preset_under_clear.sp"

PS = 1e-12
FF = 1e-15
SLEW_POSITION = 2                # 20 ps on the written template
LOAD_POSITION = 3                # 5.76 fF
EDGE_AT = 100.0                  # ps, 50 % of the SETN rise
SETTLE = 300.0
MAX_STEP = 1.0
SHARE = 0.02                     # agreement: 2 % or 0.8 ps, the larger
FLOOR = 0.8


def written_tables(when):
    return {name: written_table(WRITTEN, CELL, "QN", "preset", name, when, related_pin="SETN")
            for name in ("cell_rise", "rise_transition")}


def agrees(measured, written):
    return abs(measured - written) <= max(SHARE * abs(written), FLOOR)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("preset")
    corner = kit.corner(CORNER)
    netlist_file = folder / f"{CELL}.sp"
    netlist_file.write_text(netlist.simulation_netlist(CELL, kit.netlist_path()))
    ports = " ".join(netlist.read_cell(CELL, kit.netlist_path()).ports)
    return folder, corner, netlist_file, ports, spice.Ngspice(cache=folder / "cache")


def measure(bench, clk, d, slew, load):
    folder, corner, netlist_file, ports, runner = bench
    vdd = float(corner["vdd"])
    header = read_library(WRITTEN)
    lower = float(header["slew_lower_threshold_pct_rise"]) / 100
    upper = float(header["slew_upper_threshold_pct_rise"]) / 100
    derate = float(header["slew_derate_from_library"])
    ramp = slew * derate / (upper - lower)
    stop = EDGE_AT + ramp / 2 + SETTLE
    values = {
        "MODEL": corner["model"], "NETLIST": netlist_file, "TEMP": corner["temp"], "VDD": vdd, "PORTS": ports,
        "CLK": vdd * clk, "D": vdd * d, "LOAD": load * FF, "HALF": vdd / 2, "LOW": vdd * lower,
        "HIGH": vdd * upper, "SETN_RISE_START": (EDGE_AT - ramp / 2) * PS, "SETN_RISE_END": (EDGE_AT + ramp / 2) * PS,
        "MAX_STEP": MAX_STEP * PS, "STOP": stop * PS, "START_AT": (EDGE_AT - ramp / 2 - 1.0) * PS,
        "END_AT": (stop - 1.0) * PS,
    }
    found = runner.run(spice.render(DECK.read_text(), values), folder / f"clk{clk}_d{d}_{slew:g}_{load:g}",
                       expect=["qn_start", "setn_half", "qn_half", "qn_low", "qn_high", "qn_end"])
    assert found["qn_start"] < 0.1 * vdd and found["qn_end"] > 0.9 * vdd, found
    delay = (found["qn_half"] - found["setn_half"]) / PS
    transition = (found["qn_high"] - found["qn_low"]) / PS * derate
    return delay, transition


@pytest.mark.parametrize("when, clk, d", [("(!CLK * !D * !RESETN)", 0, 0), ("(!CLK * D * !RESETN)", 0, 1),
                                          ("(CLK * !D * !RESETN)", 1, 0), ("(CLK * D * !RESETN)", 1, 1)])
def test_preset_under_clear_against_a_second_deck(bench, when, clk, d):
    tables = written_tables(when)
    slews, loads, delays = tables["cell_rise"]
    slew, load = slews[SLEW_POSITION], loads[LOAD_POSITION]
    assert slew != load
    delay, transition = measure(bench, clk, d, slew, load)
    written_delay = delays[SLEW_POSITION][LOAD_POSITION]
    written_transition = tables["rise_transition"].values[SLEW_POSITION][LOAD_POSITION]
    assert agrees(delay, written_delay) and agrees(transition, written_transition), (
        f"SETN to QN under {when} at {slew} ps, {load} fF: delay {delay:.3f} against {written_delay}, "
        f"transition {transition:.3f} against {written_transition}")


@pytest.mark.parametrize("measured, written, passes", [(50.99, 50.0, True), (49.01, 50.0, True),
                                                       (51.01, 50.0, False), (10.79, 10.0, True),
                                                       (9.21, 10.0, True), (10.81, 10.0, False)])
def test_agreement_limits(measured, written, passes):
    assert agrees(measured, written) == passes
