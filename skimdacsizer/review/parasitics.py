"""Parasitics review of mdac_ota"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from skimdacsizer.review import CONFIG, MIM_DENSITY, ReviewError, parse, run_folder, write

CELL = "mdac_ota"
EXTRACTED = "build/signoff/mdac_ota/netlists/mdac_ota.spice"
WORK = "build/review/parasitics"
NETS = ("g2p", "g2n", "cp", "cn", "outp", "outn", "cmfb1", "cmfb2", "tail", "inp", "inn")

# Nets that hold still at AC, so wiring to them counts as wiring to ground
QUIET = ("0", "vss", "vdd")
NEIGHBOURS = 3

# Operating point of the ac bench, whose harness holds the servos and loads
BENCH = "ac"
CORNER = "tt"
TEMPERATURE = 27
SUPPLY = 1.8
CENTRE_MV = 10.0
DUT = "xdut"

# Device models of the cell
TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Intrinsic BSIM4 charge derivatives, row terminal then column terminal, as ngspice names them
TERMINALS = "dgsb"
INTRINSIC = {(row, column): f"c{row}{column}" for row in TERMINALS for column in TERMINALS}

# Overlap and junction capacitances, each between two terminals
BRANCHES = {"cgdo": ("g", "d"), "cgso": ("g", "s"), "cgbo": ("g", "b"), "capbd": ("b", "d"), "capbs": ("b", "s")}
QUANTITIES = tuple(INTRINSIC.values()) + tuple(BRANCHES) + ("vds", "m")

# Second calculations on the driver and the compensation capacitor
CHECK_DEVICE = "M5P"
GATE_RATIO = (0.45, 0.90)
CHECK_FREQUENCY = 1e6
# The AC current of the driver's copies comes out about 1 % from the summed quantities at every terminal group, a
# gap that is not traced to its term, so the limit leaves room for it and still catches a lost or doubled term.
TERMINAL_AGREEMENT = 0.03
CHECK_MIM = "CCP"
MIM_AGREEMENT = 0.10
EPSILON_0 = 8.8541878128e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(rf"^({NUMBER})(meg|[tgkmunpfa])?f?$")
PRINTED = re.compile(rf"^(\S+) = ({NUMBER})\s*$")
PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")
MODEL_START = "model of the check device"
MODEL_END = "end of the model"


class ParasiticsError(ReviewError):
    pass


@dataclass
class Wiring:
    ground: float = 0.0
    neighbours: dict = field(default_factory=dict)

    @property
    def coupling(self):
        return sum(self.neighbours.values())

    @property
    def total(self):
        return self.ground + self.coupling


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    rest: str

    @property
    def probe(self):
        if self.model == MIM:
            return f"c.{DUT}.x{self.name.lower()}.c1"
        return f"m.{DUT}.x{self.name.lower()}.m{self.model}"

    def size(self, key):
        sizes = {name.lower(): text.strip("'") for name, text in PARAMETER.findall(self.rest)}
        if key not in sizes:
            raise ParasiticsError(f"{self.name} has no {key}")
        return value(sizes[key])


def value(text):
    """Return a SPICE number with its scale suffix as a float"""
    found = VALUE.match(text.strip().lower())
    if not found:
        raise ParasiticsError(f"not a number: {text}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def spice_lines(path):
    """Return the lines of a SPICE file with continuations joined and comments dropped"""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"no netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ParasiticsError(f"{path} starts with a continuation: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net_of(node):
    """Return the net of an extracted node, named NET or NET__suffix"""
    return node.lower().split("__", 1)[0]


def wiring(path, nets):
    """Sum every capacitor of an extracted netlist with one end on each net, to quiet nets and to each other net"""
    found = {net: Wiring() for net in nets}
    touched = set()
    for line in spice_lines(path):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ParasiticsError(f"unparsed capacitor in {path}: {line}")
        farads = value(fields[3])
        if farads < 0:
            raise ParasiticsError(f"negative capacitor in {path}: {line}")
        first, second = net_of(fields[1]), net_of(fields[2])
        touched.update((first, second))

        # Skip a capacitor with both ends on the same net
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net not in found:
                continue
            if other in QUIET:
                found[net].ground += farads
            else:
                found[net].neighbours[other] = found[net].neighbours.get(other, 0.0) + farads
    for net, entry in found.items():
        if net not in touched or entry.total <= 0:
            raise ParasiticsError(f"no capacitor of {path} has an end on net {net}")
    return found


def largest_neighbours(entry, count=NEIGHBOURS):
    """Return the nets with the most coupling to one net, largest first"""
    return sorted(entry.neighbours.items(), key=lambda item: (-item[1], item[0]))[:count]


def cell_devices(path, cell=CELL):
    """Return the ports and the transistors and MIM capacitors of one cell of a flat SPICE file"""
    ports, devices, inside = None, [], False
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside:
                ports = tuple(word.lower() for word in words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] != "x":
            raise ParasiticsError(f"{cell} holds an element that is not a device: {line}")
        models = [index for index, word in enumerate(words) if word.lower() in TRANSISTORS + (MIM,)]
        if len(models) != 1:
            raise ParasiticsError(f"no known device model in: {line}")
        model = words[models[0]].lower()
        nodes = tuple(word.lower() for word in words[1:models[0]])
        if len(nodes) != (2 if model == MIM else 4):
            raise ParasiticsError(f"{words[0]} has {len(nodes)} terminals for {model}")
        devices.append(Device(words[0][1:], model, nodes, line.split(None, models[0])[-1]))
    if ports is None or not devices:
        raise ParasiticsError(f"no devices of {cell} in {path}")
    return ports, devices


def find_device(devices, name):
    for device in devices:
        if device.name.lower() == name.lower():
            return device
    raise ParasiticsError(f"no device {name} in the schematic")


def terminal_groups(device):
    """Return the terminal letters of a transistor grouped by the node they share, in terminal order"""
    groups = {}
    for letter, node in zip(TERMINALS, device.nodes):
        groups[node] = groups.get(node, "") + letter
    return groups


def transistor_capacitance(values, terminals):
    """Return the capacitance of a set of transistor terminals to the other terminals, from ngspice's quantities

    The intrinsic matrix holds signed derivatives of each terminal's charge, so the terms over the set add up to the
    set's own capacitance. ngspice gives that matrix in the device's internal orientation, which swaps drain and source
    when vds is negative, while its overlap and junction capacitances keep the drawn terminals.
    """
    if not terminals:
        return 0.0
    for name in QUANTITIES:
        if name not in values:
            raise ParasiticsError(f"no {name} among the device quantities")
    if values["m"] != 1:
        raise ParasiticsError(f"a device with m={values['m']:g} is not summed")
    internal = {"d": "s", "s": "d"} if values["vds"] < 0 else {}
    letters = {internal.get(letter, letter) for letter in terminals}
    total = sum(values[INTRINSIC[row, column]] for row in letters for column in letters)
    for name, (first, second) in BRANCHES.items():
        if (first in terminals) != (second in terminals):
            total += values[name]
    return total


def bench_node(node, ports, instance):
    """Return the bench's name of a node of the cell"""
    if node in ports:
        return instance[ports.index(node)]
    return f"{DUT}.{node}"


