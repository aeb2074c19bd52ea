"""Bench runs from the schematic's operating point"""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

SCHEMATIC = "build/netlist/{cell}.spice"
OPS_FILE = "start_ops.txt"
START_FILE = "start.spice"

# Relative tolerance of a state parameter's match
MATCH_TOLERANCE = 1e-6

# How far the last point of a start form's transient may lie from the instant it names
TRANSIENT_END_TOLERANCE = 1e-12

# The two kinds of start: an operating point, given as .nodeset, and a transient state, given as .ic
KINDS = {"op": ("state", "start_state", "nodeset"), "tran": ("transient state", "start_tran_state", "ic")}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")
STATE_LINE = re.compile(r"^start: state((?: \w+=\S+)+)$")
TRANSIENT_LINE = re.compile(rf"^start: transient (\S+) at=({NUMBER})$")
KEY_LINE = re.compile(r"^\* key:((?: \w+=\S*)+)$")
STATE_COMMENT = re.compile(r"^\* (state|transient state) (\d+):((?: \w+=\S+)+)$")
START_LINE = re.compile(r"^\.(nodeset|ic) v\(([^()\s]+)\)=\{(.*)\}$")
SETTING_LINE = re.compile(r"^\.param (\w+)=\{(start_state == .*)\}$")
SETTINGS_MARK = "start: parameters"
CHOICE = re.compile(rf"^(start_state|start_tran_state) == (\d+) \? ({NUMBER}) : ")
COUNT_MARK = re.compile(r"^bench: counts after (.+)$")
TOTAL_ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$")
TRANSIENT_ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$")
RESET_LINE = re.compile(r"^Reset re-loads circuit")

# ngspice's words when KLU refuses a start on a net that no device touches
KLU_REFUSAL = re.compile(r"KLU mode cannot create a new element")

# Elements that stamp a conductance on their nodes, and how many of their words are nodes
# Sources and inductors stamp only branch entries, so a net that only they touch has no diagonal element, and KLU
# refuses a start there.
DEVICE_NODES = {"r": 2, "c": 2, "d": 2, "m": 4, "q": 3, "j": 3, "w": 2}
BRANCH_NODES = {"v": 2, "i": 2, "b": 2, "e": 2, "g": 2, "f": 2, "h": 2, "l": 2}


class StartError(RuntimeError):
    """The start is missing, garbled or not this run's, or a run could not be done"""


class NoSolution(RuntimeError):
    """The schematic has no operating point at this point, so the bench gives no figure"""


@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    process: str
    temp: float
    vdd: float
    seed: int

    @classmethod
    def from_environment(cls, bench, environment):
        try:
            return cls(bench, environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                       float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"]),
                       int(environment.get("SIGNOFF_SEED") or 0))
        except KeyError as error:
            raise StartError(f"{error.args[0]} is not set; run the bench through signoff") from None
        except ValueError as error:
            raise StartError(f"a point variable is not a number: {error}") from None

    def key(self):
        return {"bench": self.bench, "corner": self.corner, "process": self.process,
                "temp": f"{self.temp:g}", "vdd": f"{self.vdd:g}", "seed": str(self.seed)}


@dataclass
class Start:
    """Node voltages of the schematic, one set for each DC state of a run and one for each transient state

    states and values hold the operating points, tran_states and tran_values the states of the schematic's transient
    at the instant where the extracted run begins. settings holds, for each operating point, the deck parameters that
    the start form measured on the schematic for the run from it (none, or the same names at every operating point).
    """

    key: dict
    states: list = field(default_factory=list)
    values: list = field(default_factory=list)
    settings: list = field(default_factory=list)
    tran_states: list = field(default_factory=list)
    tran_values: list = field(default_factory=list)

    def kind(self, kind):
        return (self.states, self.values) if kind == "op" else (self.tran_states, self.tran_values)

    def state_number(self, state, kind="op"):
        for number, known in enumerate(self.kind(kind)[0], 1):
            if same_state(known, state):
                return number
        return 0


@dataclass
class Block:
    """One state of the start form: its parameters, the voltages of its nets, whether it was solved, its kind, and
    the deck parameters that it measured for the run (after a line 'start: parameters')"""

    state: dict
    volts: dict
    solved: bool = True
    kind: str = "op"
    settings: dict = field(default_factory=dict)
    reading_settings: bool = False


