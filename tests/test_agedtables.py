"""The ageing model, the aged tables, the unseen-vector gate and the monotonicity check
(rudas/regression.py, rudas/agedtables.py, rudas/agedgate.py), on hand-made figures."""

import json

import numpy
import pytest

from rudas import agedgate, agedtables, ageing, regression, stress
from rudas.agedtables import AgedTableError
from rudas.pending import PendingError
from rudas.regression import RegressionError

LABEL = "CLK -> QN rising_edge"
CASE = "CLK_rise_QN_rise_s1"
SUBGRID_SLEWS = (5.0, 20.0, 80.0, 320.0)
SUBGRID_LOADS = (0.72, 2.88, 11.52, 46.08)


def plane(slew, load):
    """A shift whose corners all differ: 1 + 0.01 slew + 0.1 load + 0.001 slew load."""
    return 1.0 + 0.01 * slew + 0.1 * load + 0.001 * slew * load


def subgrid_points(function=plane):
    return {(slew, load): function(slew, load) for slew in SUBGRID_SLEWS for load in SUBGRID_LOADS}


# Shift between subgrid points

@pytest.mark.parametrize("slew, load", [
    (10.0, 1.44),          # off the subgrid in both axes
    (160.0, 23.04),        # in the last interval of both axes
    (320.0, 34.56),        # on the last slew, off the subgrid in load
    (240.0, 0.72),         # off the subgrid in slew, on the first load
])
def test_delay_shift_is_bilinear_in_slew_and_load(slew, load):
    # by hand: inside one subgrid cell the surface a + b s + c l + d s l is met exactly by bilinear
    # interpolation, which is linear in slew and load and not in their logarithms
    assert agedtables.delay_shift(subgrid_points(), slew, load) == pytest.approx(plane(slew, load), abs=1e-12)


def test_delay_shift_by_hand_in_the_last_interval():
    points = {(slew, load): 0.0 for slew in SUBGRID_SLEWS for load in SUBGRID_LOADS}
    points.update({(80.0, 11.52): 1.0, (80.0, 46.08): 2.0, (320.0, 11.52): 3.0, (320.0, 46.08): 5.0})
    # a quarter of the way from 80 to 320 ps and half way from 11.52 to 46.08 fF
    expected = 0.75 * 0.5 * 1.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 3.0 + 0.25 * 0.5 * 5.0
    assert agedtables.delay_shift(points, 140.0, 28.8) == pytest.approx(expected)
    # linear in slew, so log-index interpolation (which would give 1.5 at 160 ps) is not taken
    assert agedtables.delay_shift(points, 160.0, 11.52) == pytest.approx(1.0 + 2.0 / 3.0)


def test_delay_shift_needs_the_whole_subgrid_and_does_not_extrapolate():
    points = subgrid_points()
    del points[(20.0, 2.88)]
    with pytest.raises(AgedTableError, match="lacks"):
        agedtables.delay_shift(points, 10.0, 1.44)
    with pytest.raises(AgedTableError, match="outside the subgrid"):
        agedtables.delay_shift(subgrid_points(), 640.0, 1.44)


def constraint_points(corners, centre):
    (a, b), (c, d) = corners
    return {(5.0, 5.0): a, (5.0, 320.0): b, (320.0, 5.0): c, (320.0, 320.0): d, (160.0, 160.0): centre}


def test_constraint_shift_meets_its_five_points_and_is_linear_on_the_edges():
    points = constraint_points(((1.0, 2.0), (4.0, 8.0)), 10.0)
    for point, value in points.items():
        assert agedtables.constraint_shift(points, *point) == pytest.approx(value)
    # on the edge at 5 ps of clock slew the correction vanishes: linear from 1 to 4 ps in data slew
    assert agedtables.constraint_shift(points, 80.0, 5.0) == pytest.approx(1.0 + 3.0 * 75.0 / 315.0)
    assert agedtables.constraint_shift(points, 320.0, 40.0) == pytest.approx(4.0 + 4.0 * 35.0 / 315.0)


def test_constraint_shift_by_hand_off_the_grid():
    points = constraint_points(((1.0, 2.0), (4.0, 8.0)), 10.0)

    def bilinear(x, y):
        u, v = (x - 5.0) / 315.0, (y - 5.0) / 315.0
        return (1 - u) * (1 - v) * 1.0 + (1 - u) * v * 2.0 + u * (1 - v) * 4.0 + u * v * 8.0

    def bubble(x, y):
        return (x - 5.0) * (320.0 - x) * (y - 5.0) * (320.0 - y)

    for x, y in ((40.0, 80.0), (240.0, 120.0), (7.5, 240.0)):
        expected = bilinear(x, y) + (10.0 - bilinear(160.0, 160.0)) * bubble(x, y) / bubble(160.0, 160.0)
        assert agedtables.constraint_shift(points, x, y) == pytest.approx(expected)


def test_constraint_shift_of_a_slew_proportional_shift():
    # R16: a shift in proportion to data slew (41 ps at 320 ps) is 20.5 ps at 160 ps, as measured
    points = constraint_points(((41.0 * 5 / 320, 41.0 * 5 / 320), (41.0, 41.0)), 41.0 * 160 / 320)
    assert agedtables.constraint_shift(points, 160.0, 40.0) == pytest.approx(20.5)
    assert agedtables.constraint_shift(points, 80.0, 80.0) == pytest.approx(10.25)