def dut_instance(lines, ports):
    """Return the bench nodes on the cell's ports, in port order"""
    for line in lines:
        words = line.lower().split()
        if words and words[0] == DUT:
            if len(words) != len(ports) + 2 or words[-1] != CELL:
                raise ParasiticsError(f"{DUT} does not instance {CELL} on its {len(ports)} ports: {line}")
            return tuple(words[1:-1])
    raise ParasiticsError(f"the bench has no {DUT}")


def operating_point_control(devices, nets, check, nodes):
    """Return the control block that prints the operating point and every quantity that the review sums"""
    lines = [".control", "op",
             "let vod_mv = 1000*(v(outp)-v(outn))",
             "let vicm_mv = 1000*(0.5*(v(inp)+v(inn)) - v(vcmi))",
             "print vod_mv vicm_mv"]
    for device in devices:
        if not set(device.nodes) & set(nets) and device is not check:
            continue
        if device.model == MIM:
            lines.append(f"print @{device.probe}[capacitance]")
        else:
            lines += [f"print @{device.probe}[{name}]" for name in QUANTITIES + ("vdsat",)]

    # Print the check device's terminal voltages and its model's oxide
    for index, node in enumerate(nodes):
        lines += [f"let check_node_{index} = v({node})", f"print check_node_{index}"]
    lines += [f"echo {MODEL_START}", f"showmod {check.probe} : toxe epsrox", f"echo {MODEL_END}", ".endc", ".end"]
    return lines


