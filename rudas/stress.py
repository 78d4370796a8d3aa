"""Stress extraction: per-transistor duty alpha from the discovered states and the mission profile,
and the BTI threshold shift.

Time runs in half cycles. At the start of each half cycle the clock (the input CLK, where the cell
has one) moves to its other level first, and then every other input takes a fresh value, drawn
independently with the profile's probability, one pin after the other in the cell's port order, as
inputs launched by the same clock edge arrive after it. The stable values reached that way form a
Markov chain over (clock level, net values); its stationary distribution, weighted by how long each
half cycle lasts (the clock's probability for the high half, one less it for the low half), gives
each net's share of time at 0, 1 or X. A cell without CLK draws all its inputs afresh each step.

alpha of an nMOS is the share of time its gate is high (PBTI), of a pMOS the share its gate is low
(NBTI); a gate at X counts half and is listed.
"""

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from rudas import kit, netlist, switchlevel

CLOCK = "CLK"
SECONDS_A_YEAR = 365.25 * 24 * 3600
TEMPERATURE_RANGE = (-40.0, 125.0)        # C, where the model's constants were taken
TOP_KEYS = ("years", "temperature_c", "vdd")
BTI_KEYS = ("kS", "kA", "kC", "kF", "TS")
HANDLING = ("each of the slow and fast terms is clamped at zero before they are summed, since trapping "
            "from an empty start cannot lower a threshold; every clamped term is listed with its raw value")


class StressError(Exception):
    pass


@dataclass
class Profile:
    path: str
    years: float
    temperature_c: float
    vdd: float
    probability: dict
    kS: float
    kA: float
    kC: float
    kF: float
    TS: float

    @property
    def seconds(self):
        return self.years * SECONDS_A_YEAR

    @property
    def extrapolated(self):
        low, high = TEMPERATURE_RANGE
        return not (low <= self.temperature_c <= high)


