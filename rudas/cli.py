"""The rudas command: one subcommand per stage."""

import argparse
import json
import sys
from pathlib import Path


def _cells(names):
    from . import kit
    config = kit.load_cells_config()
    if not names or names == ["first_set"]:
        return config["first_set"]
    if names == ["sample"]:
        return config["sample"]
    return names


def command_kit(args):
    from . import kit
    cells = _cells(args.cells)
    kit.check_cells(cells)
    corner = kit.corner(args.corner)
    by_flavour = {}
    for cell in cells:
        by_flavour.setdefault(kit.flavour(cell), []).append(cell)
    for flavour, named in by_flavour.items():
        header = kit.read_header(kit.liberty_path(args.corner, cell=named[0]))
        kit.check_corner_header(header, corner)
        print(f"{len(named)} cells of flavour {flavour} found in {kit.netlist_path(cell=named[0]).name}")
        print(f"{header.library}: {header.vdd} V, {header.temperature} C, "
              f"slew {header.attributes['slew_lower_threshold_pct_rise']} to "
              f"{header.attributes['slew_upper_threshold_pct_rise']} %")
    return 0


def command_netlist(args):
    from . import kit, netlist
    kit.check_cells([args.cell])
    text = netlist.simulation_netlist(args.cell, kit.netlist_path())
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


def command_isomorphism(args):
    from . import kit, netlist
    cells = kit.check_cells(_cells(args.cells))
    failed = 0
    for name in cells:
        layout = netlist.read_cell(name, kit.netlist_path())
        schematic = netlist.read_schematic_cell(name, kit.schematic_path())
        same = netlist.isomorphic(layout, schematic)
        failed += not same
        print(f"{name}: {len(layout.devices)} devices in the .sp, {len(schematic.devices)} in the .cdl, "
              f"{'isomorphic' if same else 'NOT isomorphic'}")
    return 1 if failed else 0


def command_discover(args):
    from . import discover, kit
    kit.check_cells([args.cell])
    description = discover.describe(args.cell)
    if args.out:
        discover.write(description, args.out)
    if args.json:
        summary = {key: description[key] for key in ("cell", "pins", "storage")}
        summary["states"] = [{"vector": s["vector"],
                              "stored": s["values"][description["storage"]["net"]]}
                             for s in description["states"]]
        summary["arcs"] = [
            {"pin": a["pin"], "related_pin": a["related_pin"], "timing_type": a["timing_type"],
             "timing_sense": a.get("timing_sense"), "when": [m["when"] for m in a["minterms"]]}
            for a in description["arcs"]]
        json.dump(summary, sys.stdout, indent=1)
        print()
    return 0


def command_arcs(args):
    from . import arccheck, discover, kit, pending
    lines = []
    failed = 0
    listed = pending.keys(args.pending) if args.pending else None
    if args.liberty:
        for path in args.liberty:
            for name, result in arccheck.compare_liberty(path, args.corner):
                if listed is not None:
                    result = arccheck.leave_out_listed(name, result, listed)
                if args.unbuilt_kinds:
                    result = arccheck.leave_out_kinds(result, args.unbuilt_kinds)
                failed += not result["passed"]
                lines.append(f"{path}: " + arccheck.format_report(name, result))
    if args.cells or not args.liberty:
        for name in kit.check_cells(_cells(args.cells)):
            description = discover.describe(name)
            result = arccheck.compare_cell(description, args.corner)
            failed += not result["passed"]
            lines.append(arccheck.format_report(name, result))
    text = "\n".join(lines)
    print(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text + "\n")
    return 1 if failed else 0


def command_characterise(args):
    from .measure import tasks
    shifts, variant = None, None
    if args.counter_stress and args.worst_case:
        raise SystemExit("rudas characterise: --counter-stress and --worst-case are two different ageings; give one")
    if args.counter_stress:
        from . import counterage
        shifts, variant = counterage.cell_shifts(args.counter_stress, args.cell), "counter"
    elif args.worst_case:
        from . import stress
        shifts, variant = worst_shifts(args.cell, args.profile), "worst"
    tasks.main(args.cell, args.corner, args.out, jobs=args.jobs, task=args.task, shifts=shifts, variant=variant)
    return 0