def terminal_check_deck(device, voltages):
    """Return the lines that copy one transistor once for each terminal group, with that group alone driven at AC"""
    lines, measures = [], []
    for group, terminals in terminal_groups(device).items():
        nodes = [f"check_{terminals}_{node}" for node in device.nodes]
        driven = f"check_{terminals}_{group}"
        biases = {}
        for node, voltage in zip(nodes, voltages):
            biases.setdefault(node, voltage)
        for node, voltage in biases.items():
            lines.append(f"v{node} {node} 0 dc {voltage:.9g}{' ac 1' if node == driven else ''}")
        lines.append(f"xcheck_{terminals} {' '.join(nodes)} {device.rest}")
        measures += [f"let check_{terminals} = -imag(i(v{driven}))/(2*pi*{CHECK_FREQUENCY:g})", f"print check_{terminals}"]
    return lines + [".control", f"ac lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}"] + measures + [".endc", ".end"]


def printed_values(text):
    """Return the values that ngspice printed as "name = number", failing on any error that it reported"""
    values = {}
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "is not available" in line:
            raise ParasiticsError(f"ngspice reported: {line.strip()}")
        found = PRINTED.match(line.strip())
        if found:
            values[found[1].lower()] = float(found[2])
    return values


def model_values(text):
    """Return toxe and epsrox from the showmod table between the two echo lines"""
    if MODEL_START not in text or MODEL_END not in text:
        raise ParasiticsError("ngspice printed no model table for the check device")
    block = text.split(MODEL_START, 1)[1].split(MODEL_END, 1)[0]
    values = {}
    for line in block.splitlines():
        found = re.match(rf"^\s*(toxe|epsrox)\s+({NUMBER})\s*$", line)
        if found:
            values[found[1]] = float(found[2])
    if set(values) != {"toxe", "epsrox"}:
        raise ParasiticsError("ngspice printed no toxe and epsrox for the check device")
    return values


def printed(values, name):
    if name not in values:
        raise ParasiticsError(f"ngspice printed no {name}")
    return values[name]


def quantities(values, device, names=QUANTITIES):
    """Return the printed quantities of one device, failing on any that is missing"""
    return {name: printed(values, f"@{device.probe}[{name}]") for name in names}


def device_capacitance(devices, values, net):
    """Return the transistor and MIM capacitance on a net at the operating point, in F"""
    transistors = mim = 0.0
    for device in devices:
        if net not in device.nodes:
            continue
        if device.model == MIM:
            # Count a MIM with one plate on the net
            if device.nodes.count(net) == 1:
                mim += quantities(values, device, ("capacitance",))["capacitance"]
        else:
            terminals = "".join(letter for letter, node in zip(TERMINALS, device.nodes) if node == net)
            transistors += transistor_capacitance(quantities(values, device), terminals)
    if transistors + mim <= 0:
        raise ParasiticsError(f"no device capacitance on net {net}")
    return transistors, mim


def highest_ratio(rows):
    """Return the row with the greatest wiring to device ratio, its last item"""
    if not rows:
        raise ParasiticsError("no nets to pick the highest ratio from")
    return max(rows, key=lambda row: row[-1])


def oxide_capacitance(toxe, epsrox, width_um, length_um):
    """Return Cox W L in F"""
    if min(toxe, epsrox, width_um, length_um) <= 0:
        raise ParasiticsError("Cox W L needs a positive toxe, epsrox, W and L")
    return epsrox * EPSILON_0 / toxe * width_um * length_um * 1e-12


def gate_check(cgg, oxide):
    """Return cgg over Cox W L and whether it lies where a saturated gate's should"""
    ratio = cgg / oxide
    return ratio, GATE_RATIO[0] <= ratio <= GATE_RATIO[1]


def terminal_check(summed, measured):
    """Return the summed quantities' difference from the AC current as a fraction and whether it is inside the limit"""
    if measured <= 0:
        raise ParasiticsError(f"the AC current gives {measured:.3g} F, not a positive capacitance")
    difference = abs(summed - measured) / measured
    return difference, difference <= TERMINAL_AGREEMENT


def mim_check(capacitance, width_um, length_um, corner=CORNER):
    """Return the MIM's simulated capacitance over its plate area at the corner's density and whether they agree"""
    expected = width_um * length_um * MIM_DENSITY[corner]
    if expected <= 0:
        raise ParasiticsError("the MIM check needs a positive plate area")
    ratio = capacitance / expected
    return ratio, abs(ratio - 1) <= MIM_AGREEMENT


def centred(values):
    """Fail unless the outputs and inputs sit where the ac bench wants them at the operating point"""
    for name in ("vod_mv", "vicm_mv"):
        if abs(printed(values, name)) > CENTRE_MV:
            raise ParasiticsError(f"{name} = {values[name]:.3g} at the operating point, over {CENTRE_MV:g} mV")


