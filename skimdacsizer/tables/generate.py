"""gm/ID table generator"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from skimdacsizer.tables import (COLUMNS, CORNERS, DEVICES, FINGER_WIDTH, FINGERS, GM_ID_GRID, KIT, LENGTHS,
                                 TEMPERATURES, VDS_GRID, TableError, table_name)

GENERATOR = "skimdacsizer.tables.generate"

# Gate sweep in volts
VGS_STOP = 1.8
VGS_STEP = 0.005

# Drain and source geometry of the netlist's devices, for a pair of fingers
GEOMETRY = ("ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w'")

# Operating-point values saved at every sweep point
QUANTITIES = ("id", "gm", "gds", "vdsat", "cgg", "cgso", "cgdo", "cgbo", "cgd", "cdd", "capbd")

SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")


@dataclass(frozen=True)
class Slice:
    device: str
    corner: str
    temperature: int
    length: float

    @property
    def instance(self):
        return f"x{self.device[0]}{LENGTHS.index(self.length)}"

    @property
    def model_instance(self):
        return f"m.{self.instance}.msky130_fd_pr__{self.device}"

    def __str__(self):
        return f"{self.device} {self.corner} {self.temperature} C L {self.length:g} um"


def kit_library(kit):
    """Return the kit's combined model library, which sign-off also reads"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    if kit != KIT:
        raise TableError(f"kit {kit!r} is not {KIT}, the only kit that these tables describe")
    library = Path(root, kit, "libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise TableError(f"no model library {library} for kit {kit} under PDK_ROOT")
    return library


def section_lines(library, name):
    """Return the cards of one section of a model library, with its includes made absolute"""
    text = library.read_text()
    found = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.M | re.S)
    if not found:
        raise TableError(f"{library} has no section {name}")
    lines = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".include":
            lines.append(f".include {library.parent / words[1]}")
        elif words[0].lower() == ".lib":
            lines.extend(section_lines(library.parent / words[1], words[2]))
        else:
            lines.append(line)
    return lines


def deck(library, corner, temperature, slices):
    """Write the sweep deck of one corner and temperature for the given slices"""
    lines = [f"* gm/ID sweeps at {corner}, {temperature} C", *section_lines(library, corner), f".temp {temperature}", ""]

    # Sources: the pfets mirror the nfets' gate and drain so one sweep serves both
    lines += ["vgn gn 0 0", "vdn dn 0 0.05", "egp gp 0 gn 0 -1", "edp dp 0 dn 0 -1", ""]

    # Devices with their bulk on their source
    for item in slices:
        gate, drain = ("gn", "dn") if item.device.startswith("n") else ("gp", "dp")
        lines.append(f"{item.instance} {drain} {gate} 0 0 sky130_fd_pr__{item.device} "
                     f"w={FINGERS * FINGER_WIDTH:g} l={item.length:g} nf={FINGERS} {GEOMETRY}")

    vectors = [f"@{item.model_instance}[{name}]" for item in slices for name in QUANTITIES]
    lines += ["", ".control", "save " + " ".join(vectors), "set wr_vecnames", "set wr_singlescale", "set appendwrite",
              f"foreach vds {' '.join(f'{value:g}' for value in VDS_GRID)}", "  alter vdn dc = $vds",
              f"  dc vgn 0 {VGS_STOP:g} {VGS_STEP:g}", '  echo "tables: swept vds $vds"']

    # Write the vectors in groups, because ngspice's command line has a length limit
    for start in range(0, len(vectors), 12):
        lines.append(f"  wrdata sweeps_{start // 12}.txt " + " ".join(vectors[start:start + 12]))
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n", math.ceil(len(vectors) / 12)


