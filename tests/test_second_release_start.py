"""Second simulations of two written constraints in separately written decks started from the DC
operating point: DFFASRHQNx1's RESETN removal from a held reset, and DFFHQNx2's D hold with the flop
holding QN high. Each replays the written value plus 1 ps, read between grid points as STA reads it."""

from pathlib import Path

import pytest

from conftest import read_library, written_table
from rudas import kit, netlist, spice
from rudas.interpolate import bilinear
from rudas.measure.bench import Bench

pytestmark = pytest.mark.spice

CORNER = "tt"
SAMPLES = Path(__file__).resolve().parent.parent / "samples" / CORNER
CASES = Path(__file__).parent / "cases" / "second"
REMOVAL_CELL = "DFFASRHQNx1_ASAP7_75t_R"
HOLD_CELL = "DFFHQNx2_ASAP7_75t_R"

PS = 1e-12
FF = 1e-15
LOAD = 0.72                      # fF, the lightest load of the delay grid
CLK_AT = 300.0                   # ps, 50 % of the CLK rise
RELAXED = 200.0                  # ps past half of both ramps, the pin's move in the relaxed run
SETTLE = 300.0
MAX_STEP = 1.0
RAIL = 0.10                      # share of VDD
PUSH_OUT = 1.10
MARGIN = 1.0                     # ps past the written value


def written(cell, pin, timing_type, table, when, pin_slew, clock_slew):
    """A written constraint at (pin slew, CLK slew), read between grid points as STA reads it."""
    pins, clocks, values = written_table(SAMPLES / f"{cell}.lib", cell, pin, timing_type, table, when)
    return bilinear(pins, clocks, values, pin_slew, clock_slew)


def ramp_of(cell, slew):
    library = read_library(SAMPLES / f"{cell}.lib")
    lower = float(library["slew_lower_threshold_pct_rise"])
    upper = float(library["slew_upper_threshold_pct_rise"])
    return slew * 100.0 / (upper - lower)


# Pass rules

def held(found, vdd):
    """Removal: QN stays within RAIL of VDD of VDD from the first input move to the end."""
    return all(abs(found[name] - vdd) <= RAIL * vdd for name in ("qn_min", "qn_max", "qn_end"))


def captured(found, relaxed, vdd):
    """Hold: QN ends within RAIL of VDD of 0 V, and its last 50 % crossing comes no later than
    PUSH_OUT times the relaxed CLK to QN delay after CLK's."""
    if "qn_mid" not in found or abs(found["qn_end"]) > RAIL * vdd:
        return False
    return found["qn_mid"] - found["clk_mid"] <= PUSH_OUT * relaxed


# Benches

def bench_of(folder, cell, nodeset=""):
    corner = kit.corner(CORNER)
    netlist_file = folder / f"{cell}.sp"
    netlist_file.write_text(netlist.simulation_netlist(cell, kit.netlist_path()))
    ports = " ".join(netlist.read_cell(cell, kit.netlist_path()).ports)
    return {"folder": folder, "cell": cell, "corner": corner, "netlist": netlist_file, "ports": ports,
            "nodeset": nodeset, "runner": spice.Ngspice(cache=folder / "cache")}


@pytest.fixture(scope="module")
def removal_bench(tmp_path_factory):
    return bench_of(tmp_path_factory.mktemp("removal_held"), REMOVAL_CELL)


@pytest.fixture(scope="module")
def hold_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold_op")
    model = Bench(HOLD_CELL, CORNER, build=folder / "build")
    (state,) = [state for state in model.analysis.states
                if state.vector == {"CLK": 0, "D": 1} and state.values["QN"] == 1]

    # The slave loop is bistable at the operating point, so every node of the storage nets and of
    # QN is set towards the state's rail.
    nodeset = [f".nodeset v({node})={model.vdd * state.values[net]}"
               for net in model.storage_nets(state) + ["QN"] for node in model.net_nodes(net)]
    return bench_of(folder, HOLD_CELL, "\n".join(nodeset))


def replay(bench, deck, pin_slew, clock_slew, offset, expect, optional=()):
    """The deck's figures with the pin moving offset ps after CLK's 50 % point; times in ps."""
    vdd = float(bench["corner"]["vdd"])
    pin_ramp, clock_ramp = ramp_of(bench["cell"], pin_slew), ramp_of(bench["cell"], clock_slew)
    pin_at = CLK_AT + offset
    first = min(CLK_AT - clock_ramp / 2, pin_at - pin_ramp / 2)
    stop = max(CLK_AT + clock_ramp / 2, pin_at + pin_ramp / 2) + SETTLE
    values = {
        "MODEL": bench["corner"]["model"], "NETLIST": bench["netlist"], "TEMP": bench["corner"]["temp"],
        "VDD": vdd, "PORTS": bench["ports"], "LOAD": LOAD * FF, "HALF": vdd / 2,
        "PIN_START": (pin_at - pin_ramp / 2) * PS, "PIN_END": (pin_at + pin_ramp / 2) * PS,
        "CLK_START": (CLK_AT - clock_ramp / 2) * PS, "CLK_END": (CLK_AT + clock_ramp / 2) * PS,
        "FIRST_MOVE": first * PS, "MAX_STEP": MAX_STEP * PS, "STOP": stop * PS, "END_AT": (stop - 1.0) * PS,
    }
    template = (CASES / deck).read_text()
    if "<<NODESET>>" in template:
        values["NODESET"] = bench["nodeset"]
    folder = bench["folder"] / f"{deck[:-3]}_{pin_slew:g}_{clock_slew:g}_{offset:.4f}"
    found = bench["runner"].run(spice.render(template, values), folder, expect=expect, optional=optional)
    found = {name: value / PS if name.endswith("_mid") else value for name, value in found.items()}
    realised = found["pin_mid"] - found["clk_mid"]
    assert abs(realised - offset) <= 0.05, f"the deck put the pin edge at {realised:.3f} ps for {offset:.3f} ps"
    return found


