"""Threshold shifts in ngspice (rudas/ageing.py): the Id-Vg test of the route, aged netlists and
the seeded sample of shift vectors."""

import pytest

from rudas import ageing, kit, netlist, spice
from rudas.ageing import AgeingError

CELL = "DFFHQNx2_ASAP7_75t_R"


@pytest.fixture(scope="module")
def text():
    return netlist.simulation_netlist(CELL, kit.netlist_path())


# The Id-Vg test

@pytest.mark.spice
def test_id_vg_shift_of_both_device_types(tmp_path):
    rows = ageing.id_vg_test("tt", tmp_path)
    for kind, dvt, vt, shift, problem in rows:
        print(f"{kind} dVT {dvt * 1000:g} mV: VT {vt:+.5f} V, |VT| shift {shift * 1000:.3f} mV")
    assert [(kind, dvt) for kind, dvt, *_ in rows] == [(kind, dvt) for kind in ("nmos", "pmos")
                                                       for dvt in ageing.IDVG_SHIFTS]
    assert all(problem is None for *_, problem in rows), rows


@pytest.mark.parametrize("fresh, aged, dvt, fails", [
    (0.263, 0.2734999, 0.010, False),      # 9.9999 mV off by 0.4999 mV
    (0.263, 0.2735001, 0.010, True),       # just past 0.5 mV
    (0.263, 0.2725001, 0.010, False),
    (0.263, 0.2724999, 0.010, True),
    (-0.255, -0.305, 0.050, False),        # pMOS: |VT| rises
    (0.263, 0.253, 0.010, True),           # the wrong sign: |VT| falls
    (-0.255, -0.245, 0.010, True),
    (0.263, 0.263, 0.0, False),
])
def test_shift_problem_limits(fresh, aged, dvt, fails):
    assert (ageing.shift_problem(fresh, aged, dvt) is not None) == fails


def test_a_shift_of_the_wrong_sign_is_named():
    assert "fell" in ageing.shift_problem(0.263, 0.253, 0.010)


def test_id_vg_deck_carries_the_negative_shift():
    deck = ageing.id_vg_deck("pmos", 0.01, kit.corner("tt"))
    assert "pmos_rvt L=20n nfin=1 delvtrand=-0.01" in deck
    assert "vd d 0 -0.05" in deck


# Aged netlists

def test_aged_netlist_carries_each_value_to_twelve_figures(text):
    names = ageing.device_names(text)
    assert names == [device.name for device in netlist.read_cell(CELL, kit.netlist_path()).devices]
    shifts = {name: 0.001 * (number + 1) for number, name in enumerate(names)}
    aged = ageing.aged_netlist(text, shifts)
    found = {}
    for line in aged.splitlines():
        if line.startswith("N"):
            words = line.split()
            (value,) = [word.split("=")[1] for word in words if word.startswith("delvtrand=")]
            found["M" + words[0][1:]] = -float(value)
    assert found == pytest.approx(shifts, rel=1e-12, abs=0)
    assert len(aged.splitlines()) == len(text.splitlines())


def test_aged_netlist_keeps_the_rest_of_each_line(text):
    shifts = {name: 0.0125 for name in ageing.device_names(text)}
    (line,) = [line for line in ageing.aged_netlist(text, shifts).splitlines() if line.startswith("N0 ")]
    assert line == "N0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2 delvtrand=-0.0125 $X=0.071 $Y=0.027"


def test_aged_netlist_names_an_unknown_or_missing_device(text):
    shifts = {name: 0.01 for name in ageing.device_names(text)}
    with pytest.raises(AgeingError, match="names M99"):
        ageing.aged_netlist(text, dict(shifts, M99=0.01))
    del shifts["M7"]
    with pytest.raises(AgeingError, match="leaves out device M7"):
        ageing.aged_netlist(text, shifts)