def read_sweeps(folder, files):
    """Read the written vectors back as a dictionary of columns, each a list of sweeps"""
    columns = {}
    for index in range(files):
        path = folder / f"sweeps_{index}.txt"
        if not path.is_file():
            raise TableError(f"ngspice wrote no {path.name}")
        names = None
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words:
                continue

            # Start a sweep at each header line
            if not re.match(r"^[-+]?\d", words[0]):
                names = words[1:]
                for name in names:
                    columns.setdefault(name, []).append([])
                continue
            if names is None or len(words) != len(names) + 1:
                raise TableError(f"{path.name} line {number} is not a row of {len(names or [])} vectors")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise TableError(f"{path.name} line {number} holds a word that is not a number") from None
            for name, value in zip(names, values):
                columns[name][-1].append(value)
    return columns


def gate_voltages():
    count = round(VGS_STOP / VGS_STEP) + 1
    return [index * VGS_STEP for index in range(count)]


def crossing(values, target):
    """Return the fractional index where a falling list of values passes the target, or None"""
    for index in range(len(values) - 1):
        high, low = values[index], values[index + 1]
        if high >= target >= low and high > low:
            return index + (high - target) / (high - low)
    return None


def at(values, position, logarithmic=False):
    index = min(int(position), len(values) - 2)
    fraction = position - index
    first, second = values[index], values[index + 1]
    if logarithmic:
        return math.exp(math.log(first) + fraction * (math.log(second) - math.log(first)))
    return first + fraction * (second - first)


def terminal_gm_id(currents, step):
    """Return gm/ID at the terminals from the gate sweep, as the slope of the log of the current

    The model's own gm is taken at its internal source, behind the series resistance of the source, so at high current
    it overstates the gm that the circuit sees. The ratio gm/gds is the same at the terminals and inside.
    """
    logs = [math.log(current) for current in currents]
    slopes = [(logs[1] - logs[0]) / step]
    slopes += [(logs[index + 1] - logs[index - 1]) / (2 * step) for index in range(1, len(logs) - 1)]
    return slopes + [(logs[-1] - logs[-2]) / step]


def table_rows(item, columns):
    """Turn one device's sweeps into rows of the table, indexed by gm/ID, and the largest rise of gm/ID past its peak"""
    prefix = f"@{item.model_instance}"

    def sweeps(name):
        key = f"{prefix}[{name}]"
        if key not in columns:
            raise TableError(f"{item}: ngspice wrote no vector {key}")
        return columns[key]

    data = {name: sweeps(name) for name in QUANTITIES}
    vgs = gate_voltages()
    if len(data["id"]) != len(VDS_GRID):
        raise TableError(f"{item}: {len(data['id'])} drain sweeps written, {len(VDS_GRID)} expected")

    rows = []
    shelf = 0.0
    for number, vds in enumerate(VDS_GRID):
        sweep = {name: [abs(value) for value in data[name][number]] for name in ("id", "gm", "gds", "vdsat")}
        if len(sweep["id"]) != len(vgs) or min(sweep["id"]) <= 0:
            raise TableError(f"{item}: drain sweep at {vds:g} V is incomplete or holds no current")
        cgg = [sum(values) for values in zip(*(data[name][number] for name in ("cgg", "cgso", "cgdo", "cgbo")))]
        cgd = [overlap - intrinsic for overlap, intrinsic in zip(data["cgdo"][number], data["cgd"][number])]
        cdd = [sum(values) for values in zip(*(data[name][number] for name in ("cdd", "cgdo", "capbd")))]
        gm_id = terminal_gm_id(sweep["id"], VGS_STEP)

        # Take the first gate voltage at which gm/ID falls to each grid value, counting from its peak
        # The pfet models have a shelf in moderate inversion where gm/ID rises again, so a grid value there has up to
        # three gate voltages, and the lowest one is kept. The largest rise goes into the header.
        peak = max(range(len(gm_id)), key=gm_id.__getitem__)
        branch = slice(peak, None)
        falling = gm_id[branch]
        least = falling[0]
        for value in falling:
            least = min(least, value)
            shelf = max(shelf, value - least)

        width = FINGERS * FINGER_WIDTH
        for target in GM_ID_GRID:
            position = crossing(falling, target)
            if position is None:
                continue
            pick = {name: at(values[branch], position) for name, values in
                    (("gm", sweep["gm"]), ("gds", sweep["gds"]), ("vdsat", sweep["vdsat"]), ("vgs", vgs),
                     ("cgg", cgg), ("cgd", cgd), ("cdd", cdd))}
            current = at(sweep["id"][branch], position, logarithmic=True)
            rows.append({
                "gm_id": target,
                "vds": vds,
                "vgs": pick["vgs"],
                "id_w": current / width * 1e6,
                "gm_gds": pick["gm"] / pick["gds"],
                "vdsat": pick["vdsat"],
                "cgg_w": pick["cgg"] / width * 1e15,
                "cgd_w": pick["cgd"] / width * 1e15,
                "cdd_w": pick["cdd"] / width * 1e15,
            })
    if not rows:
        raise TableError(f"{item}: no point of the gm/ID grid was reached")
    return rows, shelf


