"""Kit paths, the cell list, and the facts read from the shipped Liberty header."""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rudas import libread

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"


class KitError(Exception):
    pass


def expand(path):
    """Expand $PDK_ROOT and $FLOW_HOME, failing on an unset variable."""
    for name in re.findall(r"\$(\w+)", path):
        if not os.environ.get(name):
            raise KitError(f"{name} is not set, so {path} cannot be found")
    return Path(os.path.expandvars(path))


def load_cells_config(path=None):
    with open(path or CONFIG / "cells.toml", "rb") as handle:
        return tomllib.load(handle)


def load_corners(path=None):
    with open(path or CONFIG / "corners.toml", "rb") as handle:
        return tomllib.load(handle)


def corner(name, path=None):
    corners = load_corners(path)
    if name not in corners:
        raise KitError(f"unknown corner {name!r}; config has {', '.join(sorted(corners))}")
    entry = dict(corners[name])
    entry["name"] = name
    entry["model"] = expand(entry["model"])
    return entry


FLAVOUR = re.compile(r"_ASAP7_75t_([A-Za-z]+)$")


def flavour(cell, config=None):
    """The flavour of a cell name (R, L or SL), from its suffix."""
    known = (config or load_cells_config())["flavours"]
    match = FLAVOUR.search(cell)
    if not match:
        raise KitError(f"{cell} names no flavour: an ASAP7 cell ends in _ASAP7_75t_ and one of "
                       f"{', '.join(known)}")
    if match.group(1) not in known:
        raise KitError(f"{cell}: flavour {match.group(1)} is not in this kit, which has {', '.join(known)}")
    return match.group(1)


def _flavoured(key, cell, config):
    config = config or load_cells_config()
    name = flavour(cell, config) if cell else "R"
    return config[key].replace("{FLAVOUR}", name).replace("{VT}", config["flavours"][name])


def family(cell, config=None):
    """The kit Liberty family that ships a cell outside the sequential library, or None."""
    config = config or load_cells_config()
    base = FLAVOUR.sub("", cell)
    found = [name for name, entry in config.get("families", {}).items() if base in entry["cells"]]
    if len(found) > 1:
        raise KitError(f"{cell} is in more than one Liberty family: {', '.join(found)}")
    return found[0] if found else None


def netlist_path(config=None, cell=None):
    """The kit netlist of a cell's flavour (R where no cell is named)."""
    return expand(_flavoured("netlist", cell, config))


def schematic_path(config=None, cell=None):
    return expand(_flavoured("schematic", cell, config))


def liberty_path(corner_name, config=None, cell=None):
    """The shipped Liberty of a cell's flavour and family; the sequential one where no cell is named."""
    config = config or load_cells_config()
    name = family(cell, config) if cell else None
    template = config["families"][name]["liberty"] if name else config["liberty"]
    tag = flavour(cell, config) if cell else "R"
    return expand(template.replace("{FLAVOUR}", tag).replace("{VT}", config["flavours"][tag])
                  .replace("{CORNER}", corner_name.upper()))


def lef_path(config=None):
    return expand((config or load_cells_config())["lef"])


def osdi_path():
    return expand("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi")


def subckt_names(path):
    names = set()
    pattern = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                names.add(match.group(1))
    return names


def check_cells(cells, netlist=None):
    """Stop with one message naming every cell the kit netlist of its flavour lacks."""
    by_file, problems = {}, []
    for cell in cells:
        try:
            path = Path(netlist) if netlist else netlist_path(cell=cell)
        except KitError as error:
            problems.append(str(error))
            continue
        by_file.setdefault(path, []).append(cell)
    for path, named in by_file.items():
        if not path.is_file():
            raise KitError(f"kit netlist {path} does not exist")
        present = subckt_names(path)
        missing = [cell for cell in named if cell not in present]
        if missing:
            problems.append(f"cells missing from {path}: {', '.join(missing)}")
    if problems:
        raise KitError("; ".join(problems))
    return list(cells)


def cell_area(cell, lef=None):
    """Area in um2 from the SIZE of the cell's LEF macro."""
    lef = Path(lef or lef_path())
    inside = False
    with open(lef) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                return round(float(words[1]) * float(words[3]), 6)
            elif inside and words[:2] == ["END", cell]:
                break
    raise KitError(f"no SIZE for {cell} in {lef}")


# Shipped Liberty header

HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "default_cell_leakage_power", "default_fanout_load",
    "default_max_transition", "default_output_pin_cap", "in_place_swap_mode",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process", "nom_temperature",
    "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "default_operating_conditions",
]

REQUIRED = [
    "time_unit", "voltage_unit", "nom_voltage", "nom_temperature",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_operating_conditions",
]


@dataclass
class Template:
    kind: str
    name: str
    variables: list
    indices: list


@dataclass
class Header:
    library: str
    attributes: dict
    capacitive_load_unit: tuple
    voltage_map: list
    operating_conditions: dict
    templates: list = field(default_factory=list)
    input_voltage: dict = field(default_factory=dict)
    output_voltage: dict = field(default_factory=dict)

    @property
    def vdd(self):
        return float(self.attributes["nom_voltage"])

    @property
    def temperature(self):
        return float(self.attributes["nom_temperature"])

    def slew_fraction(self):
        """Share of the swing between the slew thresholds, after the derate."""
        lower = float(self.attributes["slew_lower_threshold_pct_rise"])
        upper = float(self.attributes["slew_upper_threshold_pct_rise"])
        derate = float(self.attributes["slew_derate_from_library"])
        return (upper - lower) / 100.0 / derate

    def template(self, name):
        for entry in self.templates:
            if entry.name == name:
                return entry
        raise KitError(f"no template {name} in the header of {self.library}")


def read_header(path):
    path = Path(path)
    library = libread.read(path, cells=())
    attributes = {name: value for name, value in library.attributes.items() if name in HEADER_ATTRIBUTES}
    voltage_map = [tuple(names) for names in library.complex.get("voltage_map", [])]
    load_unit = None
    for number, unit in library.complex.get("capacitive_load_unit", []):
        load_unit = (float(number), unit)
    missing = [name for name in REQUIRED if name not in attributes]
    if load_unit is None:
        missing.append("capacitive_load_unit")
    if missing:
        raise KitError(f"{path} header lacks {', '.join(missing)}")

    conditions = {}
    templates = []
    input_voltage = {}
    output_voltage = {}
    for group in library.groups:
        if group.kind == "operating_conditions":
            conditions[group.name] = {name: float(value) for name, value in group.attributes.items()}
        elif group.kind in ("lu_table_template", "power_lut_template"):
            variables, indices = [], []
            for number in (1, 2, 3):
                variable = group.get(f"variable_{number}")
                if variable is None:
                    break
                found = libread.index(group, f"index_{number}")
                if found is None:
                    raise KitError(f"{group.where}: template {group.name} has variable_{number} but no "
                                   f"index_{number}")
                variables.append(variable)
                indices.append(found)
            templates.append(Template(group.kind, group.name, variables, indices))
        elif group.kind == "input_voltage":
            input_voltage[group.name] = dict(group.attributes)
        elif group.kind == "output_voltage":
            output_voltage[group.name] = dict(group.attributes)

    default = attributes["default_operating_conditions"]
    if default not in conditions:
        raise KitError(f"{path}: default operating conditions {default} are not defined")
    return Header(library.name, attributes, load_unit, voltage_map, conditions, templates, input_voltage,
                  output_voltage)


def check_corner_header(header, corner_entry):
    """The corner's supply and temperature must be the ones the Liberty header states."""
    problems = []
    if abs(header.vdd - corner_entry["vdd"]) > 1e-6:
        problems.append(f"nom_voltage {header.vdd} against {corner_entry['vdd']}")
    if abs(header.temperature - corner_entry["temp"]) > 1e-6:
        problems.append(f"nom_temperature {header.temperature} against {corner_entry['temp']}")
    if problems:
        raise KitError(f"corner {corner_entry['name']} disagrees with {header.library}: "
                       + "; ".join(problems))


def shipped_delay_grid(corner_name, cell, config=None):
    """[slews, loads] of the first cell_rise table of a cell in its shipped Liberty: its indices,
    else its template's. Only the grid is read, never a value."""
    path = liberty_path(corner_name, config, cell)
    for pin in libread.read(path, [cell]).cell(cell).pins:
        for timing in pin.timings:
            table = timing.tables.get("cell_rise")
            if table is None:
                continue
            if not table.index_2:
                raise KitError(f"{table.where}: the cell_rise table of {cell} has no index_2")
            return [table.index_1, table.index_2]
    raise KitError(f"{cell} has no cell_rise table in {path}")
