"""Recovery of DFFASRHQNx1_ASAP7_75t_R replayed from a written Liberty, fresh and aged.

The RESETN recovery_rising rise_constraint against CLK under its when is read at one grid point
of a written Liberty and replayed in the separately written deck cases/second/recovery.sp. With D
and SETN at the when's levels, a preset cycle leaves RESETN low holding QN high; RESETN rises, and
CLK rises offset after it, the offset being CLK 50 % minus RESETN 50 % (negative where CLK comes
first). The clock edge is the one that moves QN, so the rule is the characteriser's for such a
release: a probe passes when QN ends within RAIL of VDD of the captured !D and its last 50 %
crossing comes no later than PUSH_OUT times the relaxed run's delay after CLK's 50 %, the relaxed
run starting CLK's ramp RELAXED ps after RESETN's ends. The written value plus PROBE_MARGIN must
pass and the written value less PROBE_MARGIN must fail.

The fresh and the mission-aged variants differ in the Liberty read and in the netlist, aged here
by test_second_aged's own device-line edit with the shifts of rudas.stress.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import WrittenError, table_variables, text, written_table
from rudas import kit, netlist, spice, stress
from test_second_aged import aged_text
from test_second_simulation import PROBE_MARGIN, PUSH_OUT, RAIL, Written, probe_passes

CELL = "DFFASRHQNx1_ASAP7_75t_R"
CORNER = "tt"
ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).parent / "cases" / "second" / "recovery.sp"

# (name, written Liberty, aged netlist, library name)
VARIANTS = [
    pytest.param(("fresh", ROOT / "samples" / "tt" / f"{CELL}.lib", False, f"rudas_tt_{CELL}"), id="fresh"),
    pytest.param(("aged", ROOT / "samples" / "tt_aged" / f"{CELL}.lib", True, f"rudas_tt_aged_{CELL}"), id="aged"),
]

PS = 1e-12
FF = 1e-15

# the constraint
PIN = "RESETN"
CLOCK = "CLK"
TIMING_TYPE = "recovery_rising"
TABLE = "rise_constraint"
SIDE = {"D": 1, "SETN": 1}
WHEN = "(" + " * ".join(name if level else f"!{name}" for name, level in SIDE.items()) + ")"
PRESET_QN = 1

# positions on the RESETN and CLK slew axes: 20 ps and 80 ps
CONSTRAINED_POSITION = 2
RELATED_POSITION = 4

# deck timing, ps: the preset cycle's moves at their 50 % points, then QUIET to the edges under test
CYCLE_RAMP = 20.0
CYCLE_RELEASE_AT = 50.0
CYCLE_CAPTURE_AT = 200.0
CYCLE_PRESET_AT = 350.0
CYCLE_CLOCK_FALL_AT = 500.0
QUIET = 400.0
RELAXED = 250.0
SETTLE = 250.0
SETTLE_PER_FF = 10.0
MAX_STEP = 1.0


class ReplayError(Exception):
    pass


# Pass rule

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def recovery_passes(vdd, expected, final, delay, reference):
    """QN settled within RAIL of VDD of the captured value, its 50 % crossing no later than
    PUSH_OUT times the relaxed delay after CLK's 50 %. A QN that never crossed (delay None)
    fails; a final voltage, delay or reference that is missing or no number raises."""
    if not finite(final):
        raise ReplayError(f"QN's final voltage is {final!r}")
    if not finite(reference) or reference <= 0:
        raise ReplayError(f"the relaxed delay is {reference!r}")
    if delay is not None and not finite(delay):
        raise ReplayError(f"QN's delay is {delay!r}")
    return probe_passes(vdd, expected, final, delay, reference)


# Written Liberty

def recovery_point(written):
    """(written value, RESETN slew, CLK slew, value with the axes swapped) at the chosen point."""
    found = written_table(written.path, CELL, PIN, TIMING_TYPE, TABLE, WHEN, related_pin=CLOCK)
    variables = table_variables(written.path, CELL, PIN, TIMING_TYPE, TABLE, WHEN, related_pin=CLOCK)
    indices = [found.index_1, found.index_2]
    axes = {}
    for variable in ("constrained_pin_transition", "related_pin_transition"):
        if variable not in variables:
            raise WrittenError(f"{written.path}: {PIN} {TIMING_TYPE} has no {variable} axis, only {variables}")
        axes[variable] = variables.index(variable)
    pin_axis = axes["constrained_pin_transition"]
    clock_axis = axes["related_pin_transition"]
    position = [None, None]
    position[pin_axis] = CONSTRAINED_POSITION
    position[clock_axis] = RELATED_POSITION
    value = found.values[position[0]][position[1]]
    swapped = found.values[position[1]][position[0]]
    return value, indices[pin_axis][CONSTRAINED_POSITION], indices[clock_axis][RELATED_POSITION], swapped


def check_flop(written):
    """QN is the flop's first variable, set by !RESETN and loaded with !D on CLK rising."""
    flops = written.cell.get_groups("ff")
    if len(flops) != 1:
        raise WrittenError(f"{written.path}: {CELL} has {len(flops)} ff groups")
    flop = flops[0]
    found = {name: text(flop.get(name)) for name in ("next_state", "clocked_on", "preset", "clear")}
    wanted = {"next_state": "!D", "clocked_on": CLOCK, "preset": f"!{PIN}", "clear": "!SETN"}
    if found != wanted or text(written.pin("QN").get("function")) != text(flop.args[0]):
        raise WrittenError(f"{written.path}: {CELL} flop is {found}, QN {written.pin('QN').get('function')}; "
                           f"the deck expects {wanted} on QN")


