from pathlib import Path

import pytest

from rudas import kit
from rudas.kit import KitError
from rudas.libread import LibertyReadError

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


@pytest.mark.parametrize("name, error, line", [
    ("unclosed", LibertyReadError, ":31: the file ends inside library"),
    ("bad_index", LibertyReadError, ":29: index_1 of lu_table_template holds '5, fast, 320'"),
    ("no_voltage", KitError, " header lacks nom_voltage"),
])
def test_garbled_header(name, error, line):
    path = CASES / f"{name}.lib"
    with pytest.raises(error, match=f"{name}.lib{line}"):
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


@pytest.mark.parametrize("flavour, vt", [("R", "RVT"), ("L", "LVT"), ("SL", "SLVT")])
def test_flavour_picks_its_netlist_and_liberty(flavour, vt):
    cell = f"DFFHQNx2_ASAP7_75t_{flavour}"
    assert kit.flavour(cell) == flavour
    assert kit.netlist_path(cell=cell).name == f"asap7sc7p5t_28_{flavour}.sp"
    assert kit.schematic_path(cell=cell).name == f"asap7sc7p5t_28_{flavour}.cdl"
    assert kit.liberty_path("ss", cell=cell).name == f"asap7sc7p5t_SEQ_{vt}_SS_nldm_220123.lib"
    assert kit.check_cells([cell]) == [cell]


def test_unknown_flavour_is_named():
    with pytest.raises(KitError, match="flavour XL is not in this kit"):
        kit.netlist_path(cell="DFFHQNx2_ASAP7_75t_XL")
    with pytest.raises(KitError, match="names no flavour"):
        kit.liberty_path("tt", cell="nokit_DFF_X1")


def test_missing_cell_names_its_flavours_netlist():
    with pytest.raises(KitError) as error:
        kit.check_cells(["DFFHQNx2_ASAP7_75t_L", "ASYNC_DFFHx1_ASAP7_75t_L", "ASYNC_DFFHx1_ASAP7_75t_SL"])
    message = str(error.value)
    assert "asap7sc7p5t_28_L.sp: ASYNC_DFFHx1_ASAP7_75t_L" in message
    assert "asap7sc7p5t_28_SL.sp: ASYNC_DFFHx1_ASAP7_75t_SL" in message
    assert "DFFHQNx2" not in message
