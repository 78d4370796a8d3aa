"""Threshold shifts in ngspice.

The route: the compiled BSIM-CMG takes DELVTRAND as an instance parameter, and in this build a
positive value lowers |VT| of both nMOS and pMOS, so a BTI shift dVT goes on its device line as
delvtrand = -dVT. The Id-Vg test (id_vg_shift, tests/test_ageing.py) proves it on one nMOS and one
pMOS of the kit's models.
"""

import json
import re
import tomllib
from importlib import resources
from pathlib import Path

import numpy
from scipy.stats import qmc

from rudas import kit, netlist, spice

ROUTE = "instance parameter delvtrand = -dVT of the compiled BSIM-CMG"
IDVG_VDS = 0.05                  # V, |Vds| of the Id-Vg test
IDVG_CURRENT = 1e-7              # A, |Id| at which VT is read (one fin)
IDVG_STEP = 0.0005               # V, gate step of the sweep
IDVG_SHIFTS = (0.0, 0.01, 0.05)  # V
SHIFT_AGREEMENT = 0.5e-3         # V
MODELS = {"nmos": "nmos_rvt", "pmos": "pmos_rvt"}
DEVICE_LINE = re.compile(r"^N(\S+)\s")


class AgeingError(Exception):
    pass


# The Id-Vg test of the route

def id_vg_deck(kind, dvt, corner):
    sign = 1 if kind == "nmos" else -1
    device = f"N1 d g 0 0 {MODELS[kind]} L=20n nfin=1 delvtrand={spice.format_value(-dvt)}"
    template = resources.files("rudas").joinpath("decks/idvg.sp").read_text()
    return spice.render(template, {
        "TITLE": f"Id-Vg {kind} dVT {dvt * 1000:g} mV", "MODEL": corner["model"], "TEMP": corner["temp"],
        "VDS": IDVG_VDS, "VDS_SIGNED": sign * IDVG_VDS, "DEVICE": device, "VG_END": sign * float(corner["vdd"]),
        "VG_STEP": sign * IDVG_STEP, "CURRENT": IDVG_CURRENT})


def id_vg_vt(kind, dvt, corner, runner, folder):
    """VT in V (signed) of one fin at the given shift."""
    found = runner.run(id_vg_deck(kind, dvt, corner), Path(folder) / f"{kind}_{dvt * 1000:g}mV", expect=["vt"],
                       name="idvg")
    return found["vt"]


def shift_problem(vt_fresh, vt_aged, dvt, agreement=SHIFT_AGREEMENT):
    """None where |VT| rose by dVT within the agreement, else what is wrong."""
    shift = abs(vt_aged) - abs(vt_fresh)
    if dvt > 0 and shift <= 0:
        return f"|VT| fell by {-shift * 1000:.3f} mV for a shift of {dvt * 1000:g} mV"
    if abs(shift - dvt) > agreement:
        return f"|VT| moved by {shift * 1000:.3f} mV for a shift of {dvt * 1000:g} mV"
    return None


def id_vg_test(corner_name, folder, runner=None):
    """[(kind, dVT, VT, |VT| shift, problem or None)] for both device types and every shift."""
    corner = kit.corner(corner_name)
    runner = runner or spice.Ngspice(cache=Path(folder) / "cache")
    rows = []
    for kind in MODELS:
        fresh = id_vg_vt(kind, 0.0, corner, runner, folder)
        for dvt in IDVG_SHIFTS:
            vt = fresh if dvt == 0.0 else id_vg_vt(kind, dvt, corner, runner, folder)
            rows.append((kind, dvt, vt, abs(vt) - abs(fresh), shift_problem(fresh, vt, dvt)))
    return rows


# Aged netlists

def device_names(text):
    return [f"M{match.group(1)}" for line in text.splitlines() if (match := DEVICE_LINE.match(line))]