def same_state(first, second):
    if set(first) != set(second):
        return False
    return all(abs(first[name] - second[name]) <= MATCH_TOLERANCE * max(1.0, abs(first[name])) for name in first)


def show_state(state):
    return " ".join(f"{name}={value:g}" for name, value in state.items())


# Netlist reading

def logical_lines(text):
    """Lines with continuations joined and comments removed"""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def with_includes(path, root, seen=()):
    """The lines of a deck with the project's .include files read in"""
    path = Path(path)
    if path in seen:
        raise StartError(f"{path} includes itself")
    lines = []
    for line in logical_lines(path.read_text()):
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = Path(match[1])
        found = next((place for place in (path.parent / name, Path(root) / name) if place.is_file()), None)
        if found is None:
            raise StartError(f"{path}: the included file {name} does not exist")
        lines += with_includes(found, root, (*seen, path))
    return lines


def element_nodes(line):
    """(nodes with a conductance, other nodes) of one element line"""
    words = line.split()
    letter = words[0][0].lower()
    plain = []
    for word in words[1:]:
        if re.search(r"[=({'\"]", word):
            break
        plain.append(word)
    if letter == "x":
        if len(plain) < 2:
            raise StartError(f"the subcircuit line '{line}' names no nodes")
        return plain[:-1], []
    if letter == "s":
        return plain[:2], plain[2:4]
    if letter in DEVICE_NODES:
        return plain[:DEVICE_NODES[letter]], []
    if letter in BRANCH_NODES:
        return [], plain[:BRANCH_NODES[letter]]
    raise StartError(f"the element '{words[0]}' is of a kind that the start does not know")


def top_level(lines):
    """Element lines outside subcircuits and the control section"""
    depth, control = 0, False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and word[0].isalpha():
            yield line


def bench_nets(lines):
    """Top-level nets with a conductance; nets driven only by sources or inductors are left out"""
    touched = set()
    for line in top_level(lines):
        devices, _ = element_nodes(line)
        touched.update(node.lower() for node in devices)
    touched.discard("0")
    touched.discard("gnd")
    return touched


def cell_instance(lines, cell):
    """Instance name and nodes of the cell in a deck"""
    found = []
    for line in top_level(lines):
        if line[0].lower() == "x":
            nodes, _ = element_nodes(line)
            words = line.split()
            if words[len(nodes) + 1].lower() == cell.lower():
                found.append((words[0].lower(), nodes))
    if len(found) != 1:
        raise StartError(f"the deck instantiates {cell} {len(found)} times, and the start needs exactly one")
    return found[0]


def subcircuit_nets(text, cell):
    """(ports, every node) of one subcircuit in a netlist"""
    lines = logical_lines(text)
    ports, nodes, inside = None, set(), False
    for line in lines:
        words = line.split()
        word = words[0].lower()
        if word == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [name.lower() for name in words[2:] if "=" not in name]
            inside = True
        elif word == ".ends" and inside:
            inside = False
        elif inside and word[0].isalpha():
            devices, sources = element_nodes(line)
            nodes.update(node.lower() for node in devices + sources)
    if ports is None:
        raise StartError(f"the netlist holds no subcircuit {cell}")
    return ports, nodes


def start_nets(deck_lines, schematic_text, run_text, cell):
    """Names of the nets that the start sets: the bench's, and the cell's that both netlists have"""
    instance, _ = cell_instance(deck_lines, cell)
    ports, schematic_nodes = subcircuit_nets(schematic_text, cell)
    _, run_nodes = subcircuit_nets(run_text, cell)
    inner = sorted(f"{instance}.{net}" for net in (schematic_nodes & run_nodes) - set(ports) - {"0", "gnd"})
    return sorted(bench_nets(deck_lines)) + inner


# Operating points of the schematic