@pytest.mark.parametrize("value", [-0.001, float("nan")])
def test_aged_netlist_refuses_a_bad_value(text, value):
    shifts = {name: 0.01 for name in ageing.device_names(text)}
    shifts["M3"] = value
    with pytest.raises(AgeingError, match="M3"):
        ageing.aged_netlist(text, shifts)


@pytest.mark.spice
def test_aged_netlist_runs_in_ngspice(tmp_path, text):
    # the aged copy parses: an operating point of the whole cell with every device shifted
    shifts = {name: 0.02 for name in ageing.device_names(text)}
    (tmp_path / "cell.sp").write_text(ageing.aged_netlist(text, shifts))
    corner = kit.corner("tt")
    ports = " ".join(netlist.read_cell(CELL, kit.netlist_path()).ports)
    deck = (f"* aged op\n.include \"{corner['model']}\"\n.include \"cell.sp\"\n.option rshunt=1e9\n"
            f"vvdd VDD 0 0.7\nvvss VSS 0 0\nvclk CLK 0 0\nvd D 0 0.7\nxdut {ports} {CELL}\n"
            ".control\nop\nprint v(QN)\n.endc\n.end\n")
    found = spice.Ngspice(cache=tmp_path / "cache").run(deck, tmp_path, expect=["v(qn)"], name="op")
    assert 0.0 <= found["v(qn)"] <= 0.7


# The sample

def test_sample_is_the_same_for_one_seed_and_differs_for_another():
    devices = ["M0", "M1", "M2"]
    first = ageing.latin_hypercube(devices, 40, 4711, 50.0)
    assert first == ageing.latin_hypercube(devices, 40, 4711, 50.0)
    assert first != ageing.latin_hypercube(devices, 40, 4712, 50.0)


def test_sample_fills_each_stratum_once():
    vectors = ageing.latin_hypercube(["M0", "M1"], 40, 4711, 50.0)
    for device in ("M0", "M1"):
        strata = sorted(int(vector[device] / 0.050 * 40) for vector in vectors)
        assert strata == list(range(40))
        assert all(0.0 <= vector[device] <= 0.050 for vector in vectors)


def test_sample_of_the_cell_from_the_config():
    found = ageing.sample(CELL)
    assert len(found["fit"]) == 40 and len(found["check"]) == 4
    assert set(found["fit"][0]) == set(ageing.device_names(netlist.simulation_netlist(CELL, kit.netlist_path())))
    assert found["fit"][:4] != found["check"]


def test_sample_config_needs_two_seeds(tmp_path):
    path = tmp_path / "ageing.toml"
    path.write_text("box_mv = 50.0\nfit_vectors = 40\nfit_seed = 1\ncheck_vectors = 4\ncheck_seed = 1\n"
                    "model_seed = 3\n")
    with pytest.raises(AgeingError, match="seed of their own"):
        ageing.load_sample_config(path)
    path.write_text("box_mv = 50.0\nfit_vectors = 40\nfit_seed = 1\ncheck_vectors = 4\nmodel_seed = 3\n")
    with pytest.raises(AgeingError, match="check_seed is missing"):
        ageing.load_sample_config(path)
    path.write_text("box_mv = 50.0\nfit_vectors = 40\nfit_seed = 1\ncheck_vectors = 4\ncheck_seed = 2\n")
    with pytest.raises(AgeingError, match="model_seed is missing"):
        ageing.load_sample_config(path)


def test_box_holds_the_ray_at_the_profiles_worst_case():
    """The sampled box reaches 1.5 times the greatest delta-VT of the mission profile (the
    monotonicity ray's end), so the model is fitted over where it is used and no further than
    needed; by hand, 1.5 x 15.03 mV = 22.5 mV, inside 25."""
    from rudas import aged, stress
    profile = stress.read_profile(kit.ROOT / "config" / "mission_profile.toml")
    _, worst = stress.worst_case(profile)
    reach = aged.RAY_FACTORS["ray_high"] * 1000.0 * worst
    assert reach == pytest.approx(22.54, abs=0.01)
    box = ageing.load_sample_config()["box_mv"]
    assert reach <= box < 2.0 * reach
