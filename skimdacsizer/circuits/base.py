"""Circuit description types"""

import json
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# Grid of every emitted size, in um
WIDTH_STEP = 0.005
LENGTHS = (0.15, 0.18, 0.25, 0.3, 0.5, 1.0, 2.0)
CAP_STEP = 0.1


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    size: str

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    size: str


@dataclass(frozen=True)
class Group:
    name: str
    kind: str
    well: str
    members: list
    pattern: str = "row"
    centre: bool = False


@dataclass
class Circuit:
    name: str
    ports: tuple
    labelled: tuple
    transistors: list
    capacitors: list
    groups: list
    stacked: tuple = ()
    sizes: dict = field(default_factory=dict)

    def device(self, name):
        for item in self.transistors + self.capacitors:
            if item.name == name:
                return item
        raise CircuitError(f"no device {name} in {self.name}")

    def nets(self):
        found = set(self.ports)
        for item in self.transistors:
            found.update(item.terminals().values())
        for item in self.capacitors:
            found.update((item.top, item.bottom))
        return sorted(found)

    def check(self):
        """Stop on a description that the netlist and the layout could not both build"""
        names = [item.name for item in self.transistors + self.capacitors]
        repeated = {name for name in names if names.count(name) > 1}
        if repeated:
            raise CircuitError(f"repeated device names: {sorted(repeated)}")

        # Place every transistor in exactly one guard-ring group
        placed = [member for group in self.groups for member in group.members]
        for item in self.transistors:
            if placed.count(item.name) != 1:
                raise CircuitError(f"{item.name} is in {placed.count(item.name)} groups, not one")
        for name in placed:
            self.device(name)

        # Match each device to its group's kind and well
        for group in self.groups:
            for name in group.members:
                item = self.device(name)
                if item.kind != group.kind:
                    raise CircuitError(f"{name} is a {item.kind} in {group.kind} group {group.name}")
                if item.b != group.well:
                    raise CircuitError(f"{name} has bulk {item.b}, group {group.name} ties {group.well}")
            if group.kind == "nfet" and group.well != "vss":
                raise CircuitError(f"nfet group {group.name} must tie the substrate to vss")

        # Every internal net needs two connections
        counts = {}
        for item in self.transistors:
            for net in item.terminals().values():
                counts[net] = counts.get(net, 0) + 1
        for item in self.capacitors:
            for net in (item.top, item.bottom):
                counts[net] = counts.get(net, 0) + 1
        for net, count in counts.items():
            if net not in self.ports and count < 2:
                raise CircuitError(f"net {net} has only one connection")
        for net in self.ports:
            if net not in counts:
                raise CircuitError(f"port {net} is not connected")

        # The channel stack names nets of the circuit, each once
        for net in self.stacked:
            if net not in counts:
                raise CircuitError(f"stacked net {net} is not in the circuit")
        if len(set(self.stacked)) != len(self.stacked):
            raise CircuitError("a net is stacked twice")
        return self

    def with_sizes(self, sizes):
        """Attach sizes and check that every key is present and on the grid"""
        for item in self.transistors:
            entry = sizes.get(item.size)
            if entry is None:
                raise CircuitError(f"no size '{item.size}' for {item.name}")
            for key in ("w", "l", "nf"):
                if key not in entry:
                    raise CircuitError(f"size '{item.size}' has no {key}")
            if abs(entry["w"] / WIDTH_STEP - round(entry["w"] / WIDTH_STEP)) > 1e-6:
                raise CircuitError(f"size '{item.size}' width {entry['w']} is off the {WIDTH_STEP} um grid")
            if entry["l"] not in LENGTHS:
                raise CircuitError(f"size '{item.size}' length {entry['l']} is not in {LENGTHS}")
            if entry["w"] < 0.42:
                raise CircuitError(f"size '{item.size}' width {entry['w']} is under 0.42 um")
            if int(entry["nf"]) != entry["nf"] or entry["nf"] < 1:
                raise CircuitError(f"size '{item.size}' needs a whole number of fingers")
        for item in self.capacitors:
            entry = sizes.get(item.size)
            if entry is None:
                raise CircuitError(f"no size '{item.size}' for {item.name}")
            for key in ("w", "l"):
                value = entry.get(key)
                if value is None:
                    raise CircuitError(f"size '{item.size}' has no {key}")
                if abs(value / CAP_STEP - round(value / CAP_STEP)) > 1e-6:
                    raise CircuitError(f"size '{item.size}' {key} {value} is off the {CAP_STEP} um grid")
        self.sizes = sizes
        return self


def load_params(path):
    """Read a parameter file and return its sizes"""
    data = json.loads(Path(path).read_text())
    if "sizes" not in data:
        raise CircuitError(f"{path} has no sizes")
    return data["sizes"]
