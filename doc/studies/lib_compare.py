"""Two Liberty files of the same cells compared entry by entry: the greatest difference of each
kind of table (delay, transition, constraint, pulse width), of pin capacitance and of leakage,
with where it is. It reads the two files only and runs nothing.

    .venv/bin/python doc/studies/lib_compare.py samples/tt/DFFHQNx2_ASAP7_75t_R.lib \
        build/lib/fresh/tt/DFFHQNx2_ASAP7_75t_R.lib

Used for the measurement split (issue 16): the samples built before it against the same cells
built after it.
"""
import sys
from pathlib import Path

from liberty.parser import parse_liberty

KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
         "fall_transition": "transition"}


def text(value):
    return None if value is None else str(value).strip().strip('"')


def numbers(group, name):
    return [float(item) for row in group[name] for item in row.value.replace(",", " ").split()]


def entries(path):
    """{(kind, where): [values]} of every table, pin capacitance and leakage of a Liberty file."""
    found = {}
    for cell in parse_liberty(Path(path).read_text()).get_groups("cell"):
        name = text(cell.args[0])
        for power in cell.get_groups("leakage_power"):
            found["leakage", f"{name} when {text(power.get('when'))}"] = [float(power["value"])]
        for pin in cell.get_groups("pin"):
            pin_name = text(pin.args[0])
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin.get(attribute) is not None:
                    found["capacitance", f"{name} {pin_name} {attribute}"] = [float(pin[attribute])]
            for timing in pin.get_groups("timing"):
                timing_type = text(timing.get("timing_type"))
                for table in timing.groups:
                    if table.group_name not in KINDS and not table.group_name.endswith("_constraint"):
                        continue
                    kind = KINDS.get(table.group_name,
                                     "pulse width" if timing_type == "min_pulse_width" else "constraint")
                    where = (f"{name} {text(timing.get('related_pin'))} -> {pin_name} {timing_type} "
                             f"when {text(timing.get('when'))} {table.group_name}")
                    if (kind, where) in found:
                        raise SystemExit(f"{path}: {where} written twice")
                    found[kind, where] = numbers(table, "values")
    return found


def main(before_path, after_path):
    before, after = entries(before_path), entries(after_path)
    if before.keys() != after.keys():
        missing = sorted(set(before) ^ set(after))
        raise SystemExit(f"the two files hold different tables: {missing[:5]}")
    worst = {}
    for key, old in before.items():
        new = after[key]
        if len(old) != len(new):
            raise SystemExit(f"{key[1]}: {len(old)} entries against {len(new)}")
        for position, (a, b) in enumerate(zip(old, new)):
            if abs(a - b) >= worst.get(key[0], (-1.0,))[0]:
                worst[key[0]] = (abs(a - b), f"{key[1]} entry {position}: {a} then {b}")
    for kind, (difference, where) in sorted(worst.items()):
        print(f"{kind}: greatest difference {difference:.4g} at {where}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
