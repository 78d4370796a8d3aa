import json
import math
import shutil
from pathlib import Path

import pytest

from rudas import spice
from rudas.spice import Ngspice, SpiceError, TimestepError

CASES = Path(__file__).parent / "cases" / "spice"


def rc_deck(load=CASES / "load.inc", level=0.5, step=0.5e-12):
    return spice.render((CASES / "rc.sp").read_text(),
                        {"LOAD": load, "STOP": 100e-12, "STEP": step, "LEVEL": level})


@pytest.fixture
def ngspice(tmp_path):
    return Ngspice(cache=tmp_path / "cache")


def cached(tmp_path):
    return list((tmp_path / "cache").glob("*.json")) if (tmp_path / "cache").exists() else []


# Render

def test_render_fills_in_engineering_notation():
    text = spice.render("R1 a b <<R>>\nC1 b 0 <<C>> $ <<N>>", {"R": 1000, "C": 1.2345678901234e-15, "N": "x"})
    assert text == "R1 a b 1000\nC1 b 0 1.23456789012f $ x"
    assert spice.render("<<T>>", {"T": 0.1 + 0.2}) == "0.3"


@pytest.mark.parametrize("value, written", [
    (5.7249999999999996e-11, "57.25p"), (0.06999999999999999, "0.07"), (1e-10, "100p"), (1.44e-15, "1.44f"),
    (2e-06, "2u"), (0.0, "0"), (-0.35, "-0.35"), (-4.5e-12, "-4.5p"), (25.0, "25"), (2000000.0, "2000000"),
    # each side of the 1m edge, where the scale letters start
    (1e-3, "0.001"), (9.99e-4, "999u"), (1e-6, "1u"), (9.99e-7, "999n"), (1.5e-16, "0.15f"),
])
def test_deck_numbers_are_written_as_by_hand(value, written):
    assert spice.format_value(value) == written
    assert float(written.translate(str.maketrans({"u": "e-6", "n": "e-9", "p": "e-12", "f": "e-15"}))) \
        == pytest.approx(value, rel=1e-11, abs=1e-30)


@pytest.mark.parametrize("text, values", [
    ("<<A>> <<B>>", {"A": 1}),
    ("<<A>>", {"A": 1, "B": 2}),
    ("<<a>>", {}),
    ("<<A>>", {"A": math.nan}),
    ("<<A>>", {"A": None}),
])
def test_render_errors(text, values):
    with pytest.raises(SpiceError):
        spice.render(text, values)


# Printed values

NGSPICE_OUTPUT = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 2014
tq                  =  6.935673e-12 targ=  1.743567e-11 trig=  1.050000e-11
td                  =  -1.5e-12
x = 3.500000e+00
Note: Simulation executed from .control section
"""


def test_parse_values():
    values = spice.parse_values(NGSPICE_OUTPUT, expect=["TQ", "td", "x"])
    assert values == {"tq": 6.935673e-12, "td": -1.5e-12, "x": 3.5}


@pytest.mark.parametrize("text", [
    NGSPICE_OUTPUT + "slew = 1.2e-1x2\n",
    NGSPICE_OUTPUT + "slew = failed\n",
    NGSPICE_OUTPUT,
])
def test_parse_garbled_or_missing_expected(text):
    with pytest.raises(SpiceError):
        spice.parse_values(text, expect=["slew"])
    assert spice.parse_values(text)["tq"] == 6.935673e-12


@pytest.mark.parametrize("line", ["tq = nan", "tq = -inf", "tq = 1e-12\ntq = 2e-12"])
def test_parse_nan_and_conflict(line):
    with pytest.raises(SpiceError):
        spice.parse_values(line)


# Error lines of a run, from printed output with no ngspice process

FAILED_OUTPUT = """
Error: measure  m_out_0  when(WHEN) : out of interval
 meas tran m_out_0 when v(out)=2 cross=last failed!
Error: measure  l_out_0  when(WHEN) : out of interval
 meas tran l_out_0 when v(out)=3 cross=last failed!
