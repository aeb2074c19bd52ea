"""First cut of mdac_ota against its budget at one point"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from skimdacsizer import budget
from skimdacsizer.budget import BudgetError, checks, model
from skimdacsizer.tables import VDS_GRID, TableError

PARASITICS = "doc/review/parasitics.md"

# Biased devices that the levels bench prints, by their name in the circuit
BIASED = ("M4P", "M3P", "M6P", "M6R", "MB0", "MB1", "MB3", "MB7", "MB11", "MB13",
          "MT", "M1P", "M2P", "M5P", "M5RP", "MB2", "MB4", "MB5", "MB12", "MB6", "MB9", "MB10")

# Level shifters that run in triode on purpose, so they have no headroom to judge
TRIODE = ("MB5", "MB9")

# Nets whose extracted wiring joins the half circuit's nodes
WIRED = {"first": "g2p", "buffer": "cp", "out": "outp"}

# Clock nets that drive switch gates
CLOCKS = ("phi1", "phi2", "phi1b", "phi2b")

# Output levels over the swing, from vocm less to vocm plus the half swing, by count
SWING_STEPS = 70

FEMTO = 1e-15
MICRO = 1e-6


@dataclass
class Device:
    name: str
    kind: str
    length: float
    width: float
    current: float
    vds: float
    gm_id: float
    values: dict
    spice_gm_gds: float

    def total(self, column):
        """Return a per-width capacitance of the tables times the device's width, in F"""
        return self.values[f"{column}_w"] * self.width * FEMTO

    @property
    def gm(self):
        return self.gm_id * self.current

    @property
    def gds(self):
        return self.gm / self.values["gm_gds"]


@dataclass
class Evaluation:
    point: budget.Point
    devices: dict
    half: model.HalfCircuit
    loop: model.Loop
    beta: float
    ceff: float
    cout: float
    slew_first: float
    slew_second: float
    slewing_s: float
    settling_s: float
    headroom: list = field(default_factory=list)
    switches: list = field(default_factory=list)


def wiring(path=PARASITICS):
    """Return the extracted wiring capacitance of each net in F, from the parasitics review"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read the wiring of the last extraction from {path}: {error.strerror}") from None
    header = next((line for line in text.splitlines() if line.startswith("| net |")), None)
    if header is None:
        raise BudgetError(f"{path} has no table of capacitance by net")
    names = [cell.strip() for cell in header.strip("|").split("|")]
    if "wiring (fF)" not in names:
        raise BudgetError(f"{path} has no wiring column")
    column = names.index("wiring (fF)")
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) == len(names) and cells[0] not in ("net", ""):
            if set(cells[0]) <= set("-"):
                continue
            try:
                found[cells[0]] = float(cells[column]) * FEMTO
            except ValueError:
                raise BudgetError(f"{path}: wiring of {cells[0]} is not a number: {cells[column]!r}") from None
    missing = [net for net in WIRED.values() if net not in found]
    if missing:
        raise BudgetError(f"{path} gives no wiring for {', '.join(missing)}")
    return found


def biased_device(circuit, tables, point, figures, name):
    """Return one biased device with its table values at the current and drain voltage of the operating point"""
    item = circuit.device(name)
    size = circuit.sizes[item.size]
    key = name.lower()
    try:
        current, vds, ratio = (figures[f"{key}_{part}"] for part in ("id", "vds", "gm_gds"))
    except KeyError as error:
        raise BudgetError(f"the levels run at {point} printed no {error.args[0]}") from None
    width = size["w"] * size["nf"]
    device = Device(name, item.kind, size["l"], width, current, vds, math.nan, {}, ratio)
    if name in TRIODE:
        return device

    # A device squeezed below the tables' drain grid is in triode, so it keeps no table values and fails its headroom
    if vds < VDS_GRID[0]:
        return device
    table = tables.table(f"{item.kind}_01v8", point.corner, point.temperature, size["l"])
    try:
        device.gm_id = checks.gm_id_at(table, current / MICRO / width, vds)
        device.values = table.point(device.gm_id, vds)
    except (BudgetError, TableError) as error:
        raise BudgetError(f"{name} at {point}: {error}") from None
    return device


def half_circuit(circuit, devices, point, cap_corner, wires):
    """Return the small-signal half circuit of the P side from the devices' table values"""
    d = devices

    def mim(size_key):
        size = circuit.sizes[size_key]
        return budget.mim(size["w"], size["l"], cap_corner)

    def source(device):
        # Take the source as the gate's share less its drain overlap and a junction like the drain's
        return device.total("cgg") - 2 * device.total("cgd") + device.total("cdd")

    driver, replica = d["M5P"], d["M5RP"]
    c_first = (driver.total("cgg") - driver.total("cgd") + d["M2P"].total("cdd") + d["M3P"].total("cdd")
               + replica.total("cgg") + mim("sense1") + mim("refresh1") + wires[WIRED["first"]])
    c_pair = d["M1P"].total("cdd") + source(d["M2P"])
    c_buffer = source(d["M3P"]) + d["M4P"].total("cdd") + wires[WIRED["buffer"]]
    c_out = (driver.total("cdd") - driver.total("cgd") + d["M6P"].total("cdd") + mim("sense2") + mim("refresh2")
             + wires[WIRED["out"]])
    return model.HalfCircuit(
        gm1=d["M1P"].gm, gds1=d["M1P"].gds, gm2=d["M2P"].gm, gds2=d["M2P"].gds, gm3=d["M3P"].gm, gds3=d["M3P"].gds,
        gds4=d["M4P"].gds, gm5=driver.gm, gds5=driver.gds, gds6=d["M6P"].gds, c_pair=c_pair, c_first=c_first, c_buffer=c_buffer,
        c_bridge=driver.total("cgd"), c_out=c_out, cc=mim("cc"), cin=d["M1P"].total("cgg")).check()