def test_constraint_shift_needs_its_points():
    points = constraint_points(((1.0, 2.0), (4.0, 8.0)), 10.0)
    del points[(160.0, 160.0)]
    with pytest.raises(AgedTableError, match="no point at"):
        agedtables.constraint_shift(points, 40.0, 40.0)


# The gate

@pytest.mark.parametrize("kind, direct, table_value, passes", [
    ("delay", 100.0, 104.99, True),      # 5 % of 100 ps
    ("delay", 100.0, 105.01, False),
    ("delay", 100.0, 94.99, False),
    ("delay", 20.0, 21.99, True),        # 2 ps floor, above 5 % of 20 ps
    ("delay", 20.0, 22.01, False),
    ("delay", 20.0, 17.99, False),
    ("setup", -4.0, -1.01, True),        # 3 ps
    ("setup", -4.0, -0.99, False),
    ("hold", 10.0, 13.01, False),
    ("hold", 10.0, 7.01, True),
])
def test_gate_bounds_just_inside_and_past(kind, direct, table_value, passes):
    limit = agedgate.bound("delay" if kind == "delay" else "constraint", direct)
    assert (abs(table_value - direct) <= limit) is passes


def row(group, error, bound, vector="check0"):
    return {"group": group, "table": "cell_rise", "kind": "delay", "vector": vector, "point": [5.0, 0.72],
            "direct": 50.0, "table_value": 50.0 + error, "error": error, "bound": bound, "on_subgrid": False,
            "fresh": 47.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_in_both_orders(order):
    # 1.9 ps of a 2 ps bound is nearer its bound than 4 ps of a 10 ps bound
    rows = [row("a", 1.9, 2.0), row("a", 4.0, 10.0)]
    assert agedgate.worst_row([rows[k] for k in order])["error"] == 1.9


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_gate_verdict_names_the_group_that_misses(order):
    rows = [row("a", 1.0, 2.0), row("a", 2.01, 2.0, "mission"), row("b", 1.99, 2.0)]
    worst, missed = agedgate.gate_verdict([rows[k] for k in order])
    assert missed == ["a"] and worst["a"]["vector"] == "mission" and worst["b"]["error"] == 1.99


def write_gate(tmp_path, rows):
    path = tmp_path / "gate.json"
    path.write_text(json.dumps({"cell": "DFFHQNx2_ASAP7_75t_R", "rows": rows}))
    return path


def test_verdict_fails_on_a_miss_and_on_a_bad_file(tmp_path, capsys):
    assert agedgate.main_verdict(write_gate(tmp_path, [row("a", 1.0, 2.0)])) == 0
    assert agedgate.main_verdict(write_gate(tmp_path, [row("a", 2.5, 2.0)])) == 1
    assert "MISS" in capsys.readouterr().out
    with pytest.raises(AgedTableError, match="does not exist"):
        agedgate.main_verdict(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"rows\": [")
    with pytest.raises(AgedTableError, match="garbled"):
        agedgate.main_verdict(garbled)
    with pytest.raises(AgedTableError, match="no gate rows"):
        agedgate.main_verdict(write_gate(tmp_path, []))
    with pytest.raises(AgedTableError, match="garbled"):
        agedgate.main_verdict(write_gate(tmp_path, [{"group": "a"}]))


# The regression

DEVICES = ["M0", "M1", "M2"]


def vector(m0, m1, m2):
    return dict(zip(DEVICES, (m0 / 1000, m1 / 1000, m2 / 1000)))


def linear_runs(count=40, seed=3):
    """Shifts of 0.3 ps per mV on M0 and 0.1 on M1, nothing on M2, on a random sample."""
    generator = numpy.random.default_rng(seed)
    named = [("zero", vector(0, 0, 0))]
    merged = {"zero": {"delay|L|C|cell_rise|5|0.72": 50.0}}
    for number in range(count):
        m0, m1, m2 = generator.uniform(0, 50, 3)
        named.append((f"fit{number:02d}", vector(m0, m1, m2)))
        merged[f"fit{number:02d}"] = {"delay|L|C|cell_rise|5|0.72": 50.0 + 0.3 * m0 + 0.1 * m1}
    return merged, named


def test_ridge_recovers_a_linear_shift_at_an_unseen_vector():
    merged, named = linear_runs()
    model_set = regression.fit(merged, named, seed=7)
    # by hand: 0.3 x 20 + 0.1 x 10 = 7 ps
    predicted = regression.predict(model_set, vector(20, 10, 45))
    assert predicted["delay|L|C|cell_rise|5|0.72"] == pytest.approx(7.0, abs=0.05)
    assert model_set["fitted_on"][0] == "fit00" and len(model_set["fitted_on"]) == 40


# ICGx1's CLK to GCLK rise at 320 ps and 0.72 fF, each transistor alone at 10 and 25 mV
# (reports/ageing_study_ICGx1_ASAP7_75t_R_tt.md): two fingers at 0.211 ps per mV, two at -0.069,
# one at 0.024; the others about nothing
HAND = {"M9": 0.211, "M10": 0.211, "M22": -0.069, "M23": -0.069, "M25": 0.024}


def hand_linear_runs(box_mv):
    devices = [f"M{number}" for number in range(26)]
    sample = ageing.latin_hypercube(devices, 40, 4711, box_mv)
    named = [("zero", {device: 0.0 for device in devices})]
    merged = {"zero": {"delay|L|C|cell_rise|320|0.72": 39.05}}
    for number, shifts in enumerate(sample):
        named.append((f"fit{number:02d}", shifts))
        merged[f"fit{number:02d}"] = {"delay|L|C|cell_rise|320|0.72": 39.05 + sum(
            slope * 1000.0 * shifts[device] for device, slope in HAND.items())}
    return merged, named, devices


@pytest.mark.parametrize("device", ["M10", "M22", "M25"])
def test_one_transistor_alone_against_a_hand_built_linear_case(device):
    """A shrunken coefficient fails: the shift of one transistor alone at 10 mV is its slope times
    10 within 1 %, on the configured box, 26 devices and 40 fitting vectors."""
    merged, named, devices = hand_linear_runs(ageing.load_sample_config()["box_mv"])
    model_set = regression.fit(merged, named, seed=2718)
    alone = {other: (0.010 if other == device else 0.0) for other in devices}
    predicted = regression.predict(model_set, alone)["delay|L|C|cell_rise|320|0.72"]
    # by hand: M10 0.211 x 10 = 2.11 ps, M22 -0.69 ps, M25 0.24 ps
    assert predicted == pytest.approx(HAND[device] * 10.0, rel=0.01, abs=0.002)


def test_ridge_is_repeatable_with_its_seed():
    merged, named = linear_runs()
    assert regression.fit(merged, named, seed=7) == regression.fit(merged, named, seed=7)


def test_fit_leaves_out_the_check_vectors():
    merged, named = linear_runs()
    merged["check0"] = {"delay|L|C|cell_rise|5|0.72": 1000.0}
    named.append(("check0", vector(1, 1, 1)))
    assert "check0" not in regression.fit(merged, named, seed=7)["fitted_on"]


def test_missing_or_garbled_sample_results_fail(tmp_path):
    merged, named = linear_runs()
    del merged["fit07"]["delay|L|C|cell_rise|5|0.72"]
    with pytest.raises(RegressionError, match="fit07 has no"):
        regression.fit(merged, named, seed=7)
    merged, named = linear_runs()
    merged["fit03"]["delay|L|C|cell_rise|5|0.72"] = float("nan")
    with pytest.raises(RegressionError, match="not finite"):
        regression.fit(merged, named, seed=7)
    merged, named = linear_runs(count=6)
    with pytest.raises(RegressionError, match="too few"):
        regression.fit(merged, named, seed=7)
    merged, named = linear_runs()
    del merged["zero"]
    with pytest.raises(RegressionError, match="no zero vector"):
        regression.fit(merged, named, seed=7)
    merged, named = linear_runs()
    with pytest.raises(RegressionError, match="exactly the devices"):
        regression.predict(regression.fit(merged, named, seed=7), {"M0": 0.01})


def test_missing_or_garbled_model_file_fails(tmp_path):
    with pytest.raises(RegressionError, match="does not exist"):
        regression.load(tmp_path / "model.json")
    path = tmp_path / "garbled.json"
    path.write_text("{\"devices\": [\"M0\"], \"models\": {\"k\": {\"coefficients\": [1, 2]}}}")
    with pytest.raises(RegressionError, match="2 coefficients for 1 devices"):
        regression.load(path)
    path.write_text("[1, 2")
    with pytest.raises(RegressionError, match="garbled"):
        regression.load(path)


def chunk_file(tmp_path, name, vectors):
    path = tmp_path / name
    path.write_text(json.dumps({"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt", "transients": 1,
                                "kinds": ["setup", "hold"], "vectors": {vector_name: {"largest_shift_mv": 1.0, "figures": figures}
                                            for vector_name, figures in vectors.items()}}))
    return path


def test_runs_merge_chunks_and_points_and_fail_on_a_figure_given_twice(tmp_path):
    chunk = chunk_file(tmp_path, "chunk.json", {"check0": {"delay|L|C|cell_rise|5|0.72": 50.0}})
    points = chunk_file(tmp_path, "points.json", {"check0": {"delay|L|C|cell_rise|10|1.44": 52.0}})
    _, merged = agedgate.read_runs([chunk, points])
    assert merged["check0"] == {"delay|L|C|cell_rise|5|0.72": 50.0, "delay|L|C|cell_rise|10|1.44": 52.0}
    with pytest.raises(AgedTableError, match="second time"):
        agedgate.read_runs([chunk, chunk])
    with pytest.raises(Exception, match="does not exist"):
        agedgate.read_runs([chunk, tmp_path / "none.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(Exception, match="garbled"):
        agedgate.read_runs([garbled])


def test_figure_keys_must_have_their_fields():
    with pytest.raises(AgedTableError, match="six fields"):
        agedtables.parse_key("delay|L|C|cell_rise|5")
    with pytest.raises(AgedTableError, match="no point"):
        agedtables.parse_key("delay|L|C|cell_rise|fast|0.72")


# Monotonicity along the ray

@pytest.mark.parametrize("values, falls", [
    ([0.0, 1.0, 1.0, 2.0], False),
    ([0.0, 1.0, 0.99, 2.0], True),
    ([2.0, 1.0], True),
    ([1.0, 2.0], False),
])
def test_falls(values, falls):
    assert agedgate.falls(values) is falls


def model_of(slope_m0, slope_m1):
    key = f"delay|{LABEL}|{CASE}|cell_rise|320|46.08"
    transition = f"delay|{LABEL}|{CASE}|rise_transition|320|46.08"
    models = {key: {"alpha": 1.0, "intercept": 0.0, "coefficients": [slope_m0, slope_m1, 0.0]},
              transition: {"alpha": 1.0, "intercept": 0.0, "coefficients": [-1.0, 0.0, 0.0]}}
    return {"devices": DEVICES, "models": models}, key


def direct_ray(key, values):
    return {vector_name: {key: value} for vector_name, value in zip(("zero", "ray_half", "mission", "ray_high"), values)}


def test_monotone_rows_list_a_falling_prediction():
    mission = vector(20, 10, 0)
    # -0.2 x 20 + 0.1 x 10 < 0: the predicted delay falls along the ray
    model_set, key = model_of(-0.2, 0.1)
    (found,) = agedgate.monotone_rows(model_set, mission, direct_ray(key, [100, 101, 102, 103]), (320.0, 46.08))
    assert found["table"] == "cell_rise" and found["predicted_falls"] and not found["monotone"]
    # the transition table, which falls, is not judged: the invariant is on delay
    model_set, key = model_of(0.2, 0.1)
    (found,) = agedgate.monotone_rows(model_set, mission, direct_ray(key, [100, 101, 102, 103]), (320.0, 46.08))
    assert found["monotone"]


def test_monotone_rows_list_a_falling_direct_run():
    model_set, key = model_of(0.2, 0.1)
    (found,) = agedgate.monotone_rows(model_set, vector(20, 10, 0), direct_ray(key, [100, 102, 101.9, 103]),
                                      (320.0, 46.08))
    assert found["direct_falls"] and not found["monotone"]


def test_monotone_rows_need_their_direct_runs():
    model_set, key = model_of(0.2, 0.1)
    runs = direct_ray(key, [100, 101, 102, 103])
    del runs["ray_high"]
    with pytest.raises(AgedTableError, match="no direct ray run"):
        agedgate.monotone_rows(model_set, vector(20, 10, 0), runs, (320.0, 46.08))


# Extrapolation

def test_a_shift_outside_the_box_is_reported():
    assert regression.outside_box(vector(20, 50, 0), 50.0) == []
    assert regression.outside_box(vector(20, 50.5, 0), 50.0) == [("M1", pytest.approx(50.5))]


def test_a_hot_profile_leaves_the_box(tmp_path):
    # five times the example's fast-trap constant takes every device to about 50 mV, some past it
    text = (stress.kit.ROOT / "config" / "mission_profile.toml").read_text().replace("kC = 0.12", "kC = 0.6")
    path = tmp_path / "hot.toml"
    path.write_text(text)
    result = stress.stress("DFFHQNx2_ASAP7_75t_R", stress.read_profile(path))
    mission = {device["device"]: device["dvt"] for device in result["devices"]}
    box = ageing.load_sample_config()["box_mv"]
    assert regression.outside_box(mission, box)
    example = stress.stress("DFFHQNx2_ASAP7_75t_R", stress.read_profile(stress.kit.ROOT / "config" / "mission_profile.toml"))
    assert regression.outside_box({d["device"]: d["dvt"] for d in example["devices"]}, box) == []


def test_report_gives_the_worst_of_each_kind_and_the_model_on_the_subgrid():
    rows = [dict(row("CLK -> QN rising_edge", 0.5, 2.0), on_subgrid=True),
            dict(row("CLK -> QN rising_edge", 1.5, 2.0), on_subgrid=False),
            dict(row("CLK -> D hold_rising", 2.9, 3.0), kind="hold", table="fall_constraint", on_subgrid=False)]
    lines = agedgate.report_lines({"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt", "rows": rows}, "abc1234")
    (delay,) = [line for line in lines if line.startswith("| delay |")]
    assert "| 2 | 1.50 | 2.00 |" in delay and delay.endswith("| 0.50 |")
    (hold,) = [line for line in lines if line.startswith("| hold |")]
    assert "2.90 | 3.00 | CLK -> D hold_rising fall_constraint" in hold
    assert any(line.startswith("| setup | 0 | not run") for line in lines)
    assert lines[-1].startswith("Verdict: PASS")


# Aged tables of a small hand-made cell

GRID = [5.0, 20.0, 80.0, 320.0]
LOAD_GRID = list(SUBGRID_LOADS)


def small_cell():
    def delay_table(offset):
        return {"index_1": GRID, "index_2": LOAD_GRID,
                "values": [[offset + slew + load for load in LOAD_GRID] for slew in GRID]}

    constraint = {"index_1": [5.0, 160.0, 320.0], "index_2": [5.0, 160.0, 320.0],
                  "values": [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]}
    return {
        "cell": "X", "corner": "tt", "area": 1.0,
        "pins": [{"name": "CLK", "direction": "input", "capacitance": 0.5, "rise_capacitance": 0.5,
                  "fall_capacitance": 0.5},
                 {"name": "QN", "direction": "output", "function": "IQN", "max_capacitance": 46.08}],
        "timing": [
            {"pin": "QN", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "when": None, "tables": {"cell_rise": delay_table(10.0)}},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "when": "A",
             "tables": {"rise_constraint": constraint}},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "when": "!A",
             "tables": {"rise_constraint": dict(constraint, values=[[v - 1 for v in row] for row in constraint["values"]])}},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "when": None,
             "tables": {"rise_constraint": constraint}},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": None,
             "tables": {"rise_constraint": {"index_1": GRID, "values": [20.0, 21.0, 22.0, 23.0]}}},
        ],
    }, delay_table