FORMATS = {"gm_id": "{:g}", "vds": "{:g}", "vgs": "{:.4f}", "id_w": "{:.4g}", "gm_gds": "{:.3g}", "vdsat": "{:.4f}",
           "cgg_w": "{:.3g}", "cgd_w": "{:.3g}", "cdd_w": "{:.3g}"}


def table_text(item, rows, shelf=0.0):
    header = [
        f"# gm/ID table of {item.device} at {item.corner}, {item.temperature} C, L = {item.length:g} um",
        f"# generated by {GENERATOR} (make tables); regenerate it rather than edit it",
        f"# kit: {KIT}",
        f"# models: libs.tech/combined/sky130.lib.spice section {item.corner}",
        f"# device: {item.device}",
        f"# corner: {item.corner}",
        f"# temperature: {item.temperature}",
        f"# length: {item.length:g}",
        f"# finger_width: {FINGER_WIDTH:g}",
        f"# fingers: {FINGERS}",
        "# bulk: source",
        f"# shelf: {shelf:.2f} (largest rise of gm/ID in 1/V as the gate voltage grows past its peak)",
        "# units: gm_id 1/V, vds vgs vdsat V, id_w uA/um, gm_gds V/V, cgg_w cgd_w cdd_w fF/um (pfet as magnitudes)",
        ",".join(COLUMNS),
    ]
    body = [",".join(FORMATS[name].format(row[name]) for name in COLUMNS) for row in rows]
    return "\n".join(header + body) + "\n"