def is_switch(item, plate_nets):
    """Tell a CMFB switch, which charges a plate that only capacitors and switches touch, from a clock inverter, which
    drives a clock net, and from the first-stage equalizer, which joins two nets of the OTA"""
    return item.g in CLOCKS and item.d in plate_nets


def plate_nets(circuit):
    """Nets that only capacitor plates and the channels of clocked transistors touch"""
    nets = {net for capacitor in circuit.capacitors for net in (capacitor.top, capacitor.bottom)}
    for item in circuit.transistors:
        nets.discard(item.g)
        if item.g not in CLOCKS:
            nets.difference_update((item.d, item.s))
    return nets


def switch_groups(circuit):
    """Return the switches of the circuit grouped by the net they pass: net, nfet sizes, pfet sizes, capacitor size"""
    plates = {}
    for capacitor in circuit.capacitors:
        for net in (capacitor.top, capacitor.bottom):
            plates.setdefault(net, set()).add(capacitor.size)
    groups, plates_only = {}, plate_nets(circuit)
    for item in circuit.transistors:
        if not is_switch(item, plates_only):
            continue
        if len(plates.get(item.d, ())) != 1:
            raise BudgetError(f"switch {item.name} does not charge exactly one capacitor size on {item.d}")
        key = (item.s, item.d)
        groups.setdefault(key, {"net": item.s, "nfet": [], "pfet": [], "capacitor": next(iter(plates[item.d]))})
        groups[key][item.kind].append(item)
    merged = {}
    for group in groups.values():
        if not group["nfet"]:
            raise BudgetError(f"the switch on {group['net']} has no nfet")
        signature = (group["net"], tuple(sorted({t.size for t in group["nfet"]})),
                     tuple(sorted({t.size for t in group["pfet"]})), group["capacitor"])
        merged.setdefault(signature, []).extend(t.name for t in group["nfet"] + group["pfet"])
    return [(net, nfets, pfets, capacitor, sorted(names)) for (net, nfets, pfets, capacitor), names in sorted(merged.items())]


