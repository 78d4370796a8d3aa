"""One cell at one corner under test: netlist, switch-level model and run folders."""

import os
import tempfile
import threading
from importlib import resources
from pathlib import Path

from rudas import ageing, kit, netlist, spice, switchlevel
from rudas.measure import deck, snapshot
from rudas.measure.common import ABSTOL, MAX_STEP, CharacteriseError, side_by_side


class Bench:
    """One cell at one corner: its switch-level model, simulation netlist and run folders."""

    def __init__(self, cell_name, corner_name, build=None, spice_runner=None, jobs=1, shifts=None, variant=None,
                 report=None):
        """shifts: {device: dVT in V} for an aged copy of the netlist, named by variant (its
        netlist goes to build/netlist/CORNER_aged/VARIANT/ and its runs under runs/.../aged/VARIANT).
        report: where progress lines go, if anywhere."""
        self.cell_name = cell_name
        self.corner_name = corner_name
        self.build = Path(build) if build else kit.ROOT / "build"
        self.corner = kit.corner(corner_name)
        self.header = kit.read_header(kit.liberty_path(corner_name))
        kit.check_corner_header(self.header, self.corner)
        self.vdd = float(self.corner["vdd"])
        self.slew_fraction = self.header.slew_fraction()
        kit.check_cells([cell_name])
        self.cell = netlist.read_cell(cell_name, kit.netlist_path())
        self.analysis = switchlevel.Analysis(self.cell)
        self.storage = self.analysis.storage()
        self.inputs = self.analysis.inputs
        self.outputs = self.analysis.outputs
        text = netlist.simulation_netlist(cell_name, kit.netlist_path())
        if (shifts is None) != (variant is None):
            raise CharacteriseError(f"{cell_name}: an aged bench needs both its shifts and its variant name")
        if shifts is None:
            self.netlist_file = self.build / "netlist" / corner_name / f"{cell_name}.sp"
            self.runs = self.build / "runs" / corner_name / cell_name
        else:
            text = ageing.aged_netlist(text, shifts)
            self.netlist_file = self.build / "netlist" / f"{corner_name}_aged" / variant / f"{cell_name}.sp"
            self.runs = self.build / "runs" / corner_name / cell_name / "aged" / variant
        if not self.netlist_file.is_file() or self.netlist_file.read_text() != text:
            # written whole under another name, then renamed: the tasks of one cell start side
            # by side, and one must never read the netlist while another writes it
            self.netlist_file.parent.mkdir(parents=True, exist_ok=True)
            handle, partial = tempfile.mkstemp(dir=self.netlist_file.parent, suffix=".partial")
            with os.fdopen(handle, "w") as file:
                file.write(text)
            os.replace(partial, self.netlist_file)
        self.spice = spice_runner or spice.Ngspice(cache=self.build / "cache",
                                                   slots=spice.Slots(jobs, self.build / "slots"))
        self.template = resources.files("rudas").joinpath("decks/transient.sp").read_text()
        self.transients = 0
        self.report = report
        self.counter = threading.Lock()
        self.snapshots = {}
        self.snapshot_lock = threading.Lock()
        self.snapshot_locks = {}

    # nets and nodes

    def node(self, net):
        """An ngspice name of one node of a net: the port itself, or an alias inside the cell."""
        if net in self.cell.ports:
            return net
        aliases = self.cell.aliases.get(net)
        if not aliases:
            raise CharacteriseError(f"{self.cell_name}: net {net} has no node")
        return f"xdut.{aliases[0]}"

    def net_nodes(self, net):
        """Every ngspice node of a net: its port, aliases and the inner nodes of its parasitics."""
        nodes = []
        for alias in self.cell.aliases.get(net, [net]):
            if alias in self.cell.ports:
                if alias not in self.inputs and alias not in ("VDD", "VSS"):
                    nodes.append(alias)
            else:
                nodes.append(f"xdut.{alias}")
        nodes += [f"xdut.{instance}.{inner}" for instance, inner in self.cell.inner.get(net, [])]
        return nodes

    def switch_level_lines(self, state):
        """.ic at the rail on every node of every net whose switch-level value is known."""
        lines = []
        for net, value in sorted(state.values.items()):
            if value not in (0, 1) or net in self.inputs or net in ("VDD", "VSS"):
                continue
            volts = spice.format_value(self.vdd * value)
            lines += [f".ic v({node})={volts}" for node in self.net_nodes(net)]
        return lines

    def initial_lines(self, state):
        """.ic on every node at the voltage it settles to after a write cycle into the state."""
        return [f".ic v({node})={spice.format_value(volts)}" for node, volts in self.snapshot(state).items()]

    def storage_nets(self, state):
        """Loop and clock-inverter nets with a definite value in the state."""
        nets = {net for loop in self.analysis.loops for net in loop} | set(self.analysis.direct)
        return sorted(net for net in nets if state.values.get(net) in (0, 1))

    # decks

    def netlist_from(self, folder):
        """The netlist as a path from the run folder, so that a copy of the project hits the cache."""
        return os.path.relpath(self.netlist_file.resolve(), Path(folder).resolve())

    def render(self, title, folder, params, sources, loads, initial, runs):
        values = {
            "TITLE": f"{self.cell_name} {self.corner_name} {title}",
            "MODEL": self.corner["model"],
            "NETLIST": self.netlist_from(folder),
            "TEMP": self.corner["temp"],
            "ABSTOL": ABSTOL,
            "VDD": self.vdd,
            "PARAMS": "\n".join(params),
            "SOURCES": "\n".join(sources),
            "PORTS": " ".join(self.cell.ports),
            "CELL": self.cell_name,
            "LOADS": "\n".join(loads),
            "INITIAL": "\n".join(initial),
            "RUNS": "\n".join(runs),
        }
        return spice.render(self.template, values)

    def snapshot(self, state):
        """The write cycle into a state runs once; threads that ask for it meanwhile wait for it."""
        with self.snapshot_lock:
            lock = self.snapshot_locks.setdefault(id(state), threading.Lock())
        with lock:
            if id(state) not in self.snapshots:
                self.snapshots[id(state)] = snapshot.settled_voltages(self, state)
            return self.snapshots[id(state)]

    def progress(self, text):
        """One line of a long task: what just ran and the transients so far."""
        if self.report:
            text = text.removeprefix(f"{self.cell_name} ")
            self.report(f"{self.cell_name} {self.corner_name} {text}: {self.transients} transients so far")

    def count(self, transients):
        with self.counter:
            self.transients += transients

    def simulate(self, state, transients, folder, title, step=MAX_STEP):
        """Run the transients from one stored state and return one Result each."""
        if not transients:
            return []
        for transient in transients:
            if set(transient.waves) != set(self.inputs):
                raise CharacteriseError(f"{title}: waves for {sorted(transient.waves)}, "
                                        f"inputs are {self.inputs}")
            if deck.check_time(transient) <= 0:
                raise CharacteriseError(f"{title}: an input moves before the state is checked")
        values = spice.run_with_retry(
            lambda size: deck.transient_deck(self, state, transients, size, title, folder),
            step, folder, spice=self.spice, name="deck", optional=deck.optional_names(self, state, transients))
        self.count(len(transients))
        return deck.read_results(self, state, transients, values, title, folder)

    def simulate_many(self, jobs, groups):
        """groups: (state, transients, folder, title[, step]); the decks run side by side."""
        return side_by_side(jobs, [lambda group=group: self.simulate(*group) for group in groups])

    # switch-level expectations

    def after(self, state, moves):
        """Net values after a sequence of (pin, value) moves from a stable state."""
        values = state.values
        for pin, value in moves:
            values = self.analysis.machine.transition(values, pin, value, self.analysis.direct)
        for out in self.outputs:
            if values[out] not in (0, 1):
                raise CharacteriseError(f"{self.cell_name}: {out} is X after {moves} from {state.levels}")
        return values

    def ramp(self, slew):
        return slew / self.slew_fraction
