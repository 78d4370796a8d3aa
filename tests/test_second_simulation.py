"""Second simulations of DFFHQNx2_ASAP7_75t_R at tt against its written Liberty."""

import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import WrittenError, cell_group, read_library, table_variables, text, written_table
from rudas import kit, netlist, spice

CELL = "DFFHQNx2_ASAP7_75t_R"
CORNER = "tt"
WRITTEN = Path(__file__).resolve().parent.parent / "samples" / CORNER / f"{CELL}.lib"
CASES = Path(__file__).parent / "cases" / "second"

PS = 1e-12
FF = 1e-15

# pass rule of a constraint probe
RAIL = 0.10
PUSH_OUT = 1.10
PROBE_MARGIN = 1.0

# agreement with the written figures
DELAY_SHARE = 0.02
DELAY_FLOOR = 0.8
CAPACITANCE_SHARE = 0.05

# replay timing, ps
STORE_AT = 50.0
PULSE_RISE_AT = 150.0
PULSE_FALL_AT = 300.0
PULSE_RAMP = 20.0
QUIET = 100.0
RELAXED = 250.0
SETTLE = 250.0
SETTLE_PER_FF = 10.0
MAX_STEP = 1.0

# RC deck timing, ps
RESISTANCE = 50e3
LEVEL_AT = 380.0
STEP_RISE_AT = 500.0
STEP_FALL_AT = 800.0
STEP_STOP = 1100.0
STEP_RAMP = 0.01
RC_MAX_STEP = 1.0

# constraint point: positions on the constrained and related slew axes
CONSTRAINED_POSITION = 2
RELATED_POSITION = 4


# Written Liberty

@dataclass
class Table:
    variables: list
    indices: list
    values: list

    def axis(self, variable):
        if variable not in self.variables:
            raise WrittenError(f"table has no {variable} axis, only {self.variables}")
        return self.variables.index(variable)


class Written:
    """The figures of one cell in a written Liberty, read with liberty-parser."""

    def __init__(self, path, cell_name=CELL):
        self.path = Path(path)
        self.cell_name = cell_name
        self.library = read_library(self.path)
        self.cell = cell_group(self.library, cell_name, self.path)

    def attribute(self, name):
        value = self.library.get(name)
        if value is None:
            raise WrittenError(f"{self.path} header lacks {name}")
        try:
            return float(text(value))
        except ValueError as error:
            raise WrittenError(f"{self.path}: {name} is {value}, not a number") from error

    def ramp(self, slew):
        """Full-swing ramp in ps of a slew in the library's thresholds and derate."""
        spans = []
        for edge in ("rise", "fall"):
            lower = self.attribute(f"slew_lower_threshold_pct_{edge}")
            upper = self.attribute(f"slew_upper_threshold_pct_{edge}")
            spans.append((upper - lower) / 100.0)
        if spans[0] != spans[1]:
            raise WrittenError(f"{self.path}: rise and fall slew thresholds differ, {spans}")
        return slew * self.attribute("slew_derate_from_library") / spans[0]

    def pin(self, name):
        for group in self.cell.get_groups("pin"):
            if text(group.args[0]) == name:
                return group
        raise WrittenError(f"{self.path}: {self.cell_name} has no pin {name}")

    def capacitance(self, pin):
        value = self.pin(pin).get("capacitance")
        if value is None:
            raise WrittenError(f"{self.path}: pin {pin} has no capacitance")
        return float(value)

    def table(self, pin, timing_type, name):
        found = written_table(self.path, self.cell_name, pin, timing_type, name)
        variables = table_variables(self.path, self.cell_name, pin, timing_type, name)
        return Table(variables, [axis for axis in (found.index_1, found.index_2) if axis], found.values)


# Pass rules

def probe_passes(vdd, expected, final, delay, reference):
    """Settled within RAIL of the captured value, no later than PUSH_OUT times the relaxed delay."""
    if abs(final - vdd * expected) > RAIL * vdd:
        return False
    return delay is not None and delay <= PUSH_OUT * reference


def delay_agrees(measured, written):
    return abs(measured - written) <= max(DELAY_SHARE * abs(written), DELAY_FLOOR)