def kit_init(lines):
    """Return the kit's ngspice init file, beside the model files that the bench includes"""
    for line in lines:
        found = re.match(r"^\.include\s+(\S+/libs\.tech/combined)/", line.strip(), re.IGNORECASE)
        if found:
            init = Path(found[1]) / "spinit"
            if not init.is_file():
                raise ParasiticsError(f"no kit init file {init}")
            return init
    raise ParasiticsError("the bench includes no kit model files")


def ngspice(folder, name, lines, environment):
    """Write a deck into a run folder, run it there and return its output"""
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    print(f"review: ngspice -b {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    deck.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ParasiticsError(f"ngspice failed on {deck}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout + result.stderr


def simulate(work):
    """Run the ac bench on the schematic, then the review's decks on its models, harness and cell"""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", "-j", "1", "--out", str(work), "--corner", CORNER,
               "--at", f"temp={TEMPERATURE}", "--at", f"vdd={SUPPLY}"]
    print("review: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise ParasiticsError(f"signoff sim failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    runs = parse(result.stdout, BENCH)
    if len(runs) != 1:
        raise ParasiticsError(f"{len(runs)} runs of {BENCH}, expected one")
    folder = run_folder(work, BENCH, runs[0]["point"])
    if not (folder / "run.sp").is_file():
        raise ParasiticsError(f"no run.sp in {folder}")

    # Keep the bench's title, models, harness and cell, and replace its analyses
    lines = (folder / "run.sp").read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise ParasiticsError(f"{folder / 'run.sp'} has no control block")
    circuit = lines[1:starts[0]]

    # Give ngspice the kit's init file, whose compatibility mode the bench's run had
    (folder / ".spiceinit").write_text(kit_init(circuit).read_text())
    ports, devices = cell_devices(folder / "cells.spice")
    instance = dut_instance(circuit, ports)
    check = find_device(devices, CHECK_DEVICE)
    nodes = [bench_node(node, ports, instance) for node in check.nodes]
    output = ngspice(folder, "parasitics.sp", ["* mdac_ota device capacitances at the ac bench's operating point"]
                     + circuit + operating_point_control(devices, NETS, check, nodes), environment)
    values = printed_values(output)
    centred(values)
    values.update(model_values(output))

    # Drive each terminal group of the check device alone at its operating point
    voltages = [printed(values, f"check_node_{index}") for index in range(len(check.nodes))]
    check_output = ngspice(folder, "terminals.sp", [f"* {check.name} terminal capacitances at 1 MHz"] + circuit
                           + terminal_check_deck(check, voltages), environment)
    values.update(printed_values(check_output))
    return devices, values, " ".join(command), folder


def femto(farads):
    return f"{farads * 1e15:.1f}"


def review(extracted, work, out):
    """Return the lines of the review"""
    found = wiring(extracted, NETS)
    devices, values, command, folder = simulate(work)

    # Driver's gate against Cox W L, which needs the driver in saturation
    check = find_device(devices, CHECK_DEVICE)
    check_values = quantities(values, check, QUANTITIES + ("vdsat",))
    if check_values["vds"] <= check_values["vdsat"]:
        raise ParasiticsError(f"{CHECK_DEVICE} is not in saturation, so its gate check does not hold")
    width, length = check.size("w"), check.size("l")
    oxide = oxide_capacitance(values["toxe"], values["epsrox"], width, length)
    gate_ratio, gate_passed = gate_check(check_values["cgg"], oxide)
    if not gate_passed:
        raise ParasiticsError(f"{CHECK_DEVICE} cgg is {gate_ratio:.3f} of Cox W L, outside {GATE_RATIO}")

    # Driver's terminal groups against the AC current
    checks = []
    for group, terminals in terminal_groups(check).items():
        summed = transistor_capacitance(check_values, terminals)
        measured = printed(values, f"check_{terminals}")
        difference, agreed = terminal_check(summed, measured)
        if not agreed:
            raise ParasiticsError(f"{CHECK_DEVICE} terminals {terminals} sum to {femto(summed)} fF, "
                                  f"the AC current gives {femto(measured)} fF")
        checks.append(f"| {', '.join(terminals)} | {group} | {femto(summed)} | {femto(measured)} | {difference * 100:.2f} % |")

    # Compensation capacitor against its plate area
    mim = find_device(devices, CHECK_MIM)
    mim_value = quantities(values, mim, ("capacitance",))["capacitance"]
    mim_ratio, mim_passed = mim_check(mim_value, mim.size("w"), mim.size("l"))
    if not mim_passed:
        raise ParasiticsError(f"{CHECK_MIM} simulates at {mim_ratio:.3f} of its plate area at {CORNER} density")

    # Rows of the table, one a net
    rows = []
    for net in NETS:
        entry = found[net]
        transistors, capacitors = device_capacitance(devices, values, net)
        rows.append((net, entry, transistors, capacitors, entry.total / (transistors + capacitors)))
    highest = highest_ratio(rows)

    lines = [f"Generated by `python -m skimdacsizer.review.parasitics --out {out}` (make review-parasitics). "
             "Do not edit.", "",
             "# Wiring and device capacitance of the OTA's nets", "",
             "Each net of the OTA is listed with the wiring capacitance that the layout adds to it and the device "
             "capacitance that the schematic already has on it. Where the ratio of the two is high, the wiring moves "
             "that net's pole the most, so that is where you look first for lost phase margin.", "",
             "## Runs", "",
             f"`signoff run {CONFIG} --only pex` writes the extracted netlist {extracted} from the layout. "
             f"`{command}` runs the ac bench on the schematic at {CORNER}, {TEMPERATURE} C, {SUPPLY} V, and "
             f"parasitics.sp in {folder} repeats that bench's operating point, in its harness and with phase 2 on, "
             "and prints ngspice's BSIM4 quantities of every transistor on the listed nets. It runs with the kit's "
             "ngspice init file, as the bench does.", "",
             "The wiring of a net counts every capacitor of the extracted netlist with one end on a node of the net "
             "(NET or NET__suffix). A capacitor to 0, vss or vdd is wiring to ground, any other is coupling to the net "
             "at its far end, and one with both ends on the net is left out.", "",
             "The device capacitance of a transistor takes the intrinsic charge derivatives among its terminals on the "
             "net (cgg for a gate alone, cdd for a drain alone, css for a source alone). It adds the overlap "
             "capacitances cgdo, cgso and cgbo and the junction capacitances capbd and capbs that lie between a "
             "terminal on the net and one off it. A MIM capacitor with one plate on the net adds its simulated value. "
             "The bench's loads are not counted.", "",
             "## Capacitance by net", "",
             "| net | wiring to ground (fF) | coupling (fF) | largest coupling, by net (fF) | wiring (fF) | "
             "transistors (fF) | MIM (fF) | device (fF) | wiring / device |",
             "|---|---|---|---|---|---|---|---|---|"]
    for net, entry, transistors, capacitors, ratio in rows:
        neighbours = ", ".join(f"{other} {femto(farads)}" for other, farads in largest_neighbours(entry)) or "none"
        lines.append(f"| {net} | {femto(entry.ground)} | {femto(entry.coupling)} | {neighbours} | {femto(entry.total)} | "
                     f"{femto(transistors)} | {femto(capacitors)} | {femto(transistors + capacitors)} | {ratio:.3f} |")
    lines += ["", f"The highest ratio is {highest[4]:.3f}, on {highest[0]}.", "",
              "## Second calculations", "",
              f"The intrinsic gate capacitance cgg of {CHECK_DEVICE} (W = {width:g} um, L = {length:g} um, in "
              f"saturation) is {femto(check_values['cgg'])} fF. Cox W L from the model's toxe of "
              f"{values['toxe'] * 1e9:.3g} nm is {femto(oxide)} fF, so cgg is {gate_ratio:.3f} of it. A saturated gate "
              f"must lie between {GATE_RATIO[0]:g} and {GATE_RATIO[1]:g}.", "",
              f"terminals.sp copies {CHECK_DEVICE} once for each group of terminals that share a node, holds every "
              "terminal at its operating-point voltage and drives the group alone with 1 V at "
              f"{CHECK_FREQUENCY / 1e6:g} MHz. The capacitance is the imaginary part of the group's current over "
              f"omega, and it must agree with the summed quantities within {TERMINAL_AGREEMENT * 100:g} %.", "",
              "| terminals | node | summed quantities (fF) | AC current (fF) | difference |", "|---|---|---|---|---|",
              *checks, "",
              f"{CHECK_MIM} simulates at {femto(mim_value)} fF, which is {mim_ratio:.3f} of its {mim.size('w'):g} um by "
              f"{mim.size('l'):g} um plate at {MIM_DENSITY[CORNER] * 1e15:g} fF/um2. The two must agree within "
              f"{MIM_AGREEMENT * 100:.0f} %.", "",
              "The unit tests hold the wiring sums to a hand count of a small netlist.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="put each net's extracted wiring capacitance beside its device capacitance")
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write(args.out, review(args.extracted, args.work, args.out))
    except ReviewError as error:
        print(f"review: {error}", file=sys.stderr)
        return 2
    print("review parasitics: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