def small_prediction(first_shift, second_shift, hold_a, hold_not_a):
    predicted = {}
    for slew in SUBGRID_SLEWS:
        for load in SUBGRID_LOADS:
            predicted[f"delay|L|one|cell_rise|{slew:g}|{load:g}"] = first_shift
            predicted[f"delay|L|two|cell_rise|{slew:g}|{load:g}"] = second_shift
    for when, shift in (("A", hold_a), ("!A", hold_not_a)):
        for data, clock in ((5, 5), (5, 320), (320, 5), (320, 320), (160, 160)):
            predicted[f"hold|D|{when}|rise_constraint|{data}|{clock}"] = shift
    return predicted


@pytest.mark.parametrize("shifts", [(1.0, 3.0), (3.0, 1.0)])
def test_aged_delay_group_keeps_the_worst_case_in_both_orders(shifts):
    cell, delay_table = small_cell()
    # case one is 2 ps slower fresh; case two's shift of 3 ps makes it the slower one aged
    cases = {"L|one": {"cell_rise": delay_table(10.0)["values"]}, "L|two": {"cell_rise": delay_table(8.0)["values"]}}
    groups = {("QN", "CLK", "rising_edge", None): ["L|one", "L|two"]}
    found = agedtables.aged_timing(cell, cases, groups, small_prediction(*shifts, 0.0, 0.0))
    value = found[("QN", "CLK", "rising_edge", None)]["cell_rise"]["values"][0][0]
    assert value == pytest.approx(max(10.0 + shifts[0], 8.0 + shifts[1]) + 5.0 + 0.72)