def capacitance_agrees(measured, written):
    return abs(measured - written) <= CAPACITANCE_SHARE * written


def greatest(figures):
    if not figures:
        raise ValueError("no figures to take the greatest of")
    return max(figures)


# Decks

@dataclass
class Capture:
    stored: float                # QN just before the capture, V
    final: float                 # QN at the end, V
    delay: float                 # QN 50 % minus CLK 50 %, ps; None if QN never crossed
    offset: float                # offset realised by the deck from the measured 50 % points, ps
    expected: int                # QN after the capture


class Second:
    """The cell's simulation netlist and one ngspice runner for the second decks."""

    def __init__(self, folder, written):
        self.folder = Path(folder)
        self.written = written
        self.corner = kit.corner(CORNER)
        self.vdd = float(self.corner["vdd"])
        if abs(written.attribute("nom_voltage") - self.vdd) > 1e-6:
            raise WrittenError(f"{written.path} is at {written.attribute('nom_voltage')} V, "
                               f"corner {CORNER} at {self.vdd} V")
        # the expected QN below is the opposite of the captured D
        flops = written.cell.get_groups("ff")
        function = written.pin("QN").get("function")
        if (len(flops) != 1 or text(flops[0].get("next_state")) != "!D"
                or text(flops[0].get("clocked_on")) != "CLK" or text(function) != text(flops[0].args[0])):
            raise WrittenError(f"{written.path}: {CELL} is not QN = !D on CLK rising")
        self.netlist_file = self.folder / f"{CELL}.sp"
        self.netlist_file.parent.mkdir(parents=True, exist_ok=True)
        self.netlist_file.write_text(netlist.simulation_netlist(CELL, kit.netlist_path()))
        self.ports = " ".join(netlist.read_cell(CELL, kit.netlist_path()).ports)
        self.spice = spice.Ngspice(cache=self.folder / "cache")
        self.replay_template = (CASES / "replay.sp").read_text()
        self.rc_template = (CASES / "rc_pin.sp").read_text()
        self.found = {}

    def common(self):
        return {"MODEL": self.corner["model"], "NETLIST": self.netlist_file, "TEMP": self.corner["temp"],
                "VDD": self.vdd, "PORTS": self.ports, "CELL": CELL, "HALF": self.vdd / 2}

    def replay(self, kind, data_rises, offset, data_ramp, clock_ramp, load):
        """One capture: setup offset is CLK 50 % minus D 50 %, hold offset D 50 % minus CLK 50 %."""
        key = ("replay", kind, data_rises, offset, data_ramp, clock_ramp, load)
        if key in self.found:
            return self.found[key]
        before = 0 if data_rises else 1
        after = 1 - before
        captured = after if kind == "setup" else before
        store = 1 - captured
        data_from_clock = -offset if kind == "setup" else offset

        pulse_fall_end = PULSE_FALL_AT + PULSE_RAMP / 2
        move_start = pulse_fall_end + QUIET / 2
        move_end = move_start + data_ramp
        quiet_end = move_end + QUIET
        clock_at = quiet_end + max(clock_ramp / 2, data_ramp / 2 - data_from_clock)
        data_at = clock_at + data_from_clock
        stop = max(clock_at + clock_ramp / 2, data_at + data_ramp / 2) + SETTLE + SETTLE_PER_FF * load
        values = dict(self.common(), **{
            "D_STORE_START": (STORE_AT - PULSE_RAMP / 2) * PS,
            "D_STORE_END": (STORE_AT + PULSE_RAMP / 2) * PS,
            "D_STORE": self.vdd * store,
            "D_MOVE_START": move_start * PS,
            "D_MOVE_END": move_end * PS,
            "D_BEFORE": self.vdd * before,
            "D_EDGE_START": (data_at - data_ramp / 2) * PS,
            "D_EDGE_END": (data_at + data_ramp / 2) * PS,
            "D_AFTER": self.vdd * after,
            "CLK_PULSE_RISE_START": (PULSE_RISE_AT - PULSE_RAMP / 2) * PS,
            "CLK_PULSE_RISE_END": (PULSE_RISE_AT + PULSE_RAMP / 2) * PS,
            "CLK_PULSE_FALL_START": (PULSE_FALL_AT - PULSE_RAMP / 2) * PS,
            "CLK_PULSE_FALL_END": pulse_fall_end * PS,
            "CLK_EDGE_START": (clock_at - clock_ramp / 2) * PS,
            "CLK_EDGE_END": (clock_at + clock_ramp / 2) * PS,
            "LOAD": load * FF,
            "PRINT_STEP": MAX_STEP * PS,
            "STOP": stop * PS,
            "MAX_STEP": MAX_STEP * PS,
            "STORED_AT": (quiet_end - 1.0) * PS,
            "END_AT": (stop - 1.0) * PS,
        })
        deck = spice.render(self.replay_template, values)
        name = f"replay_{kind}_{'rise' if data_rises else 'fall'}_{offset:+.4f}_{load:g}fF"
        found = self.spice.run(deck, self.folder / name, expect=["stored", "clk_half", "d_half", "qn_end"],
                               name="replay", optional=["qn_half"])
        clock_seen = found["clk_half"] / PS
        data_seen = found["d_half"] / PS
        capture = Capture(
            stored=found["stored"],
            final=found["qn_end"],
            delay=found["qn_half"] / PS - clock_seen if "qn_half" in found else None,
            offset=clock_seen - data_seen if kind == "setup" else data_seen - clock_seen,
            expected=1 - captured,
        )
        self.found[key] = capture
        return capture

    def relaxed_offset(self, data_ramp, clock_ramp):
        return RELAXED + (data_ramp + clock_ramp) / 2

    def charge_figures(self, pin, store, level):
        """Capacitance in fF of one pin charged through RESISTANCE: from the 50 % time and from the area."""
        key = ("rc", pin, store, level)
        if key in self.found:
            return self.found[key]
        steps = [(STEP_RISE_AT + STEP_RAMP / 2, 1, STEP_RAMP), (STEP_FALL_AT + STEP_RAMP / 2, 0, STEP_RAMP)]
        if pin == "D":
            other = "CLK"
            drive = self.wave(1, [(STORE_AT, store, PULSE_RAMP), (LEVEL_AT, 0, PULSE_RAMP)] + steps)
            other_wave = self.wave(0, [(PULSE_RISE_AT, 1, PULSE_RAMP), (PULSE_FALL_AT, 0, PULSE_RAMP)])
            before = {"rise": 1 - store, "fall": 1 - store}
        elif pin == "CLK":
            other = "D"
            drive = self.wave(0, [(PULSE_RISE_AT, 1, PULSE_RAMP), (PULSE_FALL_AT, 0, PULSE_RAMP)] + steps)
            other_wave = self.wave(1, [(STORE_AT, store, PULSE_RAMP), (LEVEL_AT, level, PULSE_RAMP)])
            before = {"rise": 1 - store, "fall": 1 - level}
        else:
            raise WrittenError(f"no RC deck for pin {pin}")
        values = dict(self.common(), **{
            "DRIVE_WAVE": drive, "PIN": pin, "RESISTANCE": RESISTANCE, "OTHER": other,
            "OTHER_WAVE": other_wave, "LOAD": self.load() * FF, "PRINT_STEP": RC_MAX_STEP * PS,
            "STOP": STEP_STOP * PS, "MAX_STEP": RC_MAX_STEP * PS,
            "RISE_AT": STEP_RISE_AT * PS, "FALL_AT": STEP_FALL_AT * PS,
        })
        deck = spice.render(self.rc_template, values)
        found = self.spice.run(deck, self.folder / f"rc_{pin}_store{store}_level{level}",
                               expect=["qn_before_rise", "rise_half", "rise_area",
                                       "qn_before_fall", "fall_half", "fall_area"], name="rc_pin")
        for edge, wanted in before.items():
            seen = found[f"qn_before_{edge}"]
            if abs(seen - self.vdd * wanted) > RAIL * self.vdd:
                raise WrittenError(f"RC deck {pin} store {store} level {level}: QN at {seen:.3f} V before "
                                   f"the {edge} step, not {self.vdd * wanted:.3f} V")
        half_time = {"rise": found["rise_half"] / PS - STEP_RISE_AT,
                     "fall": found["fall_half"] / PS - STEP_FALL_AT}
        # the area between the step and the pin's curve is R times the charge
        area_time = {"rise": (STEP_FALL_AT - STEP_RISE_AT) - found["rise_area"] / PS / self.vdd,
                     "fall": found["fall_area"] / PS / self.vdd}
        figures = {
            "half": {edge: time * PS / (RESISTANCE * math.log(2)) / FF for edge, time in half_time.items()},
            "area": {edge: time * PS / RESISTANCE / FF for edge, time in area_time.items()},
        }
        self.found[key] = figures
        return figures

    def wave(self, start, moves):
        """PWL points from a start level and (50 % time ps, level, ramp ps) moves."""
        points = [(0.0, start)]
        level = start
        for at, new, ramp in moves:
            points += [(at - ramp / 2, level), (at + ramp / 2, new)]
            level = new
        times = [time for time, _ in points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise WrittenError(f"wave times are not increasing: {points}")
        return " ".join(f"{spice.format_value(time * PS)} {spice.format_value(self.vdd * value)}"
                        for time, value in points)

    def load(self):
        """The lightest load of the written delay tables, as the constraints are measured."""
        table = self.written.table("QN", "rising_edge", "cell_rise")
        return table.indices[table.axis("total_output_net_capacitance")][0]


@pytest.fixture(scope="module")
def written():
    return Written(WRITTEN)


@pytest.fixture(scope="module")
def second(tmp_path_factory, written):
    return Second(tmp_path_factory.mktemp("second"), written)


# Pass rules at their limits

@pytest.mark.parametrize("expected, final, delay, passes", [
    (0, 0.07 * 0.99, 110.0, True),
    (0, 0.07 * 1.01, 50.0, False),
    (1, 0.7 - 0.07 * 0.99, 50.0, True),
    (1, 0.7 - 0.07 * 1.01, 50.0, False),
    (0, 0.0, 110.0 - 1e-6, True),
    (0, 0.0, 110.0 + 1e-6, False),
    (0, 0.0, None, False),
])
def test_probe_pass_rule_limits(expected, final, delay, passes):
    assert probe_passes(0.7, expected, final, delay, 100.0) is passes


@pytest.mark.parametrize("measured, written_value, agrees", [
    (101.99, 100.0, True),
    (102.01, 100.0, False),
    (97.99, 100.0, False),
    (20.79, 20.0, True),
    (20.81, 20.0, False),
    (19.19, 20.0, False),
])
def test_delay_agreement_limits(measured, written_value, agrees):
    assert delay_agrees(measured, written_value) is agrees


@pytest.mark.parametrize("measured, agrees", [(0.5249, True), (0.5251, False), (0.4751, True), (0.4749, False)])
def test_capacitance_agreement_limits(measured, agrees):
    assert capacitance_agrees(measured, 0.5) is agrees


@pytest.mark.parametrize("figures", [[0.41, 0.47], [0.47, 0.41]])
def test_greatest_in_either_order(figures):
    assert greatest(figures) == 0.47


def test_greatest_of_nothing():
    with pytest.raises(ValueError):
        greatest([])


# Reading the written Liberty

def test_ramp_of_a_derated_slew():
    derated = Written(CASES / "derated.lib")
    # 0.3 of a stored slew spans the 60 % between the thresholds
    assert derated.ramp(50.0) == pytest.approx(25.0)
    assert derated.table("D", "setup_rising", "rise_constraint").axis("related_pin_transition") == 0


def test_ramp_of_the_written_header(written):
    lower = written.attribute("slew_lower_threshold_pct_rise")
    upper = written.attribute("slew_upper_threshold_pct_rise")
    derate = written.attribute("slew_derate_from_library")
    assert written.ramp(20.0) == pytest.approx(20.0 * derate * 100 / (upper - lower))


@pytest.mark.parametrize("path, pin, timing_type, name", [
    (CASES / "derated.lib", "D", "hold_rising", "rise_constraint"),
    (CASES / "derated.lib", "CLK", "setup_rising", "rise_constraint"),
    (CASES / "garbled.lib", "D", "setup_rising", "rise_constraint"),
    (CASES / "short_row.lib", "D", "setup_rising", "rise_constraint"),
])
def test_missing_or_garbled_table(path, pin, timing_type, name):
    with pytest.raises(WrittenError):
        Written(path).table(pin, timing_type, name)


def test_missing_written_liberty(tmp_path):
    with pytest.raises(WrittenError):
        Written(tmp_path / "absent.lib")


def test_missing_deck_value():
    values = {"MODEL": "m", "NETLIST": "n"}
    with pytest.raises(spice.SpiceError):
        spice.render((CASES / "replay.sp").read_text(), values)
    with pytest.raises(spice.SpiceError):
        spice.render((CASES / "rc_pin.sp").read_text(), values)


# 1. Constraints replayed from the written Liberty

CONSTRAINTS = [("setup", "setup_rising", "rise_constraint", True),
               ("setup", "setup_rising", "fall_constraint", False),
               ("hold", "hold_rising", "rise_constraint", True),
               ("hold", "hold_rising", "fall_constraint", False)]


def constraint_point(written, timing_type, name):
    """(written value, D slew, CLK slew, value with the axes swapped) at the chosen table point."""
    table = written.table("D", timing_type, name)
    data_axis = table.axis("constrained_pin_transition")
    clock_axis = table.axis("related_pin_transition")
    position = [None, None]
    position[data_axis] = CONSTRAINED_POSITION
    position[clock_axis] = RELATED_POSITION
    value = table.values[position[0]][position[1]]
    swapped = table.values[position[1]][position[0]]
    return (value, table.indices[data_axis][CONSTRAINED_POSITION],
            table.indices[clock_axis][RELATED_POSITION], swapped)


@pytest.mark.parametrize("kind, timing_type, name, data_rises", CONSTRAINTS)
def test_constraint_point_shows_a_swapped_axis(written, kind, timing_type, name, data_rises):
    value, data_slew, clock_slew, swapped = constraint_point(written, timing_type, name)
    assert data_slew != clock_slew
    assert abs(value - swapped) > 4 * PROBE_MARGIN, (
        f"{timing_type} {name}: {value} ps at D {data_slew} ps, CLK {clock_slew} ps is within "
        f"{4 * PROBE_MARGIN} ps of {swapped} ps with the axes swapped")



@pytest.mark.spice
@pytest.mark.parametrize("kind, timing_type, name, data_rises, side", [
    pytest.param(*case, side, id=f"{case[1]}-{case[2]}-{'past' if side > 0 else 'short'}")
    for case in CONSTRAINTS for side in (1, -1)])
def test_constraint_replay(second, written, kind, timing_type, name, data_rises, side):
    check_replay(second, written, kind, timing_type, name, data_rises, side)


def check_replay(second, written, kind, timing_type, name, data_rises, side):
    """The written constraint plus side times PROBE_MARGIN passes (side 1) or fails (side -1)."""
    value, data_slew, clock_slew, _ = constraint_point(written, timing_type, name)
    data_ramp = written.ramp(data_slew)
    clock_ramp = written.ramp(clock_slew)
    load = second.load()
    relaxed = second.replay(kind, data_rises, second.relaxed_offset(data_ramp, clock_ramp),
                            data_ramp, clock_ramp, load)
    assert relaxed.delay is not None and abs(relaxed.final - second.vdd * relaxed.expected) <= RAIL * second.vdd, (
        f"{kind} {name}: the relaxed capture ends at {relaxed.final:.3f} V")
    offset = value + side * PROBE_MARGIN
    probe = second.replay(kind, data_rises, offset, data_ramp, clock_ramp, load)
    assert probe.offset == pytest.approx(offset, abs=0.01)
    assert abs(probe.stored - second.vdd * (1 - probe.expected)) <= RAIL * second.vdd, (
        f"{kind} {name}: QN at {probe.stored:.3f} V before the capture; the storing pulse did not set it")
    passes = probe_passes(second.vdd, probe.expected, probe.final, probe.delay, relaxed.delay)
    delay = "no crossing" if probe.delay is None else f"QN delay {probe.delay:.2f} ps"
    assert passes is (side > 0), (
        f"{timing_type} {name} at D {data_slew} ps, CLK {clock_slew} ps is {value} ps; at {offset:.4f} ps "
        f"QN ends at {probe.final:.3f} V, {delay} against {PUSH_OUT} x {relaxed.delay:.2f} ps relaxed")


# 2. Pin capacitance from an RC delay

# pin: (value stored by the first CLK pulse, level of D at the CLK steps)
RC_STATES = {"D": [(0, None), (1, None)], "CLK": [(0, 0), (0, 1)]}

HALF_TIME_MISS = ("not a fault of the written figures: the 50 % time weighs the lower half of the swing, "
                  "which takes less charge; with R 50 kohm the greatest from t50 is 0.458 fF on D and "
                  "0.339 fF on CLK against 0.542 and 0.465 written, and the area of the same curves "
                  "gives 0.551 and 0.475")


def rc_capacitance(second, pin, method):
    figures = [second.charge_figures(pin, store, level)[method] for store, level in RC_STATES[pin]]
    found = [(f"store {store} level {level} {edge}", value)
             for (store, level), each in zip(RC_STATES[pin], figures) for edge, value in each.items()]
    return greatest([value for _, value in found]), found


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason=HALF_TIME_MISS)
@pytest.mark.parametrize("pin", ["D", "CLK"])
def test_pin_capacitance_from_half_time(second, written, pin):
    measured, found = rc_capacitance(second, pin, "half")
    expected = written.capacitance(pin)
    assert capacitance_agrees(measured, expected), (
        f"{pin}: t50 / (R ln 2) gives {measured:.4f} fF at most, written {expected:.4f} fF; {found}")


