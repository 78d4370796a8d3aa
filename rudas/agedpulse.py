"""Pulse width, the non-sequential constraints, pin capacitance and leakage measured on the
mission-aged netlist, and the replay of each pulse width at plus and minus REPLAY_MARGIN."""

import json
from pathlib import Path

from rudas import kit, libread
from rudas.aged import AgedError, vectors
from rudas.measure.arcs import constraint_arcs
from rudas.measure.bench import Bench
from rudas.measure.capacitance import task_capacitance
from rudas.measure.common import pulse_loads
from rudas.measure.leakage import measure_leakage
from rudas.measure.probe import run_chunks
from rudas.measure.pulse import pulse_case, pulse_passes, pulse_reference, pulse_transient, relaxed_width, task_pulse
from rudas.measure.release import task_release

REPLAY_SLEW = 20.0               # ps
REPLAY_MARGIN = 1.0              # ps either side of the aged width


def width_passes(bench, case, slew, width, load, folder):
    """Whether a pulse of this width passes the pulse-width rule, against a relaxed pulse."""
    made = [pulse_transient(bench, case, slew, relaxed_width(bench, slew), load),
            pulse_transient(bench, case, slew, width, load)]
    relaxed, tried = run_chunks(bench, case.state, [m[0] for m in made], folder, "pulse replay", 1)
    reference = pulse_reference(bench, case, relaxed, made[0][1], "pulse replay relaxed")
    return pulse_passes(bench, case, tried, made[1][1], reference)


def replay_widths(bench, timings):
    """Each min_pulse_width table of the timing groups replayed at REPLAY_SLEW at its width plus and
    minus REPLAY_MARGIN, at every state and load it was measured at: one row a table."""
    arcs = [arc for arc in constraint_arcs(bench.analysis) if arc["timing_type"] == "min_pulse_width"]
    rows = []
    for timing in timings:
        (arc,) = [arc for arc in arcs if arc["pin"] == timing["pin"]]
        (minterm,) = [m for m in arc["minterms"] if (None if m["when"] == "1" else m["when"]) == timing.get("when")]
        for name, table in timing["tables"].items():
            index = table["index_1"].index(REPLAY_SLEW)
            width = table["values"][index]
            plus, minus = [], []
            for case_entry in minterm["cases"]:
                if case_entry["table"] != name:
                    continue
                case = pulse_case(bench, arc["pin"], case_entry["state"])
                for load in pulse_loads(bench, case):
                    folder = bench.runs / "pulse_replay" / f"{name}_s{case_entry['state']}_{load:g}fF"
                    plus.append(width_passes(bench, case, REPLAY_SLEW, width + REPLAY_MARGIN, load, folder / "plus"))
                    minus.append(width_passes(bench, case, REPLAY_SLEW, width - REPLAY_MARGIN, load, folder / "minus"))
            rows.append({"pin": timing["pin"], "when": timing.get("when"), "table": name, "slew": REPLAY_SLEW,
                         "index": index, "aged": width, "plus_captures": all(plus), "minus_fails": not all(minus)})
    return rows


def print_replay(cell_name, rows):
    """One line a replayed table; 0 when every table captures at the plus side and fails at the
    minus side, else 1. A row with a fresh width is of the mission-aged netlist, one without of a
    written aged Liberty."""
    for row in rows:
        if "fresh" in row:
            head, widths = cell_name, f"fresh {row['fresh']:.3f}, mission-aged {row['aged']:.3f} ps"
        else:
            head, widths = f"{cell_name} written aged", f"{row['aged']:.3f} ps"
        print(f"{head} {row['pin']} min_pulse_width {row['table']} when {row['when']} at {row['slew']:g} ps: "
              f"{widths}; +{REPLAY_MARGIN:g} ps {'captures' if row['plus_captures'] else 'FAILS'}, "
              f"-{REPLAY_MARGIN:g} ps {'fails' if row['minus_fails'] else 'STILL CAPTURES'}")
    return 0 if all(row["plus_captures"] and row["minus_fails"] for row in rows) else 1


def written_widths(path, cell_name):
    """The min_pulse_width timing groups of a cell in a written Liberty, as replay_widths takes them."""
    timings = []
    for pin in libread.read(path).cell(cell_name).pins:
        for timing in pin.timings:
            if timing.get("timing_type") != "min_pulse_width":
                continue
            tables = {}
            for name, table in timing.tables.items():
                if name not in ("rise_constraint", "fall_constraint"):
                    continue
                if table.index_2:
                    raise AgedError(f"{table.where}: the {name} of {pin.name} min_pulse_width has two axes, not one")
                tables[name] = {"index_1": table.index_1, "values": table.values[0]}
            timings.append({"pin": pin.name, "tables": tables, "when": timing.get("when")})
    if not timings:
        raise AgedError(f"{path}: {cell_name} has no min_pulse_width group")
    return timings


def main_pulse_check(cell_name, corner_name, liberty_path, jobs=1):
    """The min_pulse_width tables of a written aged Liberty replayed on the mission-aged netlist at
    their width plus and minus REPLAY_MARGIN; 1 when one does not capture at the plus side or
    still captures at the minus side."""
    timings = written_widths(liberty_path, cell_name)
    mission = dict(vectors(cell_name, corner_name))["mission"]
    bench = Bench(cell_name, corner_name, jobs=jobs, shifts=mission, variant="mission")
    return print_replay(cell_name, replay_widths(bench, timings))


def main_pulse(cell_name, corner_name, out, jobs=1):
    """The figures measured on the mission-aged netlist rather than regressed: min_pulse_width
    against fresh, each table replayed at REPLAY_SLEW and the aged width plus and minus
    REPLAY_MARGIN (every state and load passes at the plus side, and at least one fails at the
    minus side), the non-sequential constraints, pin capacitance and leakage."""
    build = kit.ROOT / "build"
    mission = dict(vectors(cell_name, corner_name))["mission"]
    bench = Bench(cell_name, corner_name, build=build, jobs=jobs, shifts=mission, variant="mission")
    found = task_pulse(bench, jobs)
    fresh_path = build / "tables" / corner_name / "parts" / f"{cell_name}.pulse.json"
    if not fresh_path.is_file():
        raise AgedError(f"{fresh_path} does not exist: the fresh tables come first")
    fresh = {(t["pin"], t.get("when")): t["tables"] for t in json.loads(fresh_path.read_text())["timing"]}
    rows = replay_widths(bench, found["timing"])
    for row in rows:
        row["fresh"] = fresh[(row["pin"], row["when"])][row["table"]]["values"][row["index"]]
    non_sequential = task_release(bench, "non_seq", jobs)["timing"]
    capacitance = task_capacitance(bench, jobs)["pins"]
    fresh_bench = Bench(cell_name, corner_name, build=build, jobs=jobs)
    leaks = [{"state": vector, "fresh_nw": before, "aged_nw": after}
             for (vector, before), (_, after) in zip(measure_leakage(fresh_bench, fresh_bench.runs / "leakage"),
                                                     measure_leakage(bench, bench.runs / "leakage"))]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cell": cell_name, "corner": corner_name, "timing": found["timing"],
                               "replay": rows, "leakage": leaks, "capacitance": capacitance,
                               "non_seq": non_sequential}, indent=1) + "\n")
    for leak in leaks:
        print(f"{cell_name} leakage in {leak['state']}: fresh {leak['fresh_nw']:.4f} nW, "
              f"mission-aged {leak['aged_nw']:.4f} nW")
    return print_replay(cell_name, rows)