# Deck

@dataclass
class Release:
    captured: float              # QN after the preset cycle's capture, V
    held: float                  # QN before the first edge under test, V
    final: float                 # QN at the end, V
    delay: float                 # QN's last 50 % crossing minus CLK 50 %, ps; None if QN never crossed
    offset: float                # CLK 50 % minus RESETN 50 % realised by the deck, ps


class Bench:
    """The cell's netlist, fresh or mission-aged, and one ngspice runner for the recovery deck."""

    def __init__(self, folder, written, aged, library_name):
        self.folder = Path(folder)
        self.written = written
        self.corner = kit.corner(CORNER)
        self.vdd = float(self.corner["vdd"])
        if text(written.library.args[0]) != library_name:
            raise WrittenError(f"{written.path} is library {text(written.library.args[0])}, not {library_name}")
        if abs(written.attribute("nom_voltage") - self.vdd) > 1e-6:
            raise WrittenError(f"{written.path} is at {written.attribute('nom_voltage')} V, "
                               f"corner {CORNER} at {self.vdd} V")
        check_flop(written)
        body = netlist.simulation_netlist(CELL, kit.netlist_path())
        if aged:
            profile = stress.read_profile(kit.ROOT / "config" / "mission_profile.toml")
            shifts = {device["device"]: device["dvt"] for device in stress.stress(CELL, profile)["devices"]}
            body = aged_text(body, shifts)
        self.netlist_file = self.folder / f"{CELL}.sp"
        self.netlist_file.parent.mkdir(parents=True, exist_ok=True)
        self.netlist_file.write_text(body)
        self.ports = " ".join(netlist.read_cell(CELL, kit.netlist_path()).ports)
        self.spice = spice.Ngspice(cache=self.folder / "cache")
        self.template = DECK.read_text()
        self.found = {}

    def release(self, offset, pin_ramp, clock_ramp, load):
        """After the preset cycle RESETN rises, then CLK rises offset ps after it, 50 % to 50 %."""
        key = (offset, pin_ramp, clock_ramp, load)
        if key in self.found:
            return self.found[key]
        release_at = CYCLE_CLOCK_FALL_AT + CYCLE_RAMP / 2 + QUIET + max(pin_ramp / 2, clock_ramp / 2 - offset)
        clock_at = release_at + offset
        first = min(release_at - pin_ramp / 2, clock_at - clock_ramp / 2)
        stop = max(release_at + pin_ramp / 2, clock_at + clock_ramp / 2) + SETTLE + SETTLE_PER_FF * load
        values = {
            "MODEL": self.corner["model"], "NETLIST": self.netlist_file, "TEMP": self.corner["temp"],
            "VDD": self.vdd, "PORTS": self.ports, "CELL": CELL, "HALF": self.vdd / 2,
            "D": self.vdd * SIDE["D"], "SETN": self.vdd * SIDE["SETN"],
            "CYCLE_RELEASE_START": (CYCLE_RELEASE_AT - CYCLE_RAMP / 2) * PS,
            "CYCLE_RELEASE_END": (CYCLE_RELEASE_AT + CYCLE_RAMP / 2) * PS,
            "CYCLE_CLK_RISE_START": (CYCLE_CAPTURE_AT - CYCLE_RAMP / 2) * PS,
            "CYCLE_CLK_RISE_END": (CYCLE_CAPTURE_AT + CYCLE_RAMP / 2) * PS,
            "CYCLE_PRESET_START": (CYCLE_PRESET_AT - CYCLE_RAMP / 2) * PS,
            "CYCLE_PRESET_END": (CYCLE_PRESET_AT + CYCLE_RAMP / 2) * PS,
            "CYCLE_CLK_FALL_START": (CYCLE_CLOCK_FALL_AT - CYCLE_RAMP / 2) * PS,
            "CYCLE_CLK_FALL_END": (CYCLE_CLOCK_FALL_AT + CYCLE_RAMP / 2) * PS,
            "RESETN_RISE_START": (release_at - pin_ramp / 2) * PS,
            "RESETN_RISE_END": (release_at + pin_ramp / 2) * PS,
            "CLK_RISE_START": (clock_at - clock_ramp / 2) * PS,
            "CLK_RISE_END": (clock_at + clock_ramp / 2) * PS,
            "LOAD": load * FF,
            "PRINT_STEP": MAX_STEP * PS,
            "STOP": stop * PS,
            "MAX_STEP": MAX_STEP * PS,
            "CAPTURED_AT": (CYCLE_PRESET_AT - CYCLE_RAMP / 2 - 1.0) * PS,
            "HELD_AT": (first - 1.0) * PS,
            "FIRST_EDGE_START": first * PS,
            "END_AT": (stop - 1.0) * PS,
        }
        deck = spice.render(self.template, values)
        found = self.spice.run(deck, self.folder / f"recovery_{offset:+.4f}_{pin_ramp:g}_{clock_ramp:g}",
                               expect=["captured", "held", "resetn_half", "clk_half", "qn_end"], name="recovery",
                               optional=["qn_half"])
        clock_seen = found["clk_half"] / PS
        release = Release(
            captured=found["captured"],
            held=found["held"],
            final=found["qn_end"],
            delay=found["qn_half"] / PS - clock_seen if "qn_half" in found else None,
            offset=clock_seen - found["resetn_half"] / PS,
        )
        self.found[key] = release
        return release

    def relaxed_offset(self, pin_ramp, clock_ramp):
        return RELAXED + (pin_ramp + clock_ramp) / 2

    def load(self):
        """The lightest load of the written delay tables, as the constraints are measured."""
        found = written_table(self.written.path, CELL, "QN", "rising_edge", "cell_rise", related_pin=CLOCK)
        variables = table_variables(self.written.path, CELL, "QN", "rising_edge", "cell_rise", related_pin=CLOCK)
        if "total_output_net_capacitance" not in variables:
            raise WrittenError(f"{self.written.path}: QN cell_rise has no load axis, only {variables}")
        return [found.index_1, found.index_2][variables.index("total_output_net_capacitance")][0]