def worst_shifts(cell_name, profile_path):
    """{device: V} of a cell that no design drives, at the profile's worst-case delta-VT."""
    from . import kit, stress
    kit.check_cells([cell_name])
    result = stress.worst_case_stress(cell_name, stress.read_profile(profile_path))
    return {device["device"]: device["dvt"] for device in result["devices"]}


def command_counter_stress(args):
    from . import counterage
    counterage.main(args.activity, args.profile, args.out)
    return 0


def command_assemble(args):
    from . import assemble
    assemble.main_assemble(args.cell, args.corner, args.parts, args.out)
    return 0


def command_liberty(args):
    from . import liberty
    liberty.main_write(args.tables, args.corner, args.out, args.tag)
    return 0


def command_merge(args):
    from . import liberty
    liberty.main_merge(args.out, args.files, args.library)
    return 0


def command_grids(args):
    from . import grids
    grids.main(args.cell, args.corner, args.out, args.jobs)
    return 0


def command_stress(args):
    from . import stress
    stress.main(args.cell, args.profile, args.out or f"build/stress/{args.cell}.json", worst=args.worst_case)
    return 0


def command_alphacheck(args):
    from . import activity
    return activity.main(args.cell, args.profile, args.corner)


def command_idvg(args):
    from . import ageing
    return ageing.main_idvg(args.corner, args.folder)


def command_sample(args):
    from . import ageing
    ageing.main_sample(args.cell, args.out or f"build/ageing/{args.cell}/vectors.json")
    return 0


def command_aged_netlist(args):
    from . import ageing, kit, stress
    kit.check_cells([args.cell])
    if args.counter_stress:
        from . import counterage
        out = ageing.write_aged_netlist(args.cell, args.corner, counterage.cell_shifts(args.counter_stress, args.cell))
        print(f"{args.cell}: aged netlist at {args.corner} from the counter's activity ({ageing.ROUTE}) -> {out}")
        return 0
    if args.worst_case:
        out = ageing.write_aged_netlist(args.cell, args.corner, worst_shifts(args.cell, args.profile))
        print(f"{args.cell}: aged netlist at {args.corner} at the profile's worst-case delta-VT ({ageing.ROUTE}) -> {out}")
        return 0
    result = stress.stress(args.cell, stress.read_profile(args.profile))
    out = ageing.mission_netlist(args.cell, args.corner, result)
    print(f"{args.cell}: mission-aged netlist at {args.corner} ({ageing.ROUTE}) -> {out}")
    return 0


def command_aged(args):
    from . import aged
    aged.main_chunk(args.cell, args.corner, args.chunk, args.out, args.jobs, kinds=aged.check_kinds(args.kinds))
    return 0


def command_aged_pulse(args):
    from . import agedpulse
    return agedpulse.main_pulse(args.cell, args.corner,
                                args.out or f"build/ageing/{args.cell}/{args.corner}/pulse_mission.json", args.jobs)


def command_aged_pulse_check(args):
    from . import agedpulse
    return agedpulse.main_pulse_check(args.cell, args.corner, args.liberty, args.jobs)


def command_aged_report(args):
    from . import agedreport
    agedreport.main_report(args.chunks, args.out, args.commit)
    return 0


def command_ageing_study(args):
    from . import ageingstudy
    ageingstudy.run(args.cell, args.corner, args.out, jobs=args.jobs)
    return 0


def command_bench_search(args):
    from . import benchsearch
    command_line = f"rudas bench-search {args.cell} --corner {args.corner} --jobs {args.jobs}" + \
        ("" if args.aged else " --no-aged")
    benchsearch.main(args.cell, args.corner, args.out, args.commit, command_line, jobs=args.jobs,
                     with_aged=args.aged)
    return 0


def command_ageing_study_report(args):
    from . import ageingstudy
    ageingstudy.main_report(args.runs, args.out, args.commit)
    return 0


def command_aged_points(args):
    from . import aged
    aged.main_points(args.cell, args.corner, args.vector, args.out, kinds=aged.check_kinds(args.kinds),
                     jobs=args.jobs)
    return 0


def command_aged_fit(args):
    from . import agedtables
    agedtables.main_fit(args.cell, args.corner, args.chunks, args.out)
    return 0


def command_aged_gate(args):
    from . import agedgate
    agedgate.main_gate(args.cell, args.corner, args.model, args.runs, args.out)
    return 0