@pytest.mark.parametrize("shifts", [(0.5, 4.0), (4.0, 0.5)])
def test_aged_default_constraint_is_the_worst_of_its_minterms(shifts):
    cell, delay_table = small_cell()
    cases = {"L|one": {"cell_rise": delay_table(10.0)["values"]}}
    groups = {("QN", "CLK", "rising_edge", None): ["L|one"]}
    found = agedtables.aged_timing(cell, cases, groups, small_prediction(0.0, 0.0, *shifts))
    default = found[("D", "CLK", "hold_rising", None)]["rise_constraint"]["values"]
    assert default[0][0] == pytest.approx(max(1.0 + shifts[0], 0.0 + shifts[1]))
    assert found[("D", "CLK", "hold_rising", "!A")]["rise_constraint"]["values"][2][2] == pytest.approx(8.0 + shifts[1])


def test_aged_table_without_its_prediction_fails():
    cell, delay_table = small_cell()
    cases = {"L|one": {"cell_rise": delay_table(10.0)["values"]}}
    groups = {("QN", "CLK", "rising_edge", None): ["L|one", "L|two"]}
    with pytest.raises(AgedTableError, match="no predicted shift of case L|two"):
        agedtables.aged_timing(cell, {**cases, "L|two": cases["L|one"]}, groups,
                               {k: v for k, v in small_prediction(1.0, 1.0, 0.0, 0.0).items() if "|two|" not in k})


