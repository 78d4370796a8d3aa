"""Every committed sample, fresh and aged, read together by OpenSTA and by Yosys."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rudas import pending

ROOT = Path(__file__).resolve().parent.parent
SETS = {"fresh": "tt", "aged": "tt_aged", "aged_ci": "tt_aged_ci"}

# CI's aged cut runs no hold (make sample-aged AGED_CUT=ci), so its DFFHQNx2 has none
CUT_OUT = {("aged_ci", "DFFHQNx2_ASAP7_75t_R", "CLK", "D", "hold")}

# OpenSTA names a constraint group by its role
ROLES = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery",
         "removal_rising": "removal", "setup_falling": "setup", "hold_falling": "hold"}
MISSING_GROUP = re.compile(r"Warning 1111: cell (\S+)/(\S+) (\S+) -> (\S+) timing group (\S+) not found "
                           r"in cell (\S+)/(\S+)\.$")


def samples():
    found = {name: sorted((ROOT / "samples" / folder).glob("*.lib")) for name, folder in SETS.items()}
    assert all(found.values()), f"a sample folder is empty: {found}"
    return found


def run(command, tmp_path):
    if shutil.which(command[0]) is None:
        raise AssertionError(f"{command[0]} is not installed")
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return (result.stdout + result.stderr).splitlines()


def read_in_opensta(tmp_path):
    """The lines OpenSTA prints reading every sample, each set a corner of its own, and the
    libraries it holds after."""
    found = samples()
    lines = [f"define_corners {' '.join(found)}"]
    lines += [f"read_liberty -corner {name} {path}" for name, paths in found.items() for path in paths]
    lines.append("foreach library [get_libs *] { puts \"library [get_name $library]\" }")
    script = tmp_path / "samples.tcl"
    script.write_text("\n".join(lines) + "\n")
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    libraries = [line.split()[1] for line in output if line.startswith("library ")]
    return [line for line in output if not line.startswith("library ")], libraries, found


def left_out():
    """(set, cell, related pin, pin, role) of every group an aged sample leaves out and the pending
    list names."""
    groups = set(CUT_OUT)
    for key in pending.keys(ROOT / "signoff" / "pending"):
        if not key.startswith("aged-arc/"):
            continue
        _, cell, pins, timing_type = key.split("@")[0].split("/")
        related, pin = pins.split("-")
        groups.add(("aged", cell, related, pin, ROLES[timing_type]))
    return groups


def library_names():
    return {path: re.search(r"^library \((\S+)\) \{", path.read_text(), re.M).group(1)
            for paths in samples().values() for path in paths}


def test_every_sample_has_a_library_name_of_its_own():
    names = library_names()
    assert len(set(names.values())) == len(names), names
    for path, name in names.items():
        assert name == f"rudas_{path.parent.name}_{path.stem}", (path, name)


def test_opensta_reads_every_sample_in_one_session_with_no_warning_but_the_left_out_groups(tmp_path):
    output, libraries, found = read_in_opensta(tmp_path)
    assert sorted(libraries) == sorted(library_names().values())

    unexpected, seen = [], set()
    names = {name: {library_names()[path] for path in paths} for name, paths in found.items()}
    for line in output:
        match = MISSING_GROUP.match(line)
        if match:
            _, cell, related, pin, role, library, _ = match.groups()
            group_set = next(name for name, held in names.items() if library in held)
            if (group_set, cell, related, pin, role) in left_out():
                seen.add((group_set, cell, related, pin, role))
                continue
        if "Warning" in line or "Error" in line:
            unexpected.append(line)
    assert not unexpected, "\n".join(unexpected)
    assert seen == left_out(), f"listed as left out but present: {left_out() - seen}"


@pytest.mark.xfail(strict=True, reason="listed miss: CI's cut leaves DFFHQNx2's hold out of samples/tt_aged_ci "
                   "(as an aged sample leaves out any group that an aged-arc row of signoff/pending names), "
                   "and OpenSTA warns (1111) of each group a corner's cell lacks")
def test_opensta_reads_every_sample_in_one_session_with_no_warning(tmp_path):
    output, _, _ = read_in_opensta(tmp_path)
    assert not [line for line in output if "Warning" in line or "Error" in line]


def test_yosys_reads_every_sample_in_one_run_with_no_warning(tmp_path):
    paths = [path for found in samples().values() for path in found]
    script = "; ".join(f"read_liberty -lib {path}" for path in paths)
    output = run(["yosys", "-p", script], tmp_path)
    assert [line for line in output if re.search(r"warning|error", line, re.I)] == []
    imported = [line for line in output if re.fullmatch(r"Imported 1 cell types from liberty file\.", line)]
    assert len(imported) == len(paths), "\n".join(output)