def command_unseen_gate(args):
    from . import agedgate
    return agedgate.main_verdict(args.gate, args.report, args.commit, args.pending)


def command_aged_tables(args):
    from . import agedtables
    agedtables.main_tables(args.cell, args.corner, args.model, args.gate, args.direct, args.out)
    return 0


def command_aged_shifts(args):
    from . import agedshifts
    agedshifts.main(_cells(args.cells), args.corner, args.out, args.commit)
    return 0


def command_aged_monotone(args):
    from . import agedgate
    return agedgate.main_monotone(args.cell, args.corner, args.model, args.runs, args.pending)


def command_worst_monotone(args):
    from . import agedgate
    return agedgate.main_worst_monotone(args.cell, args.corner, args.profile, args.pending, args.jobs)


def command_derate(args):
    from . import derate
    if bool(args.design) != bool(args.design_out):
        print("rudas derate: --design and --design-out go together", file=sys.stderr)
        return 2
    design = (args.design, args.design_sdc, args.design_out) if args.design else None
    results, design_lines = derate.main(args.fresh, args.aged, args.out, args.report, args.commit, args.cells, design)
    for line in derate.summary_lines(results):
        print(line)
    for line in design_lines or []:
        derate_text = "none" if line.derate is None else f"{line.derate:.4f}"
        print(f"{line.instance} ({line.cell}) {line.edge} {line.side}: {derate_text}, {len(line.used)} ratios, "
              f"{len(line.left_out)} left out")
    return 0


def command_medians(args):
    from . import medians
    medians.main(args.reference, args.cells)
    return 0


def command_errors(args):
    from . import errors
    return errors.main(args.reference, args.gate, args.pending, args.out, args.commit, args.runs, args.png)


SHARED = {
    "cell": (("cell",), {"help": "a cell of the kit, such as DFFHQNx2_ASAP7_75t_R"}),
    "cells": (("cells",), {"nargs": "*", "help": "cells of the kit, or first_set or sample"}),
    "corner": (("--corner",), {"default": "tt", "help": "the corner (default: %(default)s)"}),
    "jobs": (("--jobs",), {"type": int, "default": 1, "help": "ngspice processes at once (default: %(default)s)"}),
    "out": (("--out",), {"required": True, "help": "the file to write"}),
    "model": (("--model",), {"required": True, "help": "the ridge models written by rudas aged-fit"}),
    "profile": (("--profile",), {"default": "config/mission_profile.toml",
                                 "help": "the mission profile (default: %(default)s)"}),
    "commit": (("--commit",), {"default": "unknown", "help": "the commit the runs were made at, for the report"}),
}


def shared_parsers():
    """{name: parser} of the arguments that several commands take, each given to them as a parent."""
    parsers = {}
    for name, (flags, options) in SHARED.items():
        parsers[name] = argparse.ArgumentParser(add_help=False)
        parsers[name].add_argument(*flags, **options)
    return parsers


