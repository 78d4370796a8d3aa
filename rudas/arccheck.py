"""Every arc of the shipped Liberty against the discovered ones, by truth table."""

from . import boolean, kit, libread


class ArcCheckError(Exception):
    pass


def kit_arcs(cell):
    """(pin, related_pin, timing_type, timing_sense, when, tables) for every timing group of a
    Liberty cell."""
    arcs = []
    for pin in cell.pins:
        for timing in pin.timings:
            related = timing.get("related_pin")
            if related is None:
                raise ArcCheckError(f"{timing.where}: timing group of {pin.name} has no related_pin")
            arcs.append({
                "pin": pin.name,
                "related_pin": related,
                "timing_type": timing.get("timing_type") or "combinational",
                "timing_sense": timing.get("timing_sense"),
                "when": timing.get("when"),
                "tables": [group.kind for group in timing.groups],
            })
    return arcs


def key(arc):
    return (arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("timing_sense"))


def by_key(arcs):
    grouped = {}
    for arc in arcs:
        grouped.setdefault(key(arc), []).append(arc)
    return grouped


def _minterm_set(side, variables):
    fixed = [(variables.index(pin), value) for pin, value in side.items()]
    full = boolean.truth_set("1", variables) if variables else {()}
    return {bits for bits in full if all(bits[i] == v for i, v in fixed)}


def by_sense(arcs):
    """The arcs, and each minterm whose own sense differs from its arc's as a conditional arc
    under that sense (XOR2xp5 A to Y is non_unate, positive under !B). An arc with no default
    whose every minterm moves to another sense writes nothing under its own and is dropped."""
    found = []
    for arc in arcs:
        moved = []
        for minterm in arc["minterms"]:
            sense = minterm.get("timing_sense", arc.get("timing_sense"))
            if sense != arc.get("timing_sense"):
                moved.append(dict(arc, timing_sense=sense, minterms=[minterm], default=False))
        if arc.get("default", True) or len(moved) < len(arc["minterms"]):
            found.append(arc)
        found += moved
    return found


def compare(discovered, shipped, inputs):
    """Pair defaults, match each kit when to an OR of our minterms, and list the rest."""
    variables = list(inputs)
    ours, theirs = by_key(by_sense(discovered)), by_key(shipped)

    missing, mismatched, matched, extra = [], [], [], []
    for arc_key, kit_list in theirs.items():
        if arc_key not in ours:
            missing.append({"key": arc_key, "when": [a["when"] for a in kit_list]})
            continue
        minterms = [m for arc in ours[arc_key] for m in arc["minterms"]]
        sets = [(_minterm_set(m["side"], variables), m) for m in minterms]
        union_ours = set().union(*(s for s, _ in sets)) if sets else set()
        conditional = [a for a in kit_list if a["when"]]
        union_kit = set()
        for arc in conditional:
            wanted = boolean.truth_set(arc["when"], variables)
            union_kit |= wanted
            inside = set().union(*(s for s, _ in sets if s <= wanted)) if sets else set()
            partial = [m["when"] for s, m in sets if s & wanted and not s <= wanted]
            if inside != wanted or partial:
                mismatched.append({"key": arc_key, "when": arc["when"],
                                   "ours": [m["when"] for m in minterms]})
            else:
                matched.append({"key": arc_key, "when": arc["when"]})
        if conditional and union_kit != union_ours:
            mismatched.append({"key": arc_key, "when": "OR of all conditions",
                               "ours": [m["when"] for m in minterms]})
        # the kit's default needs a default of ours, not only conditional groups under its key
        if any(not a["when"] for a in kit_list):
            if any(arc.get("default", True) for arc in ours[arc_key]):
                matched.append({"key": arc_key, "when": None})
            else:
                missing.append({"key": arc_key, "when": [None]})
        if not conditional:
            for minterm in minterms:
                if minterm["when"] != "1":
                    extra.append({"key": arc_key, "when": minterm["when"],
                                  "reason": "the kit has no conditional arc for this key"})
    for arc_key, arcs in ours.items():
        if arc_key not in theirs:
            for arc in arcs:
                for minterm in arc["minterms"]:
                    extra.append({"key": arc_key, "when": minterm["when"],
                                  "reason": "the kit has no such arc"})
    return {"missing": missing, "mismatched": mismatched, "matched": matched, "extra": extra,
            "passed": not missing and not mismatched}