f_out_0             =  9.996634e-01
"""


class Printed(Ngspice):
    def __init__(self, cache, output):
        super().__init__(cache=cache)
        self.output = output

    def key(self, deck, folder):
        return "printed", ""

    def _execute(self, deck, folder, name, spiceinit):
        self.runs += 1

        def fail(problem, kind=SpiceError):
            return kind(f"{problem}; deck {name}")

        return self.output, self.output, fail


@pytest.mark.parametrize("optional, left", [([], "m_out_0"), (["m_out_0"], "l_out_0"), (["l_out_0"], "m_out_0")])
def test_an_error_line_of_a_measure_not_optional_raises(tmp_path, optional, left):
    with pytest.raises(SpiceError, match=f"ngspice reported Error: measure  {left} .*; deck deck$"):
        Printed(tmp_path / "cache", FAILED_OUTPUT).run("* deck", tmp_path / "run", ["f_out_0"], optional=optional)
    assert cached(tmp_path) == []


def test_error_lines_of_optional_measures_are_tolerated(tmp_path):
    printed = Printed(tmp_path / "cache", FAILED_OUTPUT)
    for _ in range(2):
        values = printed.run("* deck", tmp_path / "run", ["f_out_0"], optional=["M_OUT_0", "l_out_0"])
        assert values == {"f_out_0": 0.9996634} and printed.runs == 1
    (entry,) = cached(tmp_path)
    assert json.loads(entry.read_text())["failed"] == ["l_out_0", "m_out_0"]


def test_error_lines_tolerated_but_an_expected_value_missing_raises(tmp_path):
    printed = Printed(tmp_path / "cache", FAILED_OUTPUT.replace("f_out_0 ", "g_out_0 "))
    with pytest.raises(SpiceError, match="f_out_0 was not printed; deck deck$"):
        printed.run("* deck", tmp_path / "run", ["f_out_0"], optional=["m_out_0", "l_out_0"])


# Runs

@pytest.mark.spice
def test_rc_delay(ngspice, tmp_path):
    values = ngspice.run(rc_deck(), tmp_path / "run", expect=["tq"])
    assert values["tq"] == pytest.approx(1e3 * 10e-15 * math.log(2), rel=0.01)
    assert (tmp_path / "run" / "deck.log").is_file()
    spiceinit = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit and "bsimcmg.osdi" in spiceinit


@pytest.mark.spice
def test_cache_hit_and_misses(ngspice, tmp_path):
    first = ngspice.run(rc_deck(), tmp_path / "a", expect=["tq"])
    again = ngspice.run(rc_deck(), tmp_path / "b", expect=["tq"])
    assert again == first and ngspice.runs == 1
    assert not (tmp_path / "b" / "deck.log").exists()

    other_level = ngspice.run(rc_deck(level=0.4), tmp_path / "c", expect=["tq"])
    assert ngspice.runs == 2 and other_level["tq"] != first["tq"]

    load = tmp_path / "d" / "load.inc"
    load.parent.mkdir()
    shutil.copy(CASES / "load.inc", load)
    assert ngspice.run(rc_deck(load="load.inc"), tmp_path / "d")["tq"] == first["tq"]
    assert ngspice.runs == 3
    load.write_text("C1 out 0 20f\n")
    doubled = ngspice.run(rc_deck(load="load.inc"), tmp_path / "d")
    assert ngspice.runs == 4
    assert doubled["tq"] == pytest.approx(2 * first["tq"], rel=0.01)
    assert len(cached(tmp_path)) == 4


@pytest.mark.spice
def test_failed_measure_is_not_cached(ngspice, tmp_path):
    for attempt in (1, 2):
        with pytest.raises(SpiceError, match="deck.log"):
            ngspice.run(rc_deck(level=5), tmp_path / "run", expect=["tq"])
        assert ngspice.runs == attempt
    assert cached(tmp_path) == []


@pytest.mark.spice
@pytest.mark.parametrize("garbled", ["{", "[1, 2]", '{"values": {"tq": 1.0}}'])
def test_garbled_cache_entry(ngspice, tmp_path, garbled):
    ngspice.run(rc_deck(), tmp_path / "a", expect=["tq"])
    (entry,) = cached(tmp_path)
    entry.write_text(garbled)
    with pytest.raises(SpiceError, match="unreadable"):
        ngspice.run(rc_deck(), tmp_path / "b", expect=["tq"])


@pytest.mark.spice
def test_expected_name_not_printed(ngspice, tmp_path):
    with pytest.raises(SpiceError, match="slew"):
        ngspice.run(rc_deck(), tmp_path / "run", expect=["tq", "slew"])
    assert cached(tmp_path) == []


def test_missing_include(ngspice, tmp_path):
    with pytest.raises(SpiceError, match="nothere.inc"):
        ngspice.run(rc_deck(load=tmp_path / "nothere.inc"), tmp_path / "run")
    assert ngspice.runs == 0


def test_missing_tool_and_osdi(tmp_path):
    with pytest.raises(SpiceError):
        Ngspice(cache=tmp_path, executable=str(tmp_path / "ngspice")).run(rc_deck(), tmp_path / "run")
    with pytest.raises(SpiceError, match="none.osdi"):
        Ngspice(cache=tmp_path, osdi=tmp_path / "none.osdi").run(rc_deck(), tmp_path / "run")


def stiff(step):
    return spice.render((CASES / "stiff.sp").read_text(), {"STEP": step})


@pytest.mark.spice
def test_timestep_retry(ngspice, tmp_path):
    steps = []

    def render_step(step):
        steps.append(step)
        return stiff(step) if step > 0.6e-12 else rc_deck(step=step)

    values = spice.run_with_retry(render_step, 1e-12, tmp_path / "run", ["tq"], ngspice)
    assert steps == [1e-12, 0.5e-12] and values["tq"] > 0

    steps.clear()
    with pytest.raises(TimestepError):
        spice.run_with_retry(lambda step: steps.append(step) or stiff(step), 1e-12,
                             tmp_path / "stiff", ["tq"], ngspice)
    assert steps == [1e-12, 0.5e-12]
    assert len(cached(tmp_path)) == 1


def never(step):
    return spice.render((CASES / "never.sp").read_text(), {"STEP": step})


@pytest.mark.spice
def test_failed_measure_optional(ngspice, tmp_path):
    for optional in ([], ["l_out_0"]):
        with pytest.raises(SpiceError, match="m_out_0"):
            spice.run_with_retry(never, 0.5e-12, tmp_path / "run", ["f_out_0"], ngspice, optional=optional)
    assert cached(tmp_path) == []
    values = spice.run_with_retry(never, 0.5e-12, tmp_path / "run", ["f_out_0"], ngspice,
                                  optional=["M_OUT_0"])
    assert "m_out_0" not in values and values["f_out_0"] > 0.99


@pytest.mark.spice
def test_failed_measure_optional_then_not(ngspice, tmp_path):
    spice.run_with_retry(never, 0.5e-12, tmp_path / "a", ["f_out_0"], ngspice, optional=["m_out_0"])
    with pytest.raises(SpiceError, match="m_out_0"):
        spice.run_with_retry(never, 0.5e-12, tmp_path / "b", ["f_out_0"], ngspice)


def test_every_deck_template_begins_with_its_title():
    templates = sorted(Path(spice.__file__).parent.joinpath("decks").glob("*.sp"))
    assert len(templates) >= 4
    for template in templates:
        assert template.read_text().splitlines()[0] == "* rudas <<TITLE>>", template.name