def parser():
    top = argparse.ArgumentParser(prog="rudas")
    sub = top.add_subparsers(dest="command", required=True)
    shared = shared_parsers()

    def command(name, summary, func, *uses):
        found = sub.add_parser(name, help=summary, parents=[shared[use] for use in uses])
        found.set_defaults(func=func)
        return found

    command("kit", "check the cell list and read the shipped Liberty header", command_kit, "cells", "corner")

    command("netlist", "write the simulation copy of a cell", command_netlist, "cell", "out")

    command("isomorphism", "compare the .sp topology with the .cdl", command_isomorphism, "cells")

    p = command("discover", "switch-level discovery of one cell", command_discover, "cell")
    p.add_argument("--json", action="store_true", help="print pins, storage, states and arcs")
    p.add_argument("--out", help="write the full description here")

    p = command("arcs", "compare discovered arcs with the shipped Liberty", command_arcs, "cells", "corner")
    p.add_argument("--report")
    p.add_argument("--liberty", nargs="+", help="also compare every cell of these written Liberty files")
    p.add_argument("--pending", help="a pending list whose aged-arc rows name the groups left out of an aged Liberty")
    p.add_argument("--unbuilt-kinds", nargs="*", default=[],
                   help="constraint kinds this build's aged runs did not run (CI's cut leaves out hold)")

    p = command("characterise", "measure one cell's tables at one corner", command_characterise,
                "cell", "corner", "out", "jobs")
    p.add_argument("--task", required=True, choices=["delay", "setup", "hold", "pulse", "capacitance",
                                                         "recovery", "removal", "non_seq", "leakage"])
    p.add_argument("--counter-stress", help="measure on the cell's aged copy at the shifts this counter stress "
                                             "file gives it (rudas counter-stress); the part is of CORNER_aged")
    p.add_argument("--worst-case", action="store_true", help="measure on the cell's aged copy at the profile's "
                                                             "worst-case delta-VT (a cell no design drives)")
    p.add_argument("--profile", default="config/mission_profile.toml", help="the mission profile of --worst-case")

    p = command("counter-stress", "each counter instance's transistor shifts from the counter activity, and each "
                "combinational cell's aged model", command_counter_stress, "profile")
    p.add_argument("--activity", default="build/stress/counter_activity.toml")
    p.add_argument("--out", default="build/stress/counter_aged.json")

    p = command("assemble", "gather one cell's task results into its tables", command_assemble, "cell", "corner", "out")
    p.add_argument("parts", nargs="+")

    p = command("liberty", "write one cell's Liberty from its tables", command_liberty, "corner", "out")
    p.add_argument("tables")
    p.add_argument("--tag", default="", help="added to the corner in the library name (_ci for CI's aged cut)")

    p = command("merge", "merge single-cell Liberty files of one corner", command_merge, "out")
    p.add_argument("files", nargs="+")
    p.add_argument("--library", required=True)

    command("grids", "grid study of one cell's delay and slew tables", command_grids, "cell", "corner", "out", "jobs")

    p = command("stress", "per-transistor alpha and delta-VT of one cell under the mission profile", command_stress,
                "cell", "profile")
    p.add_argument("--out", help="default: build/stress/CELL.json")
    p.add_argument("--worst-case", action="store_true", help="a cell that no design drives: every transistor at "
                                                             "the profile's greatest delta-VT over alpha")

    command("alphacheck", "Markov alpha against a seeded ngspice run with random inputs", command_alphacheck,
            "cell", "profile", "corner")

    p = command("idvg", "the Id-Vg test of the threshold-shift route", command_idvg, "corner")
    p.add_argument("--folder", default="build/runs/idvg")

    p = command("sample", "the seeded Latin-hypercube sample of delta-VT vectors of one cell", command_sample, "cell")
    p.add_argument("--out", help="default: build/ageing/CELL/vectors.json")

    p = command("aged-netlist", "the mission-aged simulation netlist of one cell", command_aged_netlist,
                "cell", "corner", "profile")
    p.add_argument("--counter-stress", help="a combinational cell of the counter: at the shifts this counter stress "
                                             "file gives its aged model, not the profile's")
    p.add_argument("--worst-case", action="store_true", help="a cell that no design drives: every transistor at the "
                                                             "profile's greatest delta-VT over alpha")

    p = command("aged", "direct aged runs of one chunk of the sampled delta-VT vectors", command_aged,
                "cell", "corner", "jobs", "out")
    p.add_argument("--chunk", type=int, required=True)
    p.add_argument("--kinds", nargs="*", default=["setup", "hold", "recovery", "removal"],
                   help="the constraint kinds run (default all; CI's cut runs setup alone)")

    p = command("aged-pulse", "pulse width on the mission-aged netlist, replayed at plus and minus 1 ps",
                command_aged_pulse, "cell", "corner", "jobs")
    p.add_argument("--out", help="default: build/ageing/CELL/CORNER/pulse_mission.json")

    p = command("aged-pulse-check", "the pulse widths of a written aged Liberty replayed at plus and minus 1 ps",
                command_aged_pulse_check, "cell", "corner", "jobs")
    p.add_argument("liberty")

    p = command("aged-report", "report of the direct aged runs: the range of each shift", command_aged_report,
                "out", "commit")
    p.add_argument("chunks", nargs="+")

    command("ageing-study", "direct delay runs of one cell on two boxes, the mission ray and single transistors",
            command_ageing_study, "cell", "corner", "jobs", "out")
    p = command("bench-search", "constraint tables by bisection and by root finding, side by side (a benchmark)",
                command_bench_search, "cell", "corner", "jobs", "out")
    p.add_argument("--commit", required=True)
    p.add_argument("--no-aged", dest="aged", action="store_false", help="the fresh tables alone")

    p = command("ageing-study-report", "the ageing model study's report from its runs", command_ageing_study_report,
                "out")
    p.add_argument("runs")
    p.add_argument("--commit", required=True)

    p = command("aged-points", "direct aged runs of one gate or ray vector off the subgrid", command_aged_points,
                "cell", "corner", "jobs", "out")
    p.add_argument("--vector", required=True, help="check0 to check3, mission, ray_half or ray_high")
    p.add_argument("--kinds", nargs="*", default=["setup", "hold", "recovery", "removal"],
                   help="the constraint kinds run (default all; CI's cut runs setup alone)")

    p = command("aged-fit", "fit the ridge model of every aged shift on the fitting vectors", command_aged_fit,
                "cell", "corner", "out")
    p.add_argument("chunks", nargs="+")

    p = command("aged-gate", "the aged tables at the check and mission vectors against direct runs",
                command_aged_gate, "cell", "corner", "model", "out")
    p.add_argument("runs", nargs="+", help="chunk and point files holding the gate vectors")

    p = command("unseen-gate", "the verdict of the unseen-vector gate: 1 when an arc misses", command_unseen_gate,
                "commit")
    p.add_argument("gate")
    p.add_argument("--report", help="also write the short report of the gate here")
    p.add_argument("--pending", help="a pending list whose aged-arc rows name the groups left out")

    p = command("aged-tables", "the mission-aged tables of one cell for rudas liberty", command_aged_tables,
                "cell", "corner", "model", "out")
    p.add_argument("--gate", required=True)
    p.add_argument("--direct", required=True, help="the output of rudas aged-pulse")

    command("aged-shifts", "report of the largest and smallest mission shift of each cell and kind",
            command_aged_shifts, "cells", "corner", "out", "commit")

    p = command("aged-monotone", "predicted and direct delay along the ray to 1.5 times the mission",
                command_aged_monotone, "cell", "corner", "model")
    p.add_argument("runs", nargs="+", help="chunk files with the zero and mission vectors, and the ray point files")
    p.add_argument("--pending", default="signoff/pending")

    p = command("worst-monotone", "direct delay of a worst-case aged cell at 0, 0.5, 1 and 1.5 times its vector",
                command_worst_monotone, "cell", "corner", "profile", "jobs")
    p.add_argument("--pending", default="signoff/pending")

    p = command("derate", "cell-delay derates of an aged Liberty against its fresh one, as an OpenSTA SDC",
                command_derate, "out", "commit")
    p.add_argument("--fresh", nargs="+", required=True, help="the fresh Liberty files")
    p.add_argument("--aged", nargs="+", required=True, help="the aged Liberty files")
    p.add_argument("--report", help="also write the derate report here")
    p.add_argument("--cells", nargs="*", help="only these cells (default: every cell on both sides)")
    p.add_argument("--design", help="also write the derates of this mapped netlist's instances, at the slews and "
                   "loads of its fresh OpenSTA run")
    p.add_argument("--design-sdc", nargs="+", default=["sta/counter.sdc"], help="the design's constraints")
    p.add_argument("--design-out", help="the design's derate SDC")

    p = command("medians", "median error against the kit per cell, from signoff's reference table", command_medians)
    p.add_argument("reference", help="build/signoff/NAME/models/reference.CORNER.csv")
    p.add_argument("cells", nargs="*", help="cells in the order to print (default: every cell, sorted)")

    p = command("errors", "the error report: fresh and aged error histograms and the list of misses",
                command_errors, "out", "commit")
    p.add_argument("--reference", nargs="+", required=True, help="signoff's reference.CORNER.csv files")
    p.add_argument("--gate", nargs="+", required=True, help="gate.json files written by rudas aged-gate")
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--runs", help="the runs that made the inputs, for the report's header")
    p.add_argument("--png", help="also draw each histogram into this folder")

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except Exception as error:
        name = type(error).__name__
        if name.endswith("Error"):
            print(f"rudas {args.command}: {error}", file=sys.stderr)
            return 2
        raise