def switch_resistance(circuit, switch_tables, point, level, nfets, pfets):
    """Return the on-resistance of one switch built from its nfet and, where complementary, its pfet sizes"""
    conductance = 0.0
    for kind, keys in (("nfet", nfets), ("pfet", pfets)):
        for key in keys:
            size = circuit.sizes[key]
            try:
                resistance = switch_tables.resistance(kind, point.corner, point.temperature, point.vdd, level, size["w"],
                                                      int(size["nf"]))
            except TableError as error:
                raise BudgetError(f"switch {key} at {point}: {error}") from None
            conductance += 1 / resistance
    return 1 / conductance


def judge_switches(circuit, switch_tables, point, levels, cap_corner, phase, swing):
    """Check every switched net at its level, and each complementary output switch over the whole swing"""
    results = []
    for net, nfets, pfets, capacitor, names in switch_groups(circuit):
        size = circuit.sizes[capacitor]
        capacitance = budget.mim(size["w"], size["l"], cap_corner)
        if net not in levels:
            raise BudgetError(f"the levels run at {point} printed no level of {net}")
        if pfets:
            # An output switch sees every level of the swing, so the worst one is judged
            centre = levels["vocm"]
            steps = [centre - swing + 2 * swing * index / SWING_STEPS for index in range(SWING_STEPS + 1)]
            checked = [checks.switch(switch_resistance(circuit, switch_tables, point, level, nfets, pfets), capacitance,
                                     phase, level) for level in steps]
            result = max(checked, key=lambda item: item.time_constant)
        else:
            level = levels[net]
            result = checks.switch(switch_resistance(circuit, switch_tables, point, level, nfets, pfets), capacitance,
                                   phase, level)
        results.append((net, names, result))
    return results


def judge_headroom(tables, point, devices, levels, swing):
    """Judge every biased device at its drain voltage, and the output devices at both ends of the swing"""
    results = []
    for name, device in devices.items():
        if name in TRIODE:
            continue
        if not device.values:
            results.append((name, "operating point", None))
            continue
        table = tables.table(f"{device.kind}_01v8", point.corner, point.temperature, device.length)
        results.append((name, "operating point", checks.headroom(table, device.gm_id, device.vds)))

    # Output devices with the output at each end of the swing and the same current
    ends = (("M6P", "output low", levels["vocm"] - swing), ("M5P", "output high", point.vdd - levels["vocm"] - swing))
    for name, where, vds in ends:
        device = devices[name]
        table = tables.table(f"{device.kind}_01v8", point.corner, point.temperature, device.length)
        gm_id = checks.gm_id_at(table, device.current / MICRO / device.width, vds)
        results.append((name, where, checks.headroom(table, gm_id, vds)))
    return results


def evaluate(circuit, spec, tables, switch_tables, point, figures, cap_corner, wires, swing):
    """Return the first cut's loop, slewing, headroom and switches at one point from its operating-point figures

    The switch tables hold the two supplies of the specification only, so a point at another supply passes no switch
    tables and has no switch judged.
    """
    devices = {name: biased_device(circuit, tables, point, figures, name) for name in BIASED}
    levels = {name: value for name, value in figures.items() if "_" not in name}
    half = half_circuit(circuit, devices, point, cap_corner, wires)
    stage = spec.stage
    loop = model.loop(half, stage.cs, stage.cf, stage.cload)

    # Slewing of each stage over half the differential step on each output
    beta = budget.feedback_factor(stage.cs, stage.cf, half.cin)
    ceff = budget.effective_load(stage.cload, stage.cs, stage.cf, half.cin, half.c_out)
    slew_first = devices["MT"].current / (2 * half.cc)
    slew_second = devices["M6P"].current / (ceff + half.cc)
    settling, slewing = budget.slewed_settling(loop.response, budget.STEP_V / 2, min(slew_first, slew_second))

    evaluation = Evaluation(point, devices, half, loop, beta, ceff, half.c_out, slew_first, slew_second, slewing, settling)
    evaluation.headroom = judge_headroom(tables, point, devices, levels, swing)
    if switch_tables is not None:
        evaluation.switches = judge_switches(circuit, switch_tables, point, levels, cap_corner, budget.hold_time(stage.fs),
                                             swing)
    return evaluation