@pytest.mark.spice
@pytest.mark.parametrize("pin", ["D", "CLK"])
def test_pin_capacitance_from_area(second, written, pin):
    measured, found = rc_capacitance(second, pin, "area")
    expected = written.capacitance(pin)
    assert capacitance_agrees(measured, expected), (
        f"{pin}: the RC area gives {measured:.4f} fF at most, written {expected:.4f} fF; {found}")


# 3. One delay point

DELAY_TABLES = [("cell_rise", False), ("cell_fall", True)]


def delay_point(second, written, name, data_rises, slew_position, load_position):
    table = written.table("QN", "rising_edge", name)
    slew_axis = table.axis("input_net_transition")
    load_axis = table.axis("total_output_net_capacitance")
    position = [None, None]
    position[slew_axis] = slew_position if slew_position >= 0 else len(table.indices[slew_axis]) // 2
    position[load_axis] = load_position if load_position >= 0 else len(table.indices[load_axis]) // 2
    slew = table.indices[slew_axis][position[slew_axis]]
    load = table.indices[load_axis][position[load_axis]]
    ramp = written.ramp(slew)
    capture = second.replay("setup", data_rises, second.relaxed_offset(ramp, ramp), ramp, ramp, load)
    assert abs(capture.final - second.vdd * capture.expected) <= RAIL * second.vdd
    assert capture.delay is not None
    return capture.delay, table.values[position[0]][position[1]], slew, load


@pytest.mark.spice
@pytest.mark.parametrize("name, data_rises", DELAY_TABLES)
def test_delay_at_the_grid_centre(second, written, name, data_rises):
    measured, expected, slew, load = delay_point(second, written, name, data_rises, -1, -1)
    assert delay_agrees(measured, expected), (
        f"CLK rise -> QN {name} at {slew} ps, {load} fF: {measured:.3f} ps, written {expected} ps")



@pytest.mark.spice
def test_delay_fall_at_the_lightest_load(second, written):
    measured, expected, slew, load = delay_point(second, written, "cell_fall", True, 2, 0)
    assert delay_agrees(measured, expected), (
        f"CLK rise -> QN cell_fall at {slew} ps, {load} fF: {measured:.3f} ps, written {expected} ps")