def read_raw(path):
    """{name: value} at the last point of an ASCII raw file, with the time of that point"""
    path = Path(path)
    if not path.is_file():
        raise StartError(f"the transient state {path.name} does not exist")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise StartError(f"{path.name} is not an ASCII raw file with its variables and values") from None
    if count < 1:
        raise StartError(f"{path.name} names no variable")
    names = []
    for line in lines[first:first + count]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise StartError(f"{path.name}: the variable line '{line.strip()}' is not an index, a name and a type")
        names.append(words[1].lower())
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] == str(len(numbers) // count) and len(numbers) % count == 0:
            words = words[1:]
        if len(words) != 1:
            raise StartError(f"{path.name}: the value line '{line.strip()}' is garbled")
        try:
            numbers.append(float(words[0]))
        except ValueError:
            raise StartError(f"{path.name}: the value '{words[0]}' is no number") from None
    if points < 1 or len(numbers) != count * points or names[0] != "time":
        raise StartError(f"{path.name} holds {len(numbers)} values, not {count} variables at {points} points from time")
    last = dict(zip(names, numbers[-count:]))
    volts = {}
    for name, value in last.items():
        if match := re.match(r"^v\(([^()]+)\)$", name):
            volts[match[1]] = value
        elif re.match(r"^[^()]+$", name) and name != "time":
            volts[name] = value
    return last["time"], volts


def read_ops(text, folder="."):
    """[Block] from the start form's file, with each transient state read from the raw file that it names"""
    blocks = []
    for number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line:
            continue
        if match := STATE_LINE.match(line):
            state = {}
            for pair in match[1].split():
                name, _, value = pair.partition("=")
                try:
                    state[name.lower()] = float(value)
                except ValueError:
                    raise StartError(f"{OPS_FILE} line {number}: the state value '{pair}' is no number") from None
            blocks.append(Block(state, {}))
        elif line == "start: failed":
            if not blocks:
                raise StartError(f"{OPS_FILE} line {number}: a failure before any state")
            blocks[-1].solved = False
        elif line == SETTINGS_MARK:
            if not blocks or blocks[-1].kind != "op" or not blocks[-1].volts or blocks[-1].reading_settings:
                raise StartError(f"{OPS_FILE} line {number}: parameters that follow no operating point")
            blocks[-1].reading_settings = True
        elif match := TRANSIENT_LINE.match(line):
            if not blocks or blocks[-1].volts or blocks[-1].kind != "op":
                raise StartError(f"{OPS_FILE} line {number}: a transient state that follows no bare state")
            reached, volts = read_raw(Path(folder) / match[1])
            wanted = float(match[2])
            if abs(reached - wanted) > TRANSIENT_END_TOLERANCE:
                raise StartError(f"{match[1]} ends at {reached:g} s, not at {wanted:g} s where the run begins")
            blocks[-1].kind = "tran"
            blocks[-1].volts = volts
        elif match := VALUE_LINE.match(line):
            if not blocks:
                raise StartError(f"{OPS_FILE} line {number}: a value before any state")
            if blocks[-1].kind != "op":
                raise StartError(f"{OPS_FILE} line {number}: a value after a transient state")
            if blocks[-1].reading_settings:
                blocks[-1].settings[match[1].lower()] = float(match[2])
            else:
                blocks[-1].volts[match[1].lower()] = float(match[2])
        else:
            raise StartError(f"{OPS_FILE} line {number}: '{line[:80]}' is neither a state nor a value")
    if not blocks:
        raise StartError(f"{OPS_FILE} holds no state")
    return blocks


def start_from_ops(point, blocks, nets):
    """The start of one point from the schematic's operating points and transient states"""
    start = Start(point.key())
    for block in blocks:
        if not block.solved:
            what = "operating point" if block.kind == "op" else "transient"
            raise NoSolution(f"the schematic has no {what} at {show_state(block.state)}")
        states, values = start.kind(block.kind)
        if start.state_number(block.state, block.kind):
            continue
        missing = [net for net in nets if net not in block.volts]
        if missing:
            what = "operating point" if block.kind == "op" else "transient state"
            raise StartError(f"the schematic's {what} at {show_state(block.state)} lacks {len(missing)} nets, "
                             f"first {missing[0]}")
        states.append(block.state)
        values.append({net: block.volts[net] for net in nets})
        if block.kind == "op":
            if block.reading_settings and not block.settings:
                raise StartError(f"the schematic's operating point at {show_state(block.state)} has an empty parameter list")
            if start.settings and set(block.settings) != set(start.settings[0]):
                raise StartError(f"the schematic's operating point at {show_state(block.state)} gives the parameters "
                                 f"{sorted(block.settings)}, and the first gives {sorted(start.settings[0])}")
            start.settings.append(dict(block.settings))
    return start


# Start file

def state_condition(state):
    parts = [f"abs({name}-({value!r})) <= {MATCH_TOLERANCE * max(1.0, abs(value))!r}" for name, value in state.items()]
    return " && ".join(parts) or "1"


def write_start(start):
    lines = ["* Start from the schematic's operating point, written by skimdacsizer.start for one run",
             "* key: " + " ".join(f"{name}={value}" for name, value in start.key.items())]
    body = [".param start_given=1"]
    for kind, (label, selector, card) in KINDS.items():
        states, values = start.kind(kind)
        if not states:
            continue
        lines += [f"* {label} {number}: " + " ".join(f"{name}={value!r}" for name, value in state.items())
                  for number, state in enumerate(states, 1)]
        choice = " : ".join(f"{state_condition(state)} ? {number}" for number, state in enumerate(states, 1))
        body.append(f".param {selector}={{{choice} : 0}}")
        for net in values[0]:
            picks = "".join(f"{selector} == {number} ? {volts[net]!r} : " for number, volts in enumerate(values, 1))
            body.append(f".{card} v({net})={{{picks}0}}")
    if start.settings and start.settings[0]:
        for name in start.settings[0]:
            picks = "".join(f"start_state == {number} ? {settings[name]!r} : "
                            for number, settings in enumerate(start.settings, 1))
            body.append(f".param {name}={{{picks}0}}")
    return "\n".join(lines + body) + "\n"


def read_start(text):
    """Parse a start file, failing on any line it does not know"""
    key, states, values, settings = None, {"op": {}, "tran": {}}, {"op": {}, "tran": {}}, {}
    kind_of_label = {label: kind for kind, (label, _, _) in KINDS.items()}
    kind_of_card = {card: kind for kind, (_, _, card) in KINDS.items()}
    kind_of_selector = {selector: kind for kind, (_, selector, _) in KINDS.items()}
    for number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("* Start from"):
            continue
        if match := KEY_LINE.match(line):
            key = dict(pair.split("=", 1) for pair in match[1].split())
        elif match := STATE_COMMENT.match(line):
            state = {}
            for pair in match[3].split():
                name, _, value = pair.partition("=")
                try:
                    state[name] = float(value)
                except ValueError:
                    raise StartError(f"start line {number}: the state value '{pair}' is no number") from None
            states[kind_of_label[match[1]]][int(match[2])] = state
        elif line == ".param start_given=1" or re.match(r"^\.param (start_state|start_tran_state)=", line):
            continue
        elif match := SETTING_LINE.match(line):
            name, rest, picked = match[1], match[2], {}
            while choice := CHOICE.match(rest):
                if choice[1] != "start_state":
                    raise StartError(f"start line {number}: the parameter {name} picks by {choice[1]}")
                picked[int(choice[2])] = float(choice[3])
                rest = rest[choice.end():]
            if rest != "0" or not picked:
                raise StartError(f"start line {number}: the value of the parameter {name} is garbled")
            settings[name] = picked
        elif match := START_LINE.match(line):
            kind, net, rest = kind_of_card[match[1]], match[2], match[3]
            picked = {}
            while choice := CHOICE.match(rest):
                if kind_of_selector[choice[1]] != kind:
                    raise StartError(f"start line {number}: .{match[1]} of {net} picks by {choice[1]}")
                picked[int(choice[2])] = float(choice[3])
                rest = rest[choice.end():]
            if rest != "0" or not picked:
                raise StartError(f"start line {number}: the value of {net} is garbled")
            values[kind][net] = picked
        else:
            raise StartError(f"start line {number}: '{line[:80]}' is not a line of a start")
    if key is None:
        raise StartError("the start has no key line")
    if not states["op"] and not states["tran"]:
        raise StartError("the start holds no state")
    start = Start(key)
    for kind in KINDS:
        numbered = states[kind]
        if sorted(numbered) != list(range(1, len(numbered) + 1)):
            raise StartError(f"the start's {KINDS[kind][0]}s are not numbered 1 to N")
        kind_states, kind_values = start.kind(kind)
        kind_states += [numbered[number] for number in sorted(numbered)]
        kind_values += [{} for _ in numbered]
        for net, picked in values[kind].items():
            if sorted(picked) != sorted(numbered):
                raise StartError(f"the start gives {net} for {KINDS[kind][0]}s {sorted(picked)}, not {sorted(numbered)}")
            for state_number, volts in picked.items():
                kind_values[state_number - 1][net] = volts
    if settings:
        numbered = sorted(states["op"])
        start.settings = [{} for _ in numbered]
        for name, picked in settings.items():
            if sorted(picked) != numbered:
                raise StartError(f"the start gives the parameter {name} for operating points {sorted(picked)}, "
                                 f"not {numbered}")
            for state_number, value in picked.items():
                start.settings[state_number - 1][name] = value
    return start


def check_start(start, point, nets, blocks):
    """Fail unless the start belongs to this point and holds every net at every state the run visits"""
    wanted = point.key()
    if start.key != wanted:
        differing = [name for name in sorted(set(wanted) | set(start.key)) if wanted.get(name) != start.key.get(name)]
        name = differing[0]
        raise StartError(f"the start is keyed {name}={start.key.get(name)}, and this run is {name}={wanted.get(name)}")
    for block in blocks:
        number = start.state_number(block.state, block.kind)
        if not number:
            raise StartError(f"the start holds no {KINDS[block.kind][0]} {show_state(block.state)}")
        if block.kind == "op" and block.settings:
            held = start.settings[number - 1] if number <= len(start.settings) else {}
            if not same_state(held, block.settings):
                raise StartError(f"the start's parameters at {show_state(block.state)} are not the schematic's")
    for kind, (label, _, _) in KINDS.items():
        for number, values in enumerate(start.kind(kind)[1], 1):
            missing = [net for net in nets if net not in values]
            if missing:
                raise StartError(f"the start lacks {missing[0]} at {label} {number}"
                                 + f" and {len(missing) - 1} more nets" * (len(missing) > 1))


# Runs

def rooted(line, root):
    """An .include of a project file with its path made whole, since the deck runs in another folder"""
    match = re.match(r"""(\.inc\w*\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
    if not match or Path(match[2]).is_absolute():
        return line
    path = Path(root) / match[2]
    if not path.is_file():
        raise StartError(f"the included file {match[2]} does not exist")
    return f'{match[1]}"{path}"'


def compose(title, header, cells, body, tail, root):
    """A deck from the bench's lines, the models and parameters of the point, the cells and the start lines"""
    header_params = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    body = [rooted(line, root) for line in body]
    return "\n".join([title, f'.include "{header}"', f'.include "{cells}"', *body, *header_params, *tail, ".end", ""])


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder, name, spent=None):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    begun = child_seconds()
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError as error:
        raise StartError(f"cannot run ngspice: {error}") from None
    if spent is not None:
        spent[name] = child_seconds() - begun
    (Path(folder) / f"{name}.log").write_text(done.stdout)
    refusal = [line.strip() for line in done.stdout.split("\n") if KLU_REFUSAL.search(line)]
    if refusal:
        raise StartError(f"ngspice refused the start in {name}.sp: {refusal[0]}")
    if done.returncode != 0:
        raise StartError(f"ngspice exited with {done.returncode} on {name}.sp")
    return done.stdout


def iteration_counts(text):
    """[(label, iterations)] of every operating point, from the counts that the deck prints after each analysis"""
    counts, total, transient, label = [], 0, 0, None
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if RESET_LINE.match(line):
            total, transient = 0, 0
        elif match := COUNT_MARK.match(line.strip()):
            label = match[1]
            found = {}
            for following in lines[index + 1:index + 6]:
                if COUNT_MARK.match(following.strip()):
                    break
                if (match := TOTAL_ITERATIONS.match(following)) and "total" not in found:
                    found["total"] = int(match[1])
                elif (match := TRANSIENT_ITERATIONS.match(following)) and "transient" not in found:
                    found["transient"] = int(match[1])
            if set(found) != {"total", "transient"}:
                raise StartError(f"the counts after {label} are not printed in full")
            counts.append((label, found["total"] - total - (found["transient"] - transient)))
            total, transient = found["total"], found["transient"]
    return counts


def deck_parts(path):
    text = Path(path).read_text()
    lines = text.split("\n")
    title = lines[0]
    body = lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return title, body


def run_bench(bench, environment, root, cell, use_start=True):
    """Run a bench at one point; returns the text that signoff reads"""
    point = Point.from_environment(bench, environment)
    folder = Path(environment.get("SIGNOFF_DIR") or ".")
    header = environment.get("SIGNOFF_HEADER")
    cells = environment.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise StartError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run the bench through signoff")
    deck = Path(root) / "benches" / f"{bench}.sp"
    schematic = Path(root) / SCHEMATIC.format(cell=cell)
    for path in (deck, Path(header), Path(cells), schematic):
        if not path.is_file():
            raise StartError(f"{path} does not exist")
    title, body = deck_parts(deck)
    deck_lines = with_includes(deck, root)
    printed, spent = [], {"start_schematic": 0.0}
    tail = []

    if use_start:
        # Operating points of the schematic at this point, one for each DC state
        ops = folder / OPS_FILE
        for stale in [ops, *folder.glob("start_tran_*.raw")]:
            stale.unlink(missing_ok=True)
        solved = run_ngspice(compose(title, header, schematic, body, [".param start_form=1"], root), folder,
                             "start_schematic", spent)
        printed += [solved, report_counts(solved, "schematic")]
        if not ops.is_file():
            raise StartError(f"the start form of bench {bench} wrote no {OPS_FILE}")
        nets = start_nets(deck_lines, schematic.read_text(), Path(cells).read_text(), cell)
        blocks = read_ops(ops.read_text(), folder)
        try:
            start = start_from_ops(point, blocks, nets)
        except NoSolution as error:
            printed.append(f"bench: {error}, no figure\n")
            return "".join(printed)

        # Start file, read back and checked before the run uses it
        start_path = folder / START_FILE
        start_path.write_text(write_start(start))
        check_start(read_start(start_path.read_text()), point, nets, blocks)
        printed.append(f"start: {len(nets)} nets at {len(start.states)} operating points and {len(start.tran_states)} "
                       f"transient states, written to {START_FILE}\n")
        tail = [f'.include "{start_path}"']

    output = run_ngspice(compose(title, header, cells, body, tail, root), folder, "run", spent)
    printed += [output, report_counts(output, "run")]
    own = resource.getrusage(resource.RUSAGE_SELF)
    printed.append(f"cpu_start_s = {spent['start_schematic']:.3f}\ncpu_run_s = {spent['run']:.3f}\n"
                   f"cpu_script_s = {own.ru_utime + own.ru_stime:.3f}\n")
    return "".join(printed)


def report_counts(text, prefix):
    """One line for each operating point, and the count and the largest as figures of the run"""
    counts = iteration_counts(text)
    lines = [f"start: {prefix} operating point {number} (after {label}): {iterations} iterations"
             for number, (label, iterations) in enumerate(counts, 1)]
    if prefix == "run" and counts:
        lines.append(f"op_count = {len(counts)}")
        lines.append(f"op_iterations_max = {max(iterations for _, iterations in counts)}")
    return "\n".join(lines) + "\n"


def start_wanted(environment):
    """The parameter start, which signoff sim --at start=0 sets to run from no start"""
    text = environment.get("SIGNOFF_START", "1")
    try:
        value = float(text)
    except ValueError:
        raise StartError(f"the parameter start is '{text}', not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise StartError(f"the parameter start is {value:g}, not 0 or 1")
    return value == 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="name of the deck in benches/")
    parser.add_argument("--cell", default="mdac_ota")
    args = parser.parse_args(argv)
    environment = dict(os.environ)
    try:
        use_start = start_wanted(environment)
        sys.stdout.write(run_bench(args.bench, environment, Path.cwd(), args.cell, use_start))
    except StartError as error:
        print(f"Error: start of bench {args.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
