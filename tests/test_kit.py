from pathlib import Path

import pytest

from rudas import kit
from rudas.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"
DFF = "DFFHQNx2_ASAP7_75t_R"


def test_first_set_present():
    cells = kit.load_cells_config()["first_set"]
    assert kit.check_cells(cells) == cells


def test_missing_cells_in_one_message():
    cells = kit.load_cells_config()["first_set"] + ["ASYNC_DFFHx1_ASAP7_75t_R", "nokit_DFF_X1"]
    with pytest.raises(KitError) as error:
        kit.check_cells(cells)
    message = str(error.value)
    assert "ASYNC_DFFHx1_ASAP7_75t_R" in message
    assert "nokit_DFF_X1" in message
    assert str(kit.netlist_path()) in message
    assert DFF not in message


def test_good_header():
    header = kit.read_header(CASES / "good.lib")
    assert header.vdd == 0.63
    assert header.temperature == 100
    assert header.slew_fraction() == pytest.approx(0.6)
    template = header.template("delay_template_3x2")
    assert template.indices == [[5, 40, 320], [0.72, 46.08]]


@pytest.mark.parametrize("name", [
    "unclosed",
    "bad_index",
    "no_voltage",
])
def test_garbled_header(name):
    path = CASES / f"{name}.lib"
    with pytest.raises(KitError, match=name):
        kit.read_header(path)


def test_corner_voltage_mismatch():
    header = kit.read_header(CASES / "good.lib")
    kit.check_corner_header(header, kit.corner("ss"))
    with pytest.raises(KitError, match="nom_voltage") as error:
        kit.check_corner_header(header, dict(kit.corner("ss"), vdd=0.7))
    assert "nom_temperature" not in str(error.value)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.netlist_path()


def test_cell_area():
    assert kit.cell_area(DFF) == pytest.approx(0.30618)