@pytest.fixture(scope="module", params=VARIANTS)
def variant(request):
    _, path, _, _ = request.param
    if not path.is_file():
        pytest.fail(f"{path} does not exist")
    return request.param


@pytest.fixture(scope="module")
def written(variant):
    return Written(variant[1], CELL)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, variant, written):
    name, _, aged, library_name = variant
    return Bench(tmp_path_factory.mktemp(f"recovery_{name}"), written, aged, library_name)


# Pass rule: its limits are test_second_simulation's; here the garbled figures

@pytest.mark.parametrize("final, delay, reference", [
    (None, 50.0, 100.0),
    (float("nan"), 50.0, 100.0),
    ("0.01", 50.0, 100.0),
    (0.0, float("inf"), 100.0),
    (0.0, "50", 100.0),
    (0.0, 50.0, None),
    (0.0, 50.0, float("nan")),
    (0.0, 50.0, 0.0),
])
def test_missing_or_garbled_measurement(final, delay, reference):
    with pytest.raises(ReplayError):
        recovery_passes(0.7, 0, final, delay, reference)


def test_missing_deck_value():
    with pytest.raises(spice.SpiceError):
        spice.render(DECK.read_text(), {"MODEL": "m", "NETLIST": "n"})


# Reading the written Liberty

def test_recovery_point_shows_a_swapped_axis(written):
    value, pin_slew, clock_slew, swapped = recovery_point(written)
    assert pin_slew != clock_slew
    assert abs(value - swapped) > 4 * PROBE_MARGIN, (
        f"{value} ps at {PIN} {pin_slew} ps, {CLOCK} {clock_slew} ps is within {4 * PROBE_MARGIN} ps "
        f"of {swapped} ps with the axes swapped")