def test_fresh_group_must_be_the_worst_of_its_cases():
    cell, delay_table = small_cell()
    groups = {("QN", "CLK", "rising_edge", None): ["L|one"]}
    agedtables.fresh_case_check(cell, {"L|one": {"cell_rise": delay_table(10.0)["values"]}}, groups)
    with pytest.raises(AgedTableError, match="its cases"):
        agedtables.fresh_case_check(cell, {"L|one": {"cell_rise": delay_table(9.0)["values"]}}, groups)


def test_aged_cell_takes_the_mission_figures_and_leaves_out_a_missed_group():
    cell, delay_table = small_cell()
    cases = {"L|one": {"cell_rise": delay_table(10.0)["values"]}}
    groups = {("QN", "CLK", "rising_edge", None): ["L|one"]}
    tables = agedtables.aged_timing(cell, cases, groups, small_prediction(1.0, 1.0, 0.5, 0.5))
    pulse = {"rise_constraint": {"index_1": GRID, "values": [21.0, 22.0, 23.0, 24.0]}}
    direct = {"timing": [{"pin": "CLK", "when": None, "tables": pulse}],
              "capacitance": {"CLK": {"capacitance": 0.6, "rise_capacitance": 0.6, "fall_capacitance": 0.55,
                                      "rise_capacitance_range": [0.57, 0.6],
                                      "fall_capacitance_range": [0.52, 0.55]}},
              "leakage": [{"state": {"CLK": 0, "QN": 1}, "aged_nw": 0.15},
                          {"state": {"CLK": 1, "QN": 0}, "aged_nw": 0.25}], "non_seq": []}
    record = agedtables.aged_cell(cell, tables, direct, {"CLK -> D hold_rising when !A"}, "tt_aged")
    names = [agedtables.group_name(timing) for timing in record["timing"]]
    assert "CLK -> D hold_rising when !A" not in names and len(names) == 4
    assert record["left_out"] == ["CLK -> D hold_rising when !A: missed the unseen-vector gate "
                                  f"(signoff/pending aged-arc/{cell['cell']}/CLK-D/hold_rising@!A)"]
    (width,) = [t for t in record["timing"] if t["timing_type"] == "min_pulse_width"]
    assert width["tables"] == pulse and record["pins"][0]["fall_capacitance"] == 0.55
    assert record["pins"][0]["fall_capacitance_range"] == [0.52, 0.55]
    # by hand: 0.15 nW is 150 pW, and the cell's leakage is the mean of its states, 200 pW
    assert record["leakage"] == [{"value": 150.0, "when": "!CLK * QN"}, {"value": 250.0, "when": "CLK * !QN"}]
    assert record["cell_leakage_power"] == 200.0
    assert record["corner"] == "tt_aged" and cell["corner"] == "tt"


