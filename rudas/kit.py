"""Kit paths, the cell list, and the facts read from the shipped Liberty header."""

import gzip
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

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


def _value(attribute):
    value = attribute.value
    text = str(value)
    return text.strip('"')


def _floats(text, where="index"):
    try:
        return [float(item) for item in str(text).strip('"').replace(",", " ").split()]
    except ValueError as error:
        raise KitError(f"{where}: {text} is not a list of numbers") from error


def _parse(text, source):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"cannot parse Liberty {source}: {error}") from error


def liberty_text(path):
    """A shipped Liberty file's text; the kit gzips its combinational families."""
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as handle:
            return handle.read()
    return path.read_text()


CELL_START = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", re.MULTILINE)


def _header_text(path, cells=()):
    """The library text up to its first cell, with the named cells' groups, closed, so the
    parse stays quick on a family of dozens of cells."""
    text = liberty_text(path)
    starts = list(CELL_START.finditer(text))
    if not starts:
        return text
    kept = [text[: starts[0].start()]]
    for match in starts:
        if match.group(1) in cells:
            kept.append(text[match.start():_group_end(text, match.end(), path)])
    return "".join(kept) + "\n}\n"


def _group_end(text, start, path):
    depth = 1
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise KitError(f"{path}: a cell group is never closed")


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty {path} does not exist")
    library = _parse(_header_text(path), path)
    if library.group_name != "library":
        raise KitError(f"{path} is not a Liberty library")

    attributes = {}
    voltage_map = []
    load_unit = None
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            voltage_map.append(tuple(str(item).strip('"') for item in attribute.value))
        elif attribute.name == "capacitive_load_unit":
            number, unit = attribute.value
            load_unit = (float(number), str(unit).strip('"'))
        elif attribute.name in HEADER_ATTRIBUTES:
            attributes[attribute.name] = _value(attribute)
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
        name = str(group.args[0]).strip('"') if group.args else ""
        if group.group_name == "operating_conditions":
            conditions[name] = {a.name: float(_value(a)) for a in group.attributes}
        elif group.group_name in ("lu_table_template", "power_lut_template"):
            variables = []
            indices = []
            for number in (1, 2, 3):
                variable = group.get(f"variable_{number}")
                if variable is None:
                    break
                variables.append(str(variable))
                index = group.get(f"index_{number}")
                indices.append(_floats(index[0] if isinstance(index, list) else index,
                                       f"{path}: template {name} index_{number}"))
            templates.append(Template(group.group_name, name, variables, indices))
        elif group.group_name == "input_voltage":
            input_voltage[name] = {a.name: _value(a) for a in group.attributes}
        elif group.group_name == "output_voltage":
            output_voltage[name] = {a.name: _value(a) for a in group.attributes}

    default = attributes["default_operating_conditions"]
    if default not in conditions:
        raise KitError(f"{path}: default operating conditions {default} are not defined")
    return Header(str(library.args[0]).strip('"'), attributes, load_unit, voltage_map,
                  conditions, templates, input_voltage, output_voltage)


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


def read_library(path, cells=None):
    """The shipped library, or its header and the named cells, for arcs and grids; never for
    its values."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty {path} does not exist")
    text = liberty_text(path) if cells is None else _header_text(path, set(cells))
    return _parse(text, path)


def find_cell(library, cell):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == cell:
            return group
    raise KitError(f"{cell} is not in library {library.args[0]}")


def shipped_delay_grid(corner_name, cell, config=None):
    """[slews, loads] of the first cell_rise table of a cell in its shipped Liberty: its indices,
    else its template's. Only the grid is read, never a value."""
    library = read_library(liberty_path(corner_name, config, cell), [cell])
    templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("lu_table_template")}
    for pin in find_cell(library, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise"):
                template = templates.get(str(table.args[0]).strip('"'))
                axes = []
                for name in ("index_1", "index_2"):
                    index = table.get(name) or (template.get(name) if template else None)
                    if index is None:
                        raise KitError(f"{cell}: its cell_rise table and template give no {name}")
                    axes.append(_floats(index[0] if isinstance(index, list) else index, f"{cell} {name}"))
                return axes
    raise KitError(f"{cell} has no cell_rise table in its shipped Liberty")

