"""The rudas command line: the arguments several commands share, and the lines the build runs."""

import shlex

import pytest

from rudas import cli

CELL = "DFFHQNx2_ASAP7_75t_R"
EXPECTED = {"cell": CELL, "cells": [], "corner": "tt", "jobs": 1, "out": "x.json", "model": "m.json",
            "profile": "config/mission_profile.toml", "commit": "unknown"}

# command: (shared arguments, positionals, required options)
COMMANDS = {
    "kit": ("cells corner", [], []),
    "netlist": ("cell out", [CELL], ["--out", "x.json"]),
    "isomorphism": ("cells", [], []),
    "discover": ("cell", [CELL], []),
    "arcs": ("cells corner", [], []),
    "characterise": ("cell corner jobs out", [CELL], ["--out", "x.json", "--task", "delay"]),
    "assemble": ("cell corner out", [CELL, "a.json"], ["--out", "x.json"]),
    "liberty": ("corner out", ["t.json"], ["--out", "x.json"]),
    "merge": ("out", ["a.lib"], ["--out", "x.json", "--library", "rudas_tt"]),
    "grids": ("cell corner jobs out", [CELL], ["--out", "x.json"]),
    "stress": ("cell profile", [CELL], []),
    "alphacheck": ("cell profile corner", [CELL], []),
    "idvg": ("corner", [], []),
    "sample": ("cell", [CELL], []),
    "aged-netlist": ("cell corner profile", [CELL], []),
    "aged": ("cell corner jobs out", [CELL], ["--chunk", "0", "--out", "x.json"]),
    "aged-pulse": ("cell corner jobs", [CELL], []),
    "aged-pulse-check": ("cell corner jobs", [CELL, "a.lib"], []),
    "aged-report": ("out commit", ["chunk0.json"], ["--out", "x.json"]),
    "aged-points": ("cell corner jobs out", [CELL], ["--vector", "check0", "--out", "x.json"]),
    "aged-fit": ("cell corner out", [CELL, "chunk0.json"], ["--out", "x.json"]),
    "aged-gate": ("cell corner model out", [CELL, "chunk0.json"], ["--model", "m.json", "--out", "x.json"]),
    "unseen-gate": ("commit", ["gate.json"], []),
    "aged-tables": ("cell corner model out", [CELL],
                    ["--model", "m.json", "--gate", "g.json", "--direct", "d.json", "--out", "x.json"]),
    "aged-monotone": ("cell corner model", [CELL, "chunk0.json"], ["--model", "m.json"]),
    "counter-stress": ("profile", [], []),
    "derate": ("out commit", [], ["--fresh", "f.lib", "--aged", "a.lib", "--out", "x.json"]),
}


def parse(argv):
    return cli.parser().parse_args(argv)


@pytest.mark.parametrize("name, argv, expected", [
    ("cell", [CELL], CELL),
    ("cells", [], []),
    ("cells", ["first_set"], ["first_set"]),
    ("corner", [], "tt"),
    ("corner", ["--corner", "ss"], "ss"),
    ("jobs", [], 1),
    ("jobs", ["--jobs", "4"], 4),
    ("out", ["--out", "x.json"], "x.json"),
    ("model", ["--model", "m.json"], "m.json"),
    ("profile", [], "config/mission_profile.toml"),
    ("commit", ["--commit", "abc1234"], "abc1234"),
])
def test_shared_parser(name, argv, expected):
    assert getattr(cli.shared_parsers()[name].parse_args(argv), name) == expected


@pytest.mark.parametrize("name, argv", [
    ("cell", []),
    ("jobs", ["--jobs", "x"]),
    ("jobs", ["--jobs"]),
    ("out", []),
    ("model", []),
])
def test_shared_parser_refuses(name, argv, capsys):
    with pytest.raises(SystemExit):
        cli.shared_parsers()[name].parse_args(argv)
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_command_takes_its_shared_arguments(command):
    uses, positionals, options = COMMANDS[command]
    args = parse([command, *positionals, *options])
    for name in uses.split():
        assert getattr(args, name) == EXPECTED[name], name
    if "corner" in uses:
        assert parse([command, *positionals, *options, "--corner", "ss"]).corner == "ss"
    if "jobs" in uses:
        assert parse([command, *positionals, *options, "--jobs", "3"]).jobs == 3


@pytest.mark.parametrize("command", sorted(name for name, (uses, _, _) in COMMANDS.items() if "cell" in uses.split()))
def test_command_without_its_cell_fails(command, capsys):
    _, _, options = COMMANDS[command]
    with pytest.raises(SystemExit):
        parse([command, *options])
    assert "required: cell" in capsys.readouterr().err


# lines of the Makefile, .ci/run and signoff/*.toml with their variables filled in
@pytest.mark.parametrize("line, expected", [
    ("characterise DFFHQNx2_ASAP7_75t_R --corner tt --task delay --jobs 4 "
     "--out build/tables/tt/parts/DFFHQNx2_ASAP7_75t_R.delay.json", {"task": "delay", "jobs": 4}),
    ("assemble DFFHQNx2_ASAP7_75t_R --corner tt --out build/tables/tt/DFFHQNx2_ASAP7_75t_R.json a.json b.json",
     {"parts": ["a.json", "b.json"]}),
    ("liberty build/tables/tt_aged/DFFHQNx2_ASAP7_75t_R.json --corner tt_aged --out x.lib", {"corner": "tt_aged"}),
    ("merge a.lib b.lib --library rudas_tt --out x.lib", {"files": ["a.lib", "b.lib"], "library": "rudas_tt"}),
    ("arcs --liberty x.lib --corner tt --report r.txt", {"cells": [], "liberty": ["x.lib"]}),
    ("aged-gate DFFHQNx2_ASAP7_75t_R --corner tt --model m.json --out g.json chunk0.json points_check0.json",
     {"runs": ["chunk0.json", "points_check0.json"], "model": "m.json"}),
    ("aged-monotone DFFHQNx2_ASAP7_75t_R --corner tt --model m.json chunk0.json points_ray_high.json",
     {"runs": ["chunk0.json", "points_ray_high.json"], "pending": "signoff/pending"}),
    ("unseen-gate g.json --report r.md --commit abc1234", {"gate": "g.json", "report": "r.md", "commit": "abc1234"}),
    ("aged-pulse-check DFFHQNx2_ASAP7_75t_R build/lib/aged/tt_aged/DFFHQNx2_ASAP7_75t_R.lib --corner tt --jobs 4",
     {"liberty": "build/lib/aged/tt_aged/DFFHQNx2_ASAP7_75t_R.lib", "jobs": 4}),
    ("aged-report chunk0.json pulse_mission.json --out r.md --commit abc1234",
     {"chunks": ["chunk0.json", "pulse_mission.json"], "commit": "abc1234"}),
    ("idvg", {"corner": "tt", "folder": "build/runs/idvg"}),
])
def test_build_lines_parse(line, expected):
    args = vars(parse(shlex.split(line)))
    assert {key: args[key] for key in expected} == expected
