"""The measurement tasks of one cell, one JSON part each."""

import json
from pathlib import Path

from rudas.measure.bench import Bench
from rudas.measure.capacitance import task_capacitance
from rudas.measure.common import CharacteriseError
from rudas.measure.constraint import task_constraint
from rudas.measure.delay import task_delay
from rudas.measure.leakage import task_leakage
from rudas.measure.pulse import task_pulse
from rudas.measure.release import RELEASE_KINDS, task_release

TASKS = ("delay", "setup", "hold", "pulse", "capacitance", "recovery", "removal", "non_seq", "leakage")


def run_task(cell_name, corner_name, task, jobs=1, build=None, shifts=None, variant=None):
    """One task's part; with shifts ({device: dVT in V}) and a variant name, on that aged copy of
    the netlist, and the part is of the aged corner (CORNER_aged)."""
    bench = Bench(cell_name, corner_name, build, jobs=jobs, report=lambda line: print(line, flush=True),
                  shifts=shifts, variant=variant)
    if task == "delay":
        body = task_delay(bench, jobs)
    elif task in ("setup", "hold"):
        body = task_constraint(bench, task, jobs)
    elif task == "pulse":
        body = task_pulse(bench, jobs)
    elif task == "capacitance":
        body = task_capacitance(bench, jobs)
    elif task == "leakage":
        body = task_leakage(bench, jobs)
    elif task in RELEASE_KINDS:
        body = task_release(bench, task, jobs)
    else:
        raise CharacteriseError(f"unknown task {task}; the tasks are {', '.join(TASKS)}")
    body.update({"cell": cell_name, "corner": corner_name if shifts is None else f"{corner_name}_aged",
                 "task": task, "transients": bench.transients, "ngspice_runs": bench.spice.runs})
    if shifts is not None:
        body["aged_by"] = {"variant": variant, "shifts": shifts}
    return body


def main(cell_name, corner_name, out, jobs=1, task=None, shifts=None, variant=None):
    out = Path(out)
    if task:
        body = run_task(cell_name, corner_name, task, jobs, shifts=shifts, variant=variant)
    else:
        raise CharacteriseError("name a task with --task")
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".partial")
    temporary.write_text(json.dumps(body, indent=1) + "\n")
    temporary.replace(out)
    print(f"{cell_name} {body['corner']} {task}: {bench_summary(body)} -> {out}")


def bench_summary(body):
    return f"{body['transients']} transients in {body['ngspice_runs']} ngspice runs"