# Replay

# (variant, side): why the replay misses; none is listed now that the constraint decks start from
# the write cycle's voltages held at the operating point
MISSES = {}


@pytest.mark.spice
@pytest.mark.parametrize("side", [pytest.param(1, id="past"), pytest.param(-1, id="short")])
def test_recovery_replay(request, variant, bench, written, side):
    reason = MISSES.get((variant[0], side))
    if reason:
        # an ngspice failure must not pass for the known miss
        request.applymarker(pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))
    check_recovery(bench, written, side)


def check_recovery(bench, written, side):
    """The written recovery plus side times PROBE_MARGIN passes (side 1) or fails (side -1)."""
    value, pin_slew, clock_slew, _ = recovery_point(written)
    pin_ramp = written.ramp(pin_slew)
    clock_ramp = written.ramp(clock_slew)
    load = bench.load()
    expected = 1 - SIDE["D"]
    relaxed = bench.release(bench.relaxed_offset(pin_ramp, clock_ramp), pin_ramp, clock_ramp, load)
    assert relaxed.delay is not None and abs(relaxed.final - bench.vdd * expected) <= RAIL * bench.vdd, (
        f"the relaxed capture ends at {relaxed.final:.3f} V")
    offset = value + side * PROBE_MARGIN
    probe = bench.release(offset, pin_ramp, clock_ramp, load)
    assert probe.offset == pytest.approx(offset, abs=0.01)
    assert abs(probe.captured - bench.vdd * expected) <= RAIL * bench.vdd, (
        f"QN at {probe.captured:.3f} V after the preset cycle's capture; it did not capture D")
    assert abs(probe.held - bench.vdd * PRESET_QN) <= RAIL * bench.vdd, (
        f"QN at {probe.held:.3f} V before the release; {PIN} low did not preset it")
    passes = recovery_passes(bench.vdd, expected, probe.final, probe.delay, relaxed.delay)
    delay = "no crossing" if probe.delay is None else f"QN delay {probe.delay:.2f} ps"
    assert passes is (side > 0), (
        f"{PIN} {TIMING_TYPE} {TABLE} when {WHEN} at {PIN} {pin_slew} ps, {CLOCK} {clock_slew} ps is {value} ps; "
        f"at {offset:.4f} ps QN ends at {probe.final:.3f} V, {delay} against {PUSH_OUT} x "
        f"{relaxed.delay:.2f} ps relaxed")