def run_ngspice(folder, text, what):
    """Run a deck in a worker's run folder on one thread and return its output, failing on any ngspice error"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"^\s*(Error|error:|Fatal)", line) or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {done.returncode}"
        raise TableError(f"ngspice failed on {what} ({folder / 'deck.log'}): {first}")
    return output


def run_group(library, corner, temperature, slices, folder):
    """Run the sweeps of one corner and temperature in a worker's folder and return each slice's table text"""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweeps_*.txt"):
        old.unlink()
    text, files = deck(library, corner, temperature, slices)
    output = run_ngspice(folder, text, f"the sweeps at {corner}, {temperature} C")
    swept = output.count("tables: swept vds")
    if swept != len(VDS_GRID):
        raise TableError(f"ngspice swept {swept} of {len(VDS_GRID)} drain voltages at {corner}, {temperature} C")
    columns = read_sweeps(folder, files)
    return {item: table_text(item, *table_rows(item, columns)) for item in slices}


def direct_point(item, vgs, vds, folder, kit=KIT, frequency=1e6, finger_width=FINGER_WIDTH):
    """Simulate one device at one bias from its terminals, as a check of the tables

    The currents come from the drain source, gm and gds from the real part of the drain current in an AC run, and
    the capacitances from the imaginary parts of the gate and drain currents.
    """
    library = kit_library(kit)
    sign = 1 if item.device.startswith("n") else -1
    lines = [f"* direct point of {item}", *section_lines(library, item.corner), f".temp {item.temperature}", "",
             f"vg g 0 {sign * vgs:.6f} ac 1", f"vd d 0 {sign * vds:.6f} ac 0",
             f"x1 d g 0 0 sky130_fd_pr__{item.device} w={FINGERS * finger_width:g} l={item.length:g} nf={FINGERS} "
             f"{GEOMETRY}", "", ".control", "op",
             "let drain_current = abs(i(vd))", f"let saturation = abs(@m.x1.msky130_fd_pr__{item.device}[vdsat])",
             f"ac lin 1 {frequency:g} {frequency:g}",
             "let gate_gm = abs(real(i(vd)))", f"let gate_cgg = -imag(i(vg)) / (2 * pi * {frequency:g})",
             "alter vg ac = 0", "alter vd ac = 1", f"ac lin 1 {frequency:g} {frequency:g}",
             "let drain_gds = abs(real(i(vd)))", f"let drain_cdd = -imag(i(vd)) / (2 * pi * {frequency:g})",
             f"let drain_cgd = imag(i(vg)) / (2 * pi * {frequency:g})",
             "print op1.drain_current op1.saturation ac1.gate_gm ac1.gate_cgg drain_gds drain_cdd drain_cgd",
             ".endc", ".end"]
    output = run_ngspice(Path(folder), "\n".join(lines) + "\n", f"the direct point of {item}")
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(?:\w+\.)*(\w+)\s*=\s*([-+\d.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    names = ("drain_current", "saturation", "gate_gm", "gate_cgg", "drain_gds", "drain_cdd", "drain_cgd")
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"the direct point of {item} printed no {', '.join(missing)}")
    width = FINGERS * finger_width
    return {
        "gm_id": found["gate_gm"] / found["drain_current"],
        "id_w": found["drain_current"] / width * 1e6,
        "gm_gds": found["gate_gm"] / found["drain_gds"],
        "vdsat": found["saturation"],
        "cgg_w": found["gate_cgg"] / width * 1e15,
        "cgd_w": found["drain_cgd"] / width * 1e15,
        "cdd_w": found["drain_cdd"] / width * 1e15,
    }


def last_unit(text):
    """Return the value of one count in the last printed digit of a number"""
    try:
        exponent = Decimal(text).as_tuple().exponent
    except InvalidOperation:
        exponent = None
    if not isinstance(exponent, int):
        raise TableError(f"{text!r} is not a finite number")
    return 10.0 ** exponent


def compare(committed, regenerated, keys=("gm/ID", "vds")):
    """List the differences between a committed table and its regenerated copy, allowing one count in the last digit

    The first columns, named by keys, place each row and must match exactly.
    """
    differences = []
    old_lines, new_lines = committed.splitlines(), regenerated.splitlines()
    old_header = [line for line in old_lines if line.startswith("#")]
    new_header = [line for line in new_lines if line.startswith("#")]
    for old, new in zip(old_header, new_header):
        if old != new:
            differences.append(f"header {old!r} is now {new!r}")
    if len(old_header) != len(new_header):
        differences.append(f"{len(old_header)} header lines, now {len(new_header)}")

    old_rows = [line.split(",") for line in old_lines if not line.startswith("#")]
    new_rows = [line.split(",") for line in new_lines if not line.startswith("#")]
    if not old_rows or not new_rows or old_rows[0] != new_rows[0]:
        differences.append("the column lines differ or are missing")
        return differences
    names = old_rows[0]
    width = len(keys)
    old_keys = [tuple(row[:width]) for row in old_rows[1:]]
    new_keys = [tuple(row[:width]) for row in new_rows[1:]]
    if old_keys != new_keys:
        gone = sorted(set(old_keys) - set(new_keys))
        added = sorted(set(new_keys) - set(old_keys))
        differences.append(f"rows differ: {len(gone)} gone (first {gone[:1]}), {len(added)} new (first {added[:1]})")
        return differences
    for old, new in zip(old_rows[1:], new_rows[1:]):
        place = ", ".join(f"{key} {value}" for key, value in zip(keys, old))
        if len(old) != len(names) or len(new) != len(names):
            differences.append(f"row at {place} has not {len(names)} values")
            continue
        for name, old_text, new_text in zip(names[width:], old[width:], new[width:]):
            try:
                step = float(new_text) - float(old_text)
                unit = max(last_unit(old_text), last_unit(new_text))
            except (ValueError, TableError):
                differences.append(f"{name} at {place}: {old_text!r} or {new_text!r} is not a number")
                continue
            if abs(step) > 1.01 * unit:
                differences.append(f"{name} at {place}: {old_text} is now {new_text}")
    return differences


def parse_slice(text):
    """Read DEVICE:CORNER:TEMPERATURE:LENGTH, each from the table set"""
    words = text.split(":")
    if len(words) != 4:
        raise TableError(f"slice {text!r} is not DEVICE:CORNER:TEMPERATURE:LENGTH")
    device, corner = words[0], words[1]
    try:
        temperature, length = int(words[2]), float(words[3])
    except ValueError:
        raise TableError(f"slice {text!r} has no number for its temperature or length") from None
    if device not in DEVICES or corner not in CORNERS or temperature not in TEMPERATURES or length not in LENGTHS:
        raise TableError(f"slice {text!r} is not in the table set")
    return Slice(device, corner, temperature, length)


def generate(out, kit=KIT, jobs=None, only=None, work=Path("build/tables")):
    """Write the tables, or only the named slices, into the folder out"""
    library = kit_library(kit)
    wanted = list(only) if only else [Slice(device, corner, temperature, length) for corner in CORNERS
                                     for temperature in TEMPERATURES for device in DEVICES for length in LENGTHS]
    groups = {}
    for item in wanted:
        groups.setdefault((item.corner, item.temperature), []).append(item)

    jobs = max(1, min(jobs or os.cpu_count() or 1, len(groups)))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"tables: {len(wanted)} tables in {len(groups)} ngspice runs, {jobs} at a time", flush=True)

    # Give every worker thread its own run folder
    local = threading.local()
    counter = iter(range(jobs))
    lock = threading.Lock()

    def work_on(key):
        if not hasattr(local, "folder"):
            with lock:
                local.folder = Path(work) / f"worker{next(counter)}"
        begun = time.monotonic()
        print(f"tables: sweeping {key[0]} {key[1]} C in {local.folder}", flush=True)
        return key, run_group(library, *key, groups[key], local.folder), time.monotonic() - begun

    # Write the tables only once every run has succeeded
    texts = {}
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(work_on, key) for key in groups]
        for done, future in enumerate(as_completed(futures), 1):
            (corner, temperature), found, seconds = future.result()
            texts.update(found)
            print(f"tables: {done}/{len(groups)} {corner} {temperature} C done in {seconds:.1f} s", flush=True)
    names = {table_name(item.device, item.corner, item.temperature, item.length): text for item, text in texts.items()}
    if not only:
        for stale in out.glob("*.csv"):
            if stale.name not in names:
                stale.unlink()
    for name, text in names.items():
        (out / name).write_text(text)
    size = sum(len(text) for text in names.values())
    print(f"tables: {len(names)} tables, {size / 1e6:.2f} MB, in {time.monotonic() - started:.1f} s", flush=True)
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the gm/ID tables")
    parser.add_argument("--out", default="tests/cases/gmid")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--only", action="append", help="DEVICE:CORNER:TEMPERATURE:LENGTH, for one slice")
    parser.add_argument("--work", default="build/tables")
    arguments = parser.parse_args(argv)
    try:
        only = [parse_slice(text) for text in arguments.only] if arguments.only else None
        generate(arguments.out, arguments.kit, arguments.jobs, only, Path(arguments.work))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