def compare_written(written, shipped, inputs):
    """The same rule on a written Liberty cell: every kit default and every kit `when` must be met
    by written groups of the same key, each written `when` lying wholly inside one kit `when`."""
    variables = list(inputs)
    ours, theirs = by_key(written), by_key(shipped)

    missing, mismatched, matched, extra = [], [], [], []
    for arc_key, kit_list in theirs.items():
        mine = ours.get(arc_key, [])
        if any(not a["when"] for a in kit_list):
            if any(not a["when"] for a in mine):
                matched.append({"key": arc_key, "when": None})
            else:
                missing.append({"key": arc_key, "when": [None]})
        conditional = [a for a in mine if a["when"]]
        sets = [(boolean.truth_set(a["when"], variables), a["when"]) for a in conditional]
        if not any(a["when"] for a in kit_list):
            extra += [{"key": arc_key, "when": when, "reason": "the kit has no conditional arc for this key"}
                      for _, when in sets]
        for arc in kit_list:
            if not arc["when"]:
                continue
            wanted = boolean.truth_set(arc["when"], variables)
            inside = set().union(*(s for s, _ in sets if s <= wanted)) if sets else set()
            partial = [when for s, when in sets if s & wanted and not s <= wanted]
            if not inside and not partial:
                missing.append({"key": arc_key, "when": [arc["when"]]})
            elif inside != wanted or partial:
                mismatched.append({"key": arc_key, "when": arc["when"], "ours": [w for _, w in sets]})
            else:
                matched.append({"key": arc_key, "when": arc["when"]})
    for arc_key, arcs in ours.items():
        if arc_key not in theirs:
            for arc in arcs:
                extra.append({"key": arc_key, "when": arc["when"], "reason": "the kit has no such arc"})
    return {"missing": missing, "mismatched": mismatched, "matched": matched, "extra": extra,
            "passed": not missing and not mismatched}


def written_cells(path):
    """(cell name, input pins, timing groups) of every cell of a written Liberty file."""
    cells = []
    for cell in libread.read(path).cells:
        inputs = [pin.name for pin in cell.pins if pin.get("direction") == "input"]
        cells.append((cell.name, inputs, kit_arcs(cell)))
    if not cells:
        raise ArcCheckError(f"{path} holds no cell")
    return cells


def compare_liberty(path, corner="tt"):
    """Each cell of a written Liberty file against the kit's arcs of that cell, in the shipped
    Liberty of the cell's flavour."""
    found = []
    for name, inputs, arcs in written_cells(path):
        shipped = libread.read(kit.liberty_path(corner, cell=name), [name]).cell(name)
        found.append((name, compare_written(arcs, kit_arcs(shipped), inputs)))
    return found


def compare_cell(description, corner="tt"):
    name = description["cell"]
    shipped = libread.read(kit.liberty_path(corner, cell=name), [name]).cell(name)
    inputs = [p["name"] for p in description["pins"] if p["direction"] == "input"]
    return compare(description["arcs"], kit_arcs(shipped), inputs)


def leave_out_listed(cell, result, listed):
    """The result with each missing kit arc that signoff/pending lists as left out of an aged
    Liberty (an aged-arc/CELL/RELATED-PIN/TIMING_TYPE row, any when) moved from missing to left
    out; those do not fail the comparison."""
    prefixes = {"/".join(row.split("/")[:4]).split("@")[0] for row in listed if row.startswith(f"aged-arc/{cell}/")}
    missing, left_out = [], []
    for item in result["missing"]:
        pin, related, timing_type, _ = item["key"]
        (left_out if f"aged-arc/{cell}/{related}-{pin}/{timing_type}" in prefixes else missing).append(item)
    return dict(result, missing=missing, left_out=left_out, passed=not missing and not result["mismatched"])


def leave_out_kinds(result, kinds):
    """The result with each missing kit arc whose timing type is of one of the constraint kinds
    given (setup, hold, recovery, removal: a kind this build's aged runs did not run) moved from
    missing to left out; an unknown kind raises."""
    known = ("setup", "hold", "recovery", "removal")
    unknown = [kind for kind in kinds if kind not in known]
    if unknown:
        raise ArcCheckError(f"{unknown[0]} is no constraint kind; the kinds are {', '.join(known)}")
    missing, left_out = [], list(result.get("left_out", []))
    for item in result["missing"]:
        kind = item["key"][2].split("_")[0]
        if kind in kinds:
            left_out.append(dict(item, reason=f"{kind} is not in this build's aged runs"))
        else:
            missing.append(item)
    return dict(result, missing=missing, left_out=left_out, passed=not missing and not result["mismatched"])


def format_report(cell, result):
    def show(arc_key):
        pin, related, kind, sense = arc_key
        return f"{related} -> {pin} {kind}" + (f" {sense}" if sense else "")

    lines = [f"{cell}: {'PASS' if result['passed'] else 'FAIL'}"
             f" ({len(result['matched'])} kit arcs matched, {len(result['missing'])} missing,"
             f" {len(result['mismatched'])} mismatched, {len(result['extra'])} extra)"]
    for item in result["matched"]:
        lines.append(f"  found     {show(item['key'])} when {item['when'] or 'default (no when)'}")
    for item in result["missing"]:
        lines.append(f"  missing   {show(item['key'])} when {item['when']}")
    for item in result.get("left_out", []):
        lines.append(f"  left out  {show(item['key'])} when {item['when']}: "
                     f"{item.get('reason', 'listed in signoff/pending')}")
    for item in result["mismatched"]:
        lines.append(f"  mismatch  {show(item['key'])} kit when {item['when']} against ours {item['ours']}")
    for item in result["extra"]:
        lines.append(f"  extra     {show(item['key'])} when {item['when']}: {item['reason']}")
    return "\n".join(lines)