def _number(table, key, where):
    if key not in table:
        raise StressError(f"{where}: key {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StressError(f"{where}: key {key} is {value!r}, not a number")
    return float(value)


def first_set_pins():
    """Every input pin of the first set, the pins a profile may name."""
    pins = set()
    for name in kit.load_cells_config()["first_set"]:
        cell = netlist.read_cell(name, kit.netlist_path())
        directions = switchlevel.pin_directions(cell)
        pins |= {pin for pin, direction in directions.items() if direction == "input"}
    return pins


def read_profile(path, known_pins=None):
    """The mission profile; a missing or bad key stops with a message naming it."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"mission profile {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StressError(f"{path}: {error}") from error
    top = {key: _number(data, key, path) for key in TOP_KEYS}
    if "probability" not in data or not isinstance(data["probability"], dict):
        raise StressError(f"{path}: key probability is missing")
    if "bti" not in data or not isinstance(data["bti"], dict):
        raise StressError(f"{path}: key bti is missing")
    bti = {key: _number(data["bti"], key, path) for key in BTI_KEYS}
    for key in ("years",):
        if top[key] <= 0:
            raise StressError(f"{path}: key {key} is {top[key]:g}, not positive")
    for key in ("kA", "TS"):
        if bti[key] <= 0:
            raise StressError(f"{path}: key bti.{key} is {bti[key]:g}, not positive")
    known = first_set_pins() if known_pins is None else set(known_pins)
    probability = {}
    for pin in data["probability"]:
        value = _number(data["probability"], pin, path)
        if pin not in known:
            raise StressError(f"{path}: key probability.{pin} names no input pin of the first set")
        if not 0.0 <= value <= 1.0:
            raise StressError(f"{path}: key probability.{pin} is {value:g}, outside 0 to 1")
        probability[pin] = value
    unknown = set(data) - set(TOP_KEYS) - {"probability", "bti"}
    if unknown:
        raise StressError(f"{path}: unknown key {sorted(unknown)[0]}")
    unknown = set(data["bti"]) - set(BTI_KEYS)
    if unknown:
        raise StressError(f"{path}: unknown key bti.{sorted(unknown)[0]}")
    return Profile(str(path), probability=probability, **top, **bti)


# Delta-VT (V) of one transistor, before and after the clamp

def slow_term(alpha, profile):
    return profile.kS * (math.log10(alpha + profile.kA) - math.log10(1 - alpha + profile.kA)) \
        * math.log10(profile.seconds)


def fast_term(alpha, profile):
    return (profile.kC + profile.kF * math.log10(profile.TS)) * \
        (math.log10(alpha + profile.kA) + math.log10(1 - alpha + profile.kA))


def clamp(value):
    return max(value, 0.0)


def delta_vt(alpha, profile):
    if not 0.0 <= alpha <= 1.0:
        raise StressError(f"alpha {alpha} is outside 0 to 1")
    slow, fast = slow_term(alpha, profile), fast_term(alpha, profile)
    return {"slow_raw": slow, "fast_raw": fast, "slow": clamp(slow), "fast": clamp(fast),
            "dvt": clamp(slow) + clamp(fast)}


def worst_case(profile):
    """(alpha, delta-VT in V) of the greatest clamped delta-VT over alpha from 0 to 1.

    With a = alpha + kA and b = 1 - alpha + kA, the unclamped sum has the slope
    [kS log(t) (a + b) + F (b - a)] / (a b ln 10), F = kC + kF log(TS), which is zero only at
    alpha* = (1 + kS log(t) (1 + 2 kA) / F) / 2. The clamped sum is the greatest of its pieces, so
    its maximum over [0, 1] lies at an end, at alpha*, at 0.5 (the fast term's own peak, where the
    slow term is zero) or where the fast term crosses zero (a b = 1); each is evaluated and the
    greatest kept, the smaller alpha on a tie."""
    candidates = {0.0, 0.5, 1.0}
    slope_f = profile.kC + profile.kF * math.log10(profile.TS)
    if slope_f != 0.0:
        candidates.add((1.0 + profile.kS * math.log10(profile.seconds) * (1.0 + 2.0 * profile.kA) / slope_f) / 2.0)
    # a b = 1: alpha^2 - alpha + (1 - kA - kA^2) = 0
    discriminant = 1.0 - 4.0 * (1.0 - profile.kA - profile.kA ** 2)
    if discriminant >= 0.0:
        candidates |= {(1.0 - math.sqrt(discriminant)) / 2.0, (1.0 + math.sqrt(discriminant)) / 2.0}
    inside = sorted(alpha for alpha in candidates if 0.0 <= alpha <= 1.0)
    return max(((alpha, delta_vt(alpha, profile)["dvt"]) for alpha in inside), key=lambda item: item[1])


def worst_case_stress(cell_name, profile):
    """The stress result of a cell that no design of ours drives: every transistor at the greatest
    delta-VT that the profile's constants give over alpha from 0 to 1. Aged delay rises with every
    shift (the monotonicity check), so this vector bounds the cell under any input activity."""
    cell = netlist.read_cell(cell_name, kit.netlist_path())
    if cell.name in kit.load_cells_config()["first_set"]:
        raise StressError(f"{cell_name} is a cell of the first set, which the mission profile ages")
    alpha, _ = worst_case(profile)
    devices = []
    for device in cell.devices:
        found = {"device": device.name, "type": device.kind, "gate": device.gate, "nfin": device.nfin,
                 "alpha": alpha, "x_share": 0.0}
        found.update(delta_vt(alpha, profile))
        devices.append(found)
    return dict(stress_result(cell_name, profile, 0, devices), worst_case=True)


def stress_result(cell_name, profile, states, devices):
    """The stress result of a cell: its devices with their alpha and delta-VT, and the clamped and
    X-gated transistors among them."""
    return {
        "cell": cell_name,
        "profile": profile.path,
        "temperature_c": profile.temperature_c,
        "extrapolation": profile.extrapolated,
        "handling": HANDLING,
        "states": states,
        "devices": devices,
        "clamped": [{"device": d["device"], "term": term, "raw": d[f"{term}_raw"]}
                    for d in devices for term in ("slow", "fast") if d[f"{term}_raw"] < 0],
        "x_gates": [d["device"] for d in devices if d["x_share"] > 0],
    }


# The Markov chain of the stored values

def _key(values):
    return tuple(sorted((net, str(value)) for net, value in values.items()))


def _draws(pins, probability):
    """(vector, probability) of every assignment of the pins."""
    draws = [({}, 1.0)]
    for pin in pins:
        p = probability[pin]
        draws = [(dict(vector, **{pin: bit}), weight * (p if bit else 1 - p))
                 for vector, weight in draws for bit in (0, 1)]
    return [(vector, weight) for vector, weight in draws if weight > 0]


def stationary(analysis, probability):
    """[(net values, share of time)] over the recurrent states of the chain."""
    missing = [pin for pin in analysis.inputs if pin not in probability]
    if missing:
        raise StressError(f"{analysis.cell.name}: the profile has no probability for pin {missing[0]}")
    clocked = CLOCK in analysis.inputs
    others = [pin for pin in analysis.inputs if pin != CLOCK] if clocked else list(analysis.inputs)
    draws = _draws(others, probability)
    machine = analysis.machine

    def moved(values, moves):
        for pin, value in moves:
            if values[pin] != value:
                values = machine.transition(values, pin, value, analysis.direct)
        return values

    start = analysis.states[0].values
    nodes, index, edges = [], {}, []
    todo = [start]
    index[_key(start)] = 0
    nodes.append(start)
    while todo:
        values = todo.pop()
        here = index[_key(values)]
        clock_moves = [(CLOCK, 1 - values[CLOCK])] if clocked else []
        for vector, weight in draws:
            after = moved(moved(values, clock_moves), list(vector.items()))
            key = _key(after)
            if key not in index:
                index[key] = len(nodes)
                nodes.append(after)
                todo.append(after)
            edges.append((here, index[key], weight))
    size = len(nodes)
    matrix = numpy.zeros((size, size))
    for here, there, weight in edges:
        matrix[here, there] += weight
    if not numpy.allclose(matrix.sum(axis=1), 1.0):
        raise StressError(f"{analysis.cell.name}: the transition probabilities do not add up to 1")
    # pi (P - I) = 0 with the shares adding to 1; a unique solution needs one recurrent class
    system = numpy.vstack([(matrix - numpy.eye(size)).T, numpy.ones(size)])
    target = numpy.zeros(size + 1)
    target[-1] = 1.0
    if numpy.linalg.matrix_rank(system) < size:
        raise StressError(f"{analysis.cell.name}: the chain has more than one recurrent class")
    pi, *_ = numpy.linalg.lstsq(system, target, rcond=None)
    if not numpy.allclose(system @ pi, target, atol=1e-9):
        raise StressError(f"{analysis.cell.name}: no stationary distribution")
    pi = numpy.where(pi < 1e-12, 0.0, pi)
    shares = []
    for values, share in zip(nodes, pi):
        if share == 0.0:
            continue
        if clocked:
            high = probability[CLOCK]
            share *= 2 * (high if values[CLOCK] == 1 else 1 - high)
        shares.append((values, float(share)))
    total = sum(share for _, share in shares)
    return [(values, share / total) for values, share in shares]


def device_alphas(cell, shares):
    """Per device: alpha and the share of time its gate is at X."""
    found = []
    for device in cell.devices:
        stressed = 1 if device.kind == "nmos" else 0
        alpha = x_share = 0.0
        for values, share in shares:
            value = values[device.gate]
            if value == switchlevel.X:
                x_share += share
            elif value == stressed:
                alpha += share
        found.append({"device": device.name, "type": device.kind, "gate": device.gate, "nfin": device.nfin,
                      "alpha": alpha + x_share / 2, "x_share": x_share})
    return found


def stress(cell_name, profile):
    cell = netlist.read_cell(cell_name, kit.netlist_path())
    analysis = switchlevel.Analysis(cell)
    shares = stationary(analysis, profile.probability)
    devices = device_alphas(cell, shares)
    for device in devices:
        device.update(delta_vt(device["alpha"], profile))
    return stress_result(cell_name, profile, len(shares), devices)


def report_lines(result):
    if result.get("worst_case"):
        alphas = sorted({round(d["alpha"], 4) for d in result["devices"]})
        lines = [f"{result['cell']}: driven by no design, aged at its worst-case vector, profile {result['profile']}: "
                 f"every transistor peaks at alpha {', '.join(f'{alpha:.4f}' for alpha in alphas)}"]
    else:
        lines = [f"{result['cell']}: {result['states']} recurrent states, profile {result['profile']}"]
    if result["extrapolation"]:
        lines.append(f"model extrapolation: the profile's {result['temperature_c']:g} C lies outside "
                     f"{TEMPERATURE_RANGE[0]:g} to {TEMPERATURE_RANGE[1]:g} C")
    lines.append(f"negative terms: {result['handling']}")
    lines.append(f"{'device':<8} {'type':<5} {'gate':<8} {'alpha':>7} {'dVT mV':>8}")
    for d in result["devices"]:
        lines.append(f"{d['device']:<8} {d['type']:<5} {d['gate']:<8} {d['alpha']:7.4f} {1000 * d['dvt']:8.3f}")
    for item in result["clamped"]:
        lines.append(f"clamped: {item['device']} {item['term']} term {1000 * item['raw']:.4g} mV")
    for name in result["x_gates"]:
        lines.append(f"gate at X part of the time (counted half): {name}")
    return lines


def main(cell_name, profile_path, out, worst=False):
    profile = read_profile(profile_path)
    kit.check_cells([cell_name])
    result = worst_case_stress(cell_name, profile) if worst else stress(cell_name, profile)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print("\n".join(report_lines(result)))