def relaxed_offset(cell, pin_slew, clock_slew):
    return (ramp_of(cell, pin_slew) + ramp_of(cell, clock_slew)) / 2 + RELAXED


# Removal from a held reset

def release(bench, pin_slew, clock_slew, offset):
    return replay(bench, "removal_held.sp", pin_slew, clock_slew, offset,
                  expect=["clk_mid", "pin_mid", "qn_min", "qn_max", "qn_end"], optional=["qn_mid"])


def spread(found):
    fall = f"falls {found['qn_mid'] - found['clk_mid']:.2f} ps after CLK" if "qn_mid" in found else "never falls"
    return (f"QN spans {found['qn_min']:.3f} to {found['qn_max']:.3f} V, ends at {found['qn_end']:.3f} V "
            f"and {fall}")


@pytest.mark.parametrize("pin_slew, clock_slew", [(160.0, 40.0), (240.0, 240.0)])
def test_reset_held_at_written_removal(removal_bench, pin_slew, clock_slew):
    vdd = float(removal_bench["corner"]["vdd"])
    relaxed = release(removal_bench, pin_slew, clock_slew, relaxed_offset(REMOVAL_CELL, pin_slew, clock_slew))
    assert held(relaxed, vdd), f"QN does not hold in the relaxed run: {spread(relaxed)}"

    removal = written(REMOVAL_CELL, "RESETN", "removal_rising", "rise_constraint", "(D * SETN)",
                      pin_slew, clock_slew)
    found = release(removal_bench, pin_slew, clock_slew, removal + MARGIN)
    assert held(found, vdd), (
        f"RESETN removal under D * SETN at {pin_slew:g} / {clock_slew:g} ps: written {removal:.2f} ps; "
        f"released {removal + MARGIN:.2f} ps after CLK from a held reset, {spread(found)}")


# Hold from the operating point

def capture(bench, pin_slew, clock_slew, offset):
    found = replay(bench, "hold_op.sp", pin_slew, clock_slew, offset,
                   expect=["qn_start", "clk_mid", "pin_mid", "qn_end"], optional=["qn_mid"])
    vdd = float(bench["corner"]["vdd"])
    assert abs(found["qn_start"] - vdd) <= RAIL * vdd, f"the operating point left QN at {found['qn_start']:.3f} V"
    return found


@pytest.mark.parametrize("pin_slew, clock_slew", [(320.0, 320.0), (240.0, 240.0)])
def test_capture_in_time_at_written_hold(hold_bench, pin_slew, clock_slew):
    vdd = float(hold_bench["corner"]["vdd"])
    relaxed = capture(hold_bench, pin_slew, clock_slew, relaxed_offset(HOLD_CELL, pin_slew, clock_slew))
    assert captured(relaxed, float("inf"), vdd), f"QN does not fall in the relaxed run: {relaxed}"
    delay = relaxed["qn_mid"] - relaxed["clk_mid"]

    hold = written(HOLD_CELL, "D", "hold_rising", "fall_constraint", None, pin_slew, clock_slew)
    found = capture(hold_bench, pin_slew, clock_slew, hold + MARGIN)
    crossing = f"QN crosses {found['qn_mid'] - found['clk_mid']:.2f} ps after CLK" if "qn_mid" in found \
        else "QN never crosses"
    assert captured(found, delay, vdd), (
        f"D falling hold at {pin_slew:g} / {clock_slew:g} ps: written {hold:.2f} ps, relaxed CLK to QN "
        f"{delay:.2f} ps (limit {PUSH_OUT * delay:.2f} ps); at {hold + MARGIN:.2f} ps {crossing} "
        f"and ends at {found['qn_end']:.3f} V")


# Rule limits

@pytest.mark.parametrize("low, high, passes", [
    (0.631, 0.7, True), (0.629, 0.7, False),         # within 10 % of VDD below VDD
    (0.7, 0.769, True), (0.7, 0.771, False),         # and above it
])
def test_held_rule_limits(low, high, passes):
    assert held({"qn_min": low, "qn_max": high, "qn_end": 0.7}, 0.7) == passes


@pytest.mark.parametrize("end, delay, passes", [
    (0.069, 10.0, True), (0.071, 10.0, False),       # ends within 10 % of VDD of 0 V
    (-0.069, 10.0, True), (-0.071, 10.0, False),
    (0.0, 10.99, True), (0.0, 11.01, False),         # push-out against a 10 ps relaxed delay
])
def test_captured_rule_limits(end, delay, passes):
    assert captured({"clk_mid": 300.0, "qn_mid": 300.0 + delay, "qn_end": end}, 10.0, 0.7) == passes


def test_a_qn_that_never_crosses_fails():
    assert not captured({"clk_mid": 300.0, "qn_end": 0.0}, 10.0, 0.7)