# Recovery, removal and the non-sequential constraints

@pytest.mark.parametrize("timing_type, kind", [
    ("setup_rising", "setup"), ("hold_falling", "hold"), ("recovery_rising", "recovery"),
    ("removal_rising", "removal"), ("non_seq_setup_rising", "non_seq_setup"),
    ("non_seq_hold_falling", "non_seq_hold")])
def test_constraint_kind_names_every_constraint_kind(timing_type, kind):
    assert agedtables.constraint_kind(timing_type) == kind
    assert (kind in agedtables.REGRESSED) != (kind in agedtables.MEASURED_AGED)


def test_aged_cell_writes_the_non_sequential_tables_as_measured_and_needs_them():
    cell, delay_table = small_cell()
    release = {"index_1": [5.0, 320.0], "index_2": [5.0, 320.0], "values": [[-20.0, -21.0], [-22.0, -23.0]]}
    cell["timing"].append({"pin": "SETN", "related_pin": "RESETN", "timing_type": "non_seq_setup_rising",
                           "when": None, "tables": {"rise_constraint": release}})
    cases = {"L|one": {"cell_rise": delay_table(10.0)["values"]}}
    groups = {("QN", "CLK", "rising_edge", None): ["L|one"]}
    tables = agedtables.aged_timing(cell, cases, groups, small_prediction(1.0, 1.0, 0.5, 0.5))
    aged = dict(release, values=[[-18.5, -19.0], [-20.5, -21.5]])
    direct = {"timing": [{"pin": "CLK", "when": None, "tables": {"rise_constraint": {"index_1": GRID,
                                                                                      "values": [1, 2, 3, 4]}}}],
              "capacitance": {"CLK": {"capacitance": 0.6, "rise_capacitance": 0.6, "fall_capacitance": 0.55,
                                      "rise_capacitance_range": [0.57, 0.6],
                                      "fall_capacitance_range": [0.52, 0.55]}},
              "leakage": [{"state": {"CLK": 0, "QN": 1}, "aged_nw": 0.15}],
              "non_seq": [{"pin": "SETN", "related_pin": "RESETN", "timing_type": "non_seq_setup_rising",
                           "when": None, "tables": {"rise_constraint": aged}}]}
    record = agedtables.aged_cell(cell, tables, direct, set(), "tt_aged")
    (written,) = [t for t in record["timing"] if t["timing_type"] == "non_seq_setup_rising"]
    assert written["tables"]["rise_constraint"] == aged
    with pytest.raises(AgedTableError, match="not measured on the mission-aged netlist"):
        agedtables.aged_cell(cell, tables, dict(direct, non_seq=[]), set(), "tt_aged")
    with pytest.raises(AgedTableError, match="no non-sequential entry"):
        agedtables.aged_cell(cell, tables, {key: value for key, value in direct.items() if key != "non_seq"},
                             set(), "tt_aged")


def recovery_cell():
    """A recovery table on the full 7 x 7 grid whose corners all differ, with a removal table."""
    grid = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    fresh = {"index_1": grid, "index_2": grid,
             "values": [[30.0 + 0.1 * pin + 0.05 * clock for clock in grid] for pin in grid]}
    return {"cell": "X", "corner": "tt", "timing": [
        {"pin": "RESETN", "related_pin": "CLK", "timing_type": "recovery_rising", "when": None,
         "tables": {"rise_constraint": fresh}},
        {"pin": "RESETN", "related_pin": "CLK", "timing_type": "removal_rising", "when": None,
         "tables": {"rise_constraint": fresh}}]}, fresh