def aged_netlist(text, shifts):
    """The simulation copy with delvtrand = -dVT on every device line; shifts maps the device
    names of the kit netlist (M0, M1, ...) to dVT in V, one for each device and no other."""
    names = device_names(text)
    unknown = sorted(set(shifts) - set(names))
    if unknown:
        raise AgeingError(f"the shift vector names {unknown[0]}, which the netlist does not have")
    missing = [name for name in names if name not in shifts]
    if missing:
        raise AgeingError(f"the shift vector leaves out device {missing[0]}")
    lines = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            if "delvtrand" in line.lower():
                raise AgeingError(f"device line already has a delvtrand: {line}")
            value = shifts[f"M{match.group(1)}"]
            if not numpy.isfinite(value) or value < 0:
                raise AgeingError(f"the shift of M{match.group(1)} is {value}, not a non-negative number")
            body, dollar, comment = line.partition(" $")
            line = f"{body} delvtrand={spice.format_value(-value)}" + (dollar + comment if dollar else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def mission_netlist(cell_name, corner_name, stress_result, build=None):
    """build/netlist/CORNER_aged/CELL.sp from the stress stage's delta-VT of every transistor."""
    build = Path(build) if build else kit.ROOT / "build"
    if stress_result["cell"] != cell_name:
        raise AgeingError(f"the stress result is of {stress_result['cell']}, not {cell_name}")
    shifts = {device["device"]: device["dvt"] for device in stress_result["devices"]}
    return write_aged_netlist(cell_name, corner_name, shifts, build)


def write_aged_netlist(cell_name, corner_name, shifts, build=None):
    """build/netlist/CORNER_aged/CELL.sp at the shifts given."""
    build = Path(build) if build else kit.ROOT / "build"
    text = netlist.simulation_netlist(cell_name, kit.netlist_path())
    out = build / "netlist" / f"{corner_name}_aged" / f"{cell_name}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(aged_netlist(text, shifts))
    return out


# The sample of shift vectors

def load_sample_config(path=None):
    path = Path(path) if path else kit.ROOT / "config" / "ageing.toml"
    data = tomllib.loads(path.read_text())
    for key in ("box_mv", "fit_vectors", "fit_seed", "check_vectors", "check_seed", "model_seed"):
        if key not in data:
            raise AgeingError(f"{path}: key {key} is missing")
    if data["fit_seed"] == data["check_seed"]:
        raise AgeingError(f"{path}: the check vectors need a seed of their own")
    return data


def latin_hypercube(devices, count, seed, box_mv):
    """count vectors {device: dVT in V}, uniform on 0 to box_mv by Latin hypercube."""
    points = qmc.LatinHypercube(d=len(devices), seed=seed).random(count)
    return [{device: float(value) * box_mv / 1000 for device, value in zip(devices, row)} for row in points]


def sample(cell_name, config=None):
    config = config or load_sample_config()
    devices = [device.name for device in netlist.read_cell(cell_name, kit.netlist_path()).devices]
    return {
        "cell": cell_name, "box_mv": config["box_mv"],
        "fit_seed": config["fit_seed"], "check_seed": config["check_seed"],
        "fit": latin_hypercube(devices, config["fit_vectors"], config["fit_seed"], config["box_mv"]),
        "check": latin_hypercube(devices, config["check_vectors"], config["check_seed"], config["box_mv"]),
    }


def main_sample(cell_name, out):
    found = sample(cell_name)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(found, indent=1) + "\n")
    print(f"{cell_name}: {len(found['fit'])} fitting vectors (seed {found['fit_seed']}) and "
          f"{len(found['check'])} check vectors (seed {found['check_seed']}) on 0 to {found['box_mv']:g} mV -> {out}")


def main_idvg(corner_name, folder):
    rows = id_vg_test(corner_name, folder)
    print(f"Id-Vg at |Vds| = {IDVG_VDS * 1000:g} mV, VT at |Id| = {IDVG_CURRENT:g} A, route: {ROUTE}")
    for kind, dvt, vt, shift, problem in rows:
        print(f"{kind} dVT {dvt * 1000:4g} mV: VT {vt:+.5f} V, |VT| shift {shift * 1000:7.3f} mV  "
              f"{'ok' if problem is None else 'FAIL: ' + problem}")
    return 1 if any(row[4] for row in rows) else 0
