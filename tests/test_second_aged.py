"""Aged setup and hold of DFFHQNx2_ASAP7_75t_R replayed from the written aged Liberty (R14) in the
separately written capture deck, on a netlist aged here by its own device-line edit."""

import re
from pathlib import Path

import pytest

from rudas import kit, netlist, stress
from test_second_simulation import CELL, CONSTRAINTS, Second, Written, check_replay

ROOT = Path(__file__).resolve().parent.parent
WRITTEN_AGED = ROOT / "samples" / "tt_aged" / f"{CELL}.lib"
DEVICE = re.compile(r"^(N\S+)(\s.*)$")


def aged_text(text, shifts):
    """Every device line gets delvtrand = -dVT, the route the Id-Vg test proves, ahead of the
    layout comment that ends the line."""
    lines, seen = [], set()
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name = "M" + match.group(1)[1:]
            if name not in shifts:
                raise ValueError(f"no shift for device {name}")
            seen.add(name)
            device, comment = (line.split(" $", 1) + [None])[:2]
            line = f"{device} delvtrand={-shifts[name]:.6e}" + (f" ${comment}" if comment is not None else "")
        lines.append(line)
    if seen != set(shifts):
        raise ValueError(f"the netlist devices {sorted(seen)} are not the shifted ones {sorted(shifts)}")
    return "\n".join(lines) + "\n"


def test_aged_text_edits_every_device_line():
    text = "N0 a b c d nmos_rvt nfin=2 $X=0.071 $Y=0.027\nR1 a b 10\nN1 a b c d pmos_rvt nfin=1\n"
    found = aged_text(text, {"M0": 0.01, "M1": 0.02}).splitlines()
    # a shift written after the $ would be a comment, and the deck would run fresh
    assert found[0] == "N0 a b c d nmos_rvt nfin=2 delvtrand=-1.000000e-02 $X=0.071 $Y=0.027"
    assert found[1] == "R1 a b 10" and found[2].endswith("delvtrand=-2.000000e-02")
    with pytest.raises(ValueError):
        aged_text(text, {"M0": 0.01})


class AgedSecond(Second):
    """The capture deck of test_second_simulation on the mission-aged netlist."""

    def __init__(self, folder, written):
        super().__init__(folder, written)
        profile = stress.read_profile(kit.ROOT / "config" / "mission_profile.toml")
        shifts = {device["device"]: device["dvt"] for device in stress.stress(CELL, profile)["devices"]}
        self.netlist_file.write_text(aged_text(netlist.simulation_netlist(CELL, kit.netlist_path()), shifts))


@pytest.fixture(scope="module")
def written_aged():
    return Written(WRITTEN_AGED)


@pytest.fixture(scope="module")
def second_aged(tmp_path_factory, written_aged):
    return AgedSecond(tmp_path_factory.mktemp("second_aged"), written_aged)


def test_the_aged_library_is_the_aged_corner(written_aged):
    assert _library_name(WRITTEN_AGED) == f"rudas_tt_aged_{CELL}"


def _library_name(path):
    match = re.search(r"^library \((\S+)\)", path.read_text(), re.M)
    return match.group(1) if match else None


# A listed miss, not strict. The replay's capture boundary of the falling D setup at D 20 ps, CLK
# 80 ps lies 1.008 ps above the written aged -14.55 ps (bisected to 0.02 ps on this deck; the
# fresh sample's lies 0.90 ps above its -14.14 ps). The written tables start from the write
# cycle's voltages, which leave the weakly held nets 13 and 16 at 0.152 and 0.127 V; the replay's
# storing pulse, with D high since the operating point, leaves them at 0.002 and 0.006 V, and the
# fresh capture at an offset of -14.1 ps crosses about 1.7 ps later in the replay than in the
# written tables' deck (both at a 1 ps step). doc/design_review.rst, issue 38's row.
HISTORY_MISS = ("setup_rising", "fall_constraint", 1)


def replay_param(case, side):
    marks = [pytest.mark.xfail(strict=False, reason="the write cycle's history of nets 13 and 16 moves the "
                                                   "boundary by 0.9 to 1.0 ps")] \
        if (case[1], case[2], side) == HISTORY_MISS else []
    return pytest.param(*case, side, id=f"{case[1]}-{case[2]}-{'past' if side > 0 else 'short'}", marks=marks)


@pytest.mark.spice
@pytest.mark.parametrize("kind, timing_type, name, data_rises, side", [
    replay_param(case, side) for case in CONSTRAINTS for side in (1, -1)])
def test_aged_constraint_replay(second_aged, written_aged, kind, timing_type, name, data_rises, side):
    check_replay(second_aged, written_aged, kind, timing_type, name, data_rises, side)