@pytest.mark.parametrize("position", [(1, 2), (5, 5), (6, 3), (2, 6)])
def test_recovery_shift_off_the_subgrid_by_hand(position):
    """The written recovery and removal at grid points off the five measured ones (off them in both
    axes, at the centre, on an edge), and the shift between grid points in the last interval of
    the 7 x 7 grid in both axes."""
    cell, fresh = recovery_cell()
    corners, centre = ((1.0, 2.5), (4.0, 7.0)), 3.0
    predicted = {f"recovery|RESETN|1|rise_constraint|{data:g}|{clock:g}": value
                 for (data, clock), value in constraint_points(corners, centre).items()}
    predicted.update({key.replace("recovery", "removal"): -value for key, value in predicted.items()})
    found = agedtables.aged_timing(cell, {}, {}, predicted)
    row, column = position
    pin, clock = fresh["index_1"][row], fresh["index_2"][column]

    def bilinear(x, y):
        u, v = (x - 5.0) / 315.0, (y - 5.0) / 315.0
        return (1 - u) * (1 - v) * 1.0 + (1 - u) * v * 2.5 + u * (1 - v) * 4.0 + u * v * 7.0

    bubble = (pin - 5.0) * (320.0 - pin) * (clock - 5.0) * (320.0 - clock) / (155.0 * 160.0) ** 2
    shift = bilinear(pin, clock) + (3.0 - bilinear(160.0, 160.0)) * bubble
    recovery = found[("RESETN", "CLK", "recovery_rising", None)]["rise_constraint"]["values"][row][column]
    removal = found[("RESETN", "CLK", "removal_rising", None)]["rise_constraint"]["values"][row][column]
    assert recovery == pytest.approx(fresh["values"][row][column] + shift)
    assert removal == pytest.approx(fresh["values"][row][column] - shift)

    last = (240.0, 200.0)
    points = constraint_points(corners, centre)
    expected = bilinear(*last) + (3.0 - bilinear(160.0, 160.0)) * (
        (last[0] - 5.0) * (320.0 - last[0]) * (last[1] - 5.0) * (320.0 - last[1]) / (155.0 * 160.0) ** 2)
    assert agedtables.constraint_shift(points, *last) == pytest.approx(expected)


def test_recovery_without_its_prediction_is_not_written():
    cell, _ = recovery_cell()
    predicted = {f"recovery|RESETN|1|rise_constraint|{data:g}|{clock:g}": 1.0
                 for data, clock in ((5, 5), (5, 320), (320, 5), (320, 320), (160, 160))}
    found = agedtables.aged_timing(cell, {}, {}, predicted)
    assert ("RESETN", "CLK", "removal_rising", None) not in found
    del predicted["recovery|RESETN|1|rise_constraint|160|160"]
    with pytest.raises(AgedTableError, match="no point at"):
        agedtables.aged_timing(cell, {}, {}, predicted)


def test_report_lists_the_release_kinds_it_has_and_refuses_an_unknown_one():
    def row(kind, error):
        return {"group": "CLK -> RESETN", "table": "rise_constraint", "kind": kind, "vector": "check0",
                "point": [5.0, 5.0], "direct": 30.0, "table_value": 30.0 + error, "error": error, "bound": 3.0,
                "on_subgrid": True, "fresh": 28.0}

    lines = agedgate.report_lines({"cell": "X", "corner": "tt", "rows": [row("recovery", 1.0)]}, "abc1234")
    assert any(line.startswith("| recovery | 1 | 1.00 |") for line in lines)
    assert not any(line.startswith("| removal |") for line in lines)
    with pytest.raises(AgedTableError, match="unknown kind"):
        agedgate.report_lines({"cell": "X", "corner": "tt", "rows": [row("non_seq", 1.0)]}, "abc1234")


# Groups left out and listed

def test_pending_key_of_a_group():
    assert agedgate.pending_key("X", "CLK -> D hold_rising when (!SE)") == "aged-arc/X/CLK-D/hold_rising@(!SE)"
    assert agedgate.pending_key("X", "CLK -> RESETN recovery_rising") == "aged-arc/X/CLK-RESETN/recovery_rising"


@pytest.mark.parametrize("missed", [["CLK -> D hold_rising", "CLK -> D setup_rising"],
                                    ["CLK -> D setup_rising", "CLK -> D hold_rising"]])
def test_a_missed_group_passes_only_when_listed_and_a_listed_one_must_still_miss(missed):
    listed = {"aged-arc/X/CLK-D/hold_rising"}
    assert agedgate.pending_verdict("X", missed, listed) == (["CLK -> D setup_rising"], [])
    assert agedgate.pending_verdict("X", ["CLK -> D hold_rising"], listed) == ([], [])
    assert agedgate.pending_verdict("X", [], listed) == ([], ["aged-arc/X/CLK-D/hold_rising"])


# The model's design target

@pytest.mark.parametrize("direct, fresh, target", [
    (50.0, 47.0, 0.3),         # 10 % of a 3 ps shift, below 1.5 ps (3 % of 50)
    (50.0, 49.0, 0.2),         # the 0.2 ps floor of the shift
    (50.0, 20.0, 1.5),         # 3 % of 50 ps, below 10 % of 30 ps
    (30.0, 10.0, 1.2),         # the 1.2 ps floor of the aged value
    (-40.0, -30.0, 1.0),       # by magnitude: 10 % of -10 ps, below 1.2 ps
])
def test_design_target_is_the_smaller_bound(direct, fresh, target):
    assert agedgate.design_target(direct, fresh) == pytest.approx(target)


def subgrid_row(group, error, fresh=47.0):
    return dict(row(group, error, 2.0), on_subgrid=True, fresh=fresh)


def test_design_target_just_past_its_limit():
    # a 3 ps shift at 50 ps: target 0.3 ps; 0.29 meets it, 0.31 misses
    assert agedgate.target_misses([subgrid_row("a", 0.29)]) == {}
    (missed,) = agedgate.target_misses([subgrid_row("a", 0.31)]).values()
    assert missed["target"] == pytest.approx(0.3) and missed["error"] == 0.31


@pytest.mark.parametrize("order", [1, -1])
def test_design_target_worst_in_both_orders(order):
    # 0.5 ps of a 0.3 ps target (shift 3 ps) is further past it than 0.9 ps of a 1.5 ps one (shift 30 ps)
    rows = [subgrid_row("a", 0.5), subgrid_row("a", 0.9, fresh=20.0), subgrid_row("b", 0.1)]
    found = agedgate.target_misses(rows[::order])
    assert list(found) == ["a"] and found["a"]["error"] == 0.5


def test_design_target_off_the_subgrid_is_not_judged_and_a_missing_zero_run_fails():
    assert agedgate.target_misses([dict(row("a", 5.0, 2.0), fresh=47.0)]) == {}
    bare = subgrid_row("a", 0.1)
    del bare["fresh"]
    with pytest.raises(AgedTableError, match="no zero-vector run"):
        agedgate.target_misses([bare])


def test_report_lists_a_group_past_the_design_target_inside_the_gate():
    rows = [subgrid_row("CLK -> GCLK combinational_rise", 1.19), subgrid_row("CLK -> GCLK combinational_fall", 0.1)]
    lines = agedgate.report_lines({"cell": "ICGx1_ASAP7_75t_R", "corner": "tt", "rows": rows}, "abc1234")
    assert any(line.startswith("Design target of the model: 1 of 2 timing groups within it") for line in lines)
    assert "| CLK -> GCLK combinational_rise | cell_rise | 5, 0.72 | check0 | +3.00 | 1.19 | 0.30 |" in lines
    assert any(line.startswith("Verdict: PASS (2 of 2") for line in lines)


def test_verdict_with_a_pending_list(tmp_path, capsys):
    def row(group, error):
        return {"group": group, "table": "rise_constraint", "kind": "hold", "vector": "check0",
                "point": [5.0, 5.0], "direct": 1.0, "table_value": 1.0 + error, "error": error, "bound": 3.0,
                "on_subgrid": True, "fresh": 0.5}

    gate = tmp_path / "gate.json"
    gate.write_text(json.dumps({"cell": "X", "corner": "tt", "rows": [row("CLK -> D hold_rising", 3.01),
                                                                       row("CLK -> D setup_rising", 2.99)]}))
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    assert agedgate.main_verdict(gate, pending_path=pending) == 1
    pending.write_text("aged-arc/X/CLK-D/hold_rising  3.01 ps against 3 ps at 5, 5\n")
    report = tmp_path / "report.md"
    assert agedgate.main_verdict(gate, report=report, pending_path=pending) == 0
    assert "listed in" in capsys.readouterr().out
    text = report.read_text()
    assert "Verdict: PASS (1 of 2 timing groups within their bound" in text
    assert "- CLK -> D hold_rising: rise_constraint 3.01 ps against 3.00 ps" in text
    assert "listed in signoff/pending as aged-arc/X/CLK-D/hold_rising" in text
    assert agedgate.main_verdict(gate) == 1
    with pytest.raises(PendingError, match="does not exist"):
        agedgate.main_verdict(gate, pending_path=tmp_path / "none")


# The worst-case aged cells: direct runs on the ray, no model

RISE = "delay|A to Y|A rise|cell_rise|320|11.52"
FALL = "delay|A to Y|A fall|cell_fall|320|11.52"
SLEW = "delay|A to Y|A rise|rise_transition|320|11.52"


def worst_runs(rise, fall):
    return {factor: {RISE: r, FALL: f, SLEW: 1.0} for factor, r, f in zip(agedgate.WORST_RAY, rise, fall)}


@pytest.mark.parametrize("rise, fall, falling", [
    ([10.0, 10.2, 10.4, 10.6], [11.0, 11.1, 11.2, 11.3], []),
    ([10.0, 10.2, 10.19, 10.6], [11.0, 11.1, 11.2, 11.3], ["cell_rise"]),       # falls by 0.01 ps
    ([10.0, 10.2, 10.4, 10.6], [11.0, 11.1, 11.2, 11.19], ["cell_fall"]),       # the other table, last step
    ([10.0, 10.0, 10.0, 10.0], [11.0, 11.0, 11.0, 11.0], []),                   # flat does not fall
])
def test_worst_rows_find_a_falling_delay(rise, fall, falling):
    rows = agedgate.worst_rows(worst_runs(rise, fall))
    assert [row["table"] for row in rows] == ["cell_fall", "cell_rise"]    # delays only, no transition
    assert sorted(row["table"] for row in rows if not row["monotone"]) == falling


def test_worst_rows_need_every_factor_and_key():
    runs = worst_runs([1, 2, 3, 4], [1, 2, 3, 4])
    del runs[agedgate.RAY_END]
    with pytest.raises(agedtables.AgedTableError, match="no direct run at 1.5"):
        agedgate.worst_rows(runs)
    runs = worst_runs([1, 2, 3, 4], [1, 2, 3, 4])
    del runs[0.5][FALL]
    with pytest.raises(agedtables.AgedTableError, match="missing from a direct run"):
        agedgate.worst_rows(runs)
    with pytest.raises(agedtables.AgedTableError, match="no delay"):
        agedgate.worst_rows({factor: {SLEW: 1.0} for factor in agedgate.WORST_RAY})
