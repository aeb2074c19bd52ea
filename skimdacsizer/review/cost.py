"""Sign-off cost table"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from itertools import product
from pathlib import Path

from skimdacsizer.circuits import load
from skimdacsizer.review import (OUTPUT_CAPACITOR, ReviewError, log_figures, mim_capacitance, output_switch_settings,
                                 parse, run_folder)

CONFIG = "signoff/mdac_ota.toml"
PENDING = "signoff/pending"
PARAMS = "design/mdac_ota.params.json"
CELL = "mdac_ota"
OUT = "build/cost"
FIGURES_FILE = "figures.json"

# Log of a CI run pinned to two cores (taskset -c 0,1 bash .ci/run)
CI_LOG = "doc/review/ci_two_cores.txt"
CI_COMMAND = "taskset -c 0,1 bash .ci/run"

# CI machine and its limits, in minutes
CI_CORES = 2
CI_LIMIT_MIN = 60
AIM_MIN = 50

# Fixed steps of CI in minutes on two cores, each with the pending row that stands while it is not built
FIXED_STEPS = (
    ("venvs from the registry", 3.0, None),
    ("unit tests", 3.0, None),
    ("sizing with the refinement loop", 6.0, "unbuilt:optimiser:sizing"),
)

# Points of each measurement, run two at once
MEASURE_CORNERS = ("tt", "ss")
MEASURE_TEMPERATURE = 27
MEASURE_SUPPLY = 1.62

# The ac bench adds its 40 ns clocked transient only at this supply, where it prints idd_ma
CLOCKED_BENCH = "ac"
CLOCKED_KIND = "ac_clocked"
CLOCKED_SUPPLY = 1.8
CLOCKED_FIGURE = "idd_ma"

# What one run of each kind simulates
ANALYSES = {
    "ac": "operating point and AC sweep",
    CLOCKED_KIND: "operating point, AC sweep and 40 ns clocked transient",
    "loopgain": "operating point and two AC sweeps",
    "fault_cmfb_sense_inverted": "cmfb bench with the fault planted",
    "fault_miller_cap_tenth": "loopgain bench with the fault planted",
}

# Figures that the control script of a command bench prints for each run
START_FIGURES = ("cpu_start_s", "cpu_run_s", "cpu_script_s", "op_count", "op_iterations_max")
COMMAND_LOG = "command.log"
DECK_LOG = "run.log"

# The control script's printed parts of a run may exceed the run's share of the call by this ratio at most
PARTS_RATIO_MAX = 1.10

# Bench rerun on ngspice's default solver from its composed deck, and the figure compared
SPARSE_BENCH = "cmfb"
SPARSE_FIGURE = "cm_error_mv"
SPARSE_SOLVER_WORD = "klu"
COMPOSED_DECK = "run.sp"
SPARSE_FOLDER = "sparse"

# Benches that take the sizes of the complementary output switch as settings
SIZED_BENCHES = ("switches", "switch_track")

# Benches that probe device parameters, which the extracted netlist renumbers, so they run on the schematic
SCHEMATIC_BENCHES = ("headroom", "levels")

# Benches still to come, each charged as a measured bench of the same kind until it is measured itself: stand-in,
# what one run simulates
STAND_INS = {
    "swing": ("ac", "an operating point and a sweep"),
    "offset": ("ac", "an operating point with mismatch"),
}

# CPU s that the plan allows one extracted run of each bench, at 1.62 V and ac_clocked at 1.8 V
PLAN_RUN_CPU_S = {"ac": 12.0, "ac_clocked": 20.0, "loopgain": 12.0, "swing": 15.0, "mdac": 20.0, "cmfb": 40.0,
                  "offset": 10.0}

# Own layout check that guard_ring_deleted must fail, not written yet, in CPU s
LAYOUT_CHECK_BUDGET_S = 20.0

# Faults of the plan in the order listed: name, what it must fail, the views its build remakes
FAULTS = (
    ("input_pair_quarter_width", "spec:settling", ("netlist", "gds")),
    ("cmfb_sense_inverted", "spec:cm_error", ("netlist", "gds")),
    ("miller_cap_tenth", "spec:phase_margin", ("netlist", "gds")),
    ("compensation_node_short", "lvs", ("gds",)),
    ("guard_ring_deleted", "check-layout", ("gds",)),
)

# Checks of the drawn layout that CI runs before the benches
LAYOUT_CHECKS = ("drc", "lvs", "pex")

# Wall time after which a measuring call is stopped and its bench listed as over it, in s
CALL_LIMIT_S = 300

# One run's CPU time can't exceed its wall time, less the extraction that precedes the runs
WALL_RATIO_MAX = 1.25
WALL_RATIO_LOADED = 0.6

# Load average of the machine before each measuring call
LOADS = []

RESISTORS = re.compile(r"(\d+) resistors")
OPTION_LINE = re.compile(r"^\.options?\s", re.I)
INCLUDE_LINE = re.compile(r"""^\.inc\w*\s+['"]?([^'"\s]+)""", re.I)

# Lines of the CI log: .ci/run's steps and verdict, signoff's checks and verdict
STEP_BEGIN = re.compile(r"^== (?P<name>.+) \(at (?P<at>\d+) s\)$")
STEP_END = re.compile(r"^== (?P<name>.+) (?:done|failed with exit (?P<exit>\d+)) in (?P<seconds>\d+) s, "
                      r"(?P<all>\d+) s in all$")
CHECK_LINE = re.compile(r"^(?P<status>PASS|FAIL|ERROR|OPEN)\s+(?P<name>\S+)\s+(?P<passed>\d+) of (?P<items>\d+) items "
                        r"passed, (?P<seconds>\d+) s$")
NOT_APPLICABLE = re.compile(r"^N/A\s+(?P<name>\S+)(?:\s|$)")
VERDICT = re.compile(r"^SIGNOFF (?P<verdict>[A-Z]+) (?P<name>\S+)")
CI_PASSED = re.compile(r"^ci: passed in (?P<seconds>\d+) s$")
FAULT_CHECK = "faults"
SPEC_CHECK = "spec"


class CostError(RuntimeError):
    pass


# Configuration

def read_config(root):
    """Return the sign-off configuration with its included files added up"""
    path = Path(root) / CONFIG
    if not path.is_file():
        raise CostError(f"no configuration {path}")
    config = tomllib.loads(path.read_text())
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        if not (Path(root) / name).is_file():
            raise CostError(f"no included file {Path(root) / name}")
        part = tomllib.loads((Path(root) / name).read_text())
        for key, value in part.items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            else:
                config.setdefault(key, value)
    return config


def read_pending(root):
    """Return the keys of the pending list"""
    path = Path(root) / PENDING
    if not path.is_file():
        raise CostError(f"no pending list {path}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def as_list(value):
    return list(value) if isinstance(value, (list, tuple)) else [value]


def row_points(row, corners):
    """Return the points at which signoff runs one spec row: corner, temperature, supply, sample"""
    by_name = {corner["name"]: corner for corner in corners}
    if "samples" in row:
        typical = by_name["tt"]
        return [("tt", float(typical["temp"]), float(typical["vdd"]), sample) for sample in range(row["samples"])]
    at = row.get("at", {})
    unknown = set(at) - {"temp", "vdd"}
    if unknown:
        raise CostError(f"row {row['name']} sweeps {', '.join(sorted(unknown))}, which the cost table does not count")
    points = []
    for name in row.get("corners", list(by_name)):
        corner = by_name[name]
        for temperature, supply in product(as_list(at.get("temp", corner["temp"])), as_list(at.get("vdd", corner["vdd"]))):
            points.append((name, float(temperature), float(supply), None))
    return points


def kind_of(bench, point):
    return CLOCKED_KIND if bench == CLOCKED_BENCH and math.isclose(point[2], CLOCKED_SUPPLY) else bench


def bench_of(kind):
    return CLOCKED_BENCH if kind == CLOCKED_KIND else kind


def sign_off_runs(config):
    """Return the runs of a sign-off for each kind of run and the bench and runs of each counted row

    A binding row counts, and so does a row with mismatch samples, which the plan runs in CI. Runs of one bench at
    the same point serve every row that reads them.
    """
    cells = {cell["name"] for cell in config.get("cell", [])}
    points = {}
    rows = {}
    for row in config.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench in cells or (row.get("stretch") and "samples" not in row):
            continue
        row_runs = row_points(row, config["corner"])
        rows[row["name"]] = (bench, len(row_runs))
        points.setdefault(bench, set()).update(row_runs)
    counts = {}
    for bench in bench_names(config):
        counts[bench] = 0
        if bench == CLOCKED_BENCH:
            counts[CLOCKED_KIND] = 0
    for bench, bench_points in points.items():
        for point in bench_points:
            kind = kind_of(bench, point)
            counts[kind] = counts.get(kind, 0) + 1
    return counts, rows


def bench_names(config):
    return [bench["name"] for bench in config.get("bench", [])]


def command_benches(config):
    """Return the benches that signoff runs through a control script rather than as a plain deck"""
    return {bench["name"] for bench in config.get("bench", []) if "command" in bench}


def config_faults(config):
    """Return the faults that the configuration plants: name, what it must fail, the views its build remakes"""
    found = []
    for fault in config.get("fault", []):
        name = fault.get("name") or Path(fault.get("patch", "")).stem
        if "fails" not in fault:
            raise CostError(f"fault {name} runs a command, which the cost table can't charge")
        build = fault.get("build", "").split()
        found.append((name, fault["fails"], tuple(view for view in ("netlist", "gds") if view in build)))
    return tuple(found)


def all_faults(config):
    """Return the plan's faults in their order, then any other that the configuration plants"""
    planned = {fault[0] for fault in FAULTS}
    return FAULTS + tuple(fault for fault in config_faults(config) if fault[0] not in planned)


def todays_work(config, counts, rows, pending):
    """Return the fixed steps, runs, rows and faults of a sign-off of the configuration as it stands

    A bench that the configuration lacks is not run, a fixed step whose pending row stands is not built, and only the
    faults that the configuration plants are planted.
    """
    benches = set(bench_names(config))
    fixed = tuple(item for item in FIXED_STEPS if item[2] is None or item[2] not in pending)
    today_counts = {kind: runs for kind, runs in counts.items() if bench_of(kind) in benches}
    today_rows = {row: (bench, runs) for row, (bench, runs) in rows.items() if bench in benches}
    return fixed, today_counts, today_rows, config_faults(config)


# Measurement

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def descendants(pid):
    """Return the processes below one process, parents first"""
    children = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            parent = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        children.setdefault(parent, []).append(int(entry.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(0), []):
            found.append(child)
            queue.append(child)
    return found


def stop(process):
    """End a process and every process below it, the lowest first"""
    for pid in reversed(descendants(process.pid)):
        try:
            os.kill(pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
    process.terminate()
    process.communicate()


def timed(command, root, limit=None):
    """Run a command in the root and return its result, its children's CPU seconds and its wall seconds

    A command still running after limit seconds is stopped, and its result is None.
    """
    print("cost: " + " ".join(str(part) for part in command), flush=True)
    LOADS.append(os.getloadavg()[0])
    cpu, start = children_cpu(), time.monotonic()
    process = subprocess.Popen([str(part) for part in command], cwd=root, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    try:
        stdout, stderr = process.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        stop(process)
        print(f"cost: stopped after {limit:.0f} s", flush=True)
        return None, children_cpu() - cpu, time.monotonic() - start
    result = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    return result, children_cpu() - cpu, time.monotonic() - start


def at_once(jobs, limit):
    """Run each (command, folder, log) at once and return the exit code and CPU seconds of each, and the wall seconds

    Each process is reaped on its own, so its CPU time is its own. Where any is still running after limit seconds,
    every one still running is stopped and the codes are None.
    """
    LOADS.append(os.getloadavg()[0])
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    processes = []
    for command, folder, log in jobs:
        print(f"cost: {display(command)} (in {folder})", flush=True)
        with open(log, "w") as stream:
            processes.append(subprocess.Popen([str(part) for part in command], cwd=folder, stdout=stream,
                                              stderr=subprocess.STDOUT, env=environment))
    ended = {}
    while len(ended) < len(processes):
        for index, process in enumerate(processes):
            if index in ended:
                continue
            pid, state, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(state)
                ended[index] = (process.returncode, usage.ru_utime + usage.ru_stime)
        if len(ended) == len(processes):
            break
        if time.monotonic() - start > limit:
            for index, process in enumerate(processes):
                if index not in ended:
                    stop(process)
            print(f"cost: stopped after {limit:.0f} s", flush=True)
            return None, time.monotonic() - start
        time.sleep(0.2)
    return [ended[index] for index in range(len(processes))], time.monotonic() - start


def measured_runs(text, bench, supply, corners=MEASURE_CORNERS):
    """Return the runs that signoff sim printed, exactly one at each corner, each with its figures"""
    try:
        runs = parse(text, bench)
    except ReviewError as error:
        raise CostError(f"bench {bench}: {error}") from error
    for corner in corners:
        found = [run for run in runs if run["point"]["corner"] == corner]
        if len(found) != 1:
            raise CostError(f"bench {bench} printed {len(found)} runs at {corner}, expected one")
        if not math.isclose(float(found[0]["point"]["vdd"]), supply):
            raise CostError(f"bench {bench} ran at {found[0]['point']['vdd']} V, expected {supply} V")
    if len(runs) != len(corners):
        raise CostError(f"bench {bench} printed {len(runs)} runs, expected {len(corners)}")
    return runs


def complete_runs(runs, folder, bench, log_name):
    """Read every figure of each run whose printed line was cut short from that run's log"""
    for run in runs:
        if run.pop("truncated", False):
            log = run_folder(folder, bench, run["point"]) / log_name
            if not log.is_file():
                raise CostError(f"bench {bench} left no {log_name} at {run['point']['corner']}")
            run["figures"] = log_figures(log.read_text())
    return runs


def check_kind(bench, supply, runs):
    """Fail unless the ac bench ran its clocked transient exactly where the kind of run says"""
    if bench != CLOCKED_BENCH:
        return
    clocked = math.isclose(supply, CLOCKED_SUPPLY)
    for run in runs:
        if (CLOCKED_FIGURE in run["figures"]) != clocked:
            state = "printed" if not clocked else "did not print"
            raise CostError(f"bench {bench} at {supply} V {state} {CLOCKED_FIGURE}, so the kind of run is not the one measured")


def printed_once(figures, name, where):
    """Return a figure that a log printed exactly once as a finite number"""
    if name not in figures:
        raise CostError(f"{where} printed no {name}")
    if figures[name] is None:
        raise CostError(f"{where} printed {name} more than once")
    if not math.isfinite(figures[name]):
        raise CostError(f"{where} printed {name} = {figures[name]}")
    return figures[name]


def start_figures(log, where):
    """Return the figures of one run that the control script prints, failing where the run had no start"""
    if not Path(log).is_file():
        raise CostError(f"{where} left no {Path(log).name}")
    figures = log_figures(Path(log).read_text())
    found = {name: printed_once(figures, name, where) for name in START_FIGURES}
    if found["cpu_start_s"] <= 0:
        raise CostError(f"{where} ran without the start (cpu_start_s = {found['cpu_start_s']})")
    if found["op_count"] < 1:
        raise CostError(f"{where} solved no operating point")
    return found


def start_totals(name, folder, bench, runs):
    """Return the control script's figures of a call: CPU summed over its runs, the most of the others"""
    totals = {f"{name}.start_cpu_s": 0.0, f"{name}.script_cpu_s": 0.0, f"{name}.ngspice_cpu_s": 0.0,
              f"{name}.op_count": 0.0, f"{name}.op_iterations_max": 0.0}
    for run in runs:
        where = f"bench {bench} at {run['point']['corner']}"
        found = start_figures(run_folder(folder, bench, run["point"]) / COMMAND_LOG, where)
        totals[f"{name}.start_cpu_s"] += found["cpu_start_s"]
        totals[f"{name}.script_cpu_s"] += found["cpu_script_s"]
        totals[f"{name}.ngspice_cpu_s"] += found["cpu_run_s"]
        totals[f"{name}.op_count"] = max(totals[f"{name}.op_count"], found["op_count"])
        totals[f"{name}.op_iterations_max"] = max(totals[f"{name}.op_iterations_max"], found["op_iterations_max"])
    return totals


def bench_settings(root, bench):
    """Return the --at settings that a bench takes from the sizes, as its design review gives them"""
    if bench not in SIZED_BENCHES:
        return []
    sizes = load(CELL, Path(root) / PARAMS).sizes
    try:
        settings = output_switch_settings(sizes)
    except ReviewError as error:
        raise CostError(str(error)) from error
    if bench == "switch_track":
        # Give both corners the typical refresh capacitance, so that the two runs share one call
        area = sizes[OUTPUT_CAPACITOR]["w"] * sizes[OUTPUT_CAPACITOR]["l"]
        settings += ["--at", f"refresh_c={mim_capacitance('tt', area):.6g}"]
    return settings


def measure_bench(root, out, name, bench, supply, scripted):
    """Measure one call of a bench at two points at once and return its figures, its command and its runs"""
    folder = Path(out) / name
    schematic = ["--schematic"] if bench in SCHEMATIC_BENCHES else []
    command = ["signoff", "sim", CONFIG, bench, *schematic, "--corner", ",".join(MEASURE_CORNERS),
               "--at", f"temp={MEASURE_TEMPERATURE}", "--at", f"vdd={supply}", *bench_settings(root, bench),
               "-j", CI_CORES, "--out", folder]
    result, cpu, wall = timed(command, root, CALL_LIMIT_S)
    if result is None:
        return {f"{name}.over_s": wall}, display(command), None

    # Accept a row that is missed or left unmeasured, as supply_current is away from 1.8 V, but no crash
    if result.returncode not in (0, 1):
        raise CostError(f"signoff sim {bench} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    runs = measured_runs(result.stdout, bench, supply)
    log_name = COMMAND_LOG if scripted else DECK_LOG
    for run in runs:
        if not (run_folder(folder, bench, run["point"]) / log_name).is_file():
            raise CostError(f"bench {bench} left no {log_name} at {run['point']['corner']}")
    runs = complete_runs(runs, folder, bench, log_name)
    check_kind(bench, supply, runs)
    figures = {f"{name}.call_cpu_s": cpu, f"{name}.wall_s": wall, f"{name}.runs": float(len(runs))}
    if scripted:
        figures.update(start_totals(name, folder, bench, runs))
    if schematic:
        figures[f"{name}.schematic"] = 1.0
    return figures, display(command), runs


def sparse_deck(text, where):
    """Return a composed deck with the word klu taken out of the one .option line that holds it"""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines)
             if OPTION_LINE.match(line) and SPARSE_SOLVER_WORD in line.lower().split()]
    if len(found) != 1:
        raise CostError(f"{where}: {len(found)} .option lines hold the word {SPARSE_SOLVER_WORD}, expected one")
    words = lines[found[0]].split()
    kept = [word for word in words if word.lower() != SPARSE_SOLVER_WORD]
    if len(words) - len(kept) != 1:
        raise CostError(f"{where}: the .option line holds {SPARSE_SOLVER_WORD} more than once")
    lines[found[0]] = " ".join(kept) if len(kept) > 1 else "* " + lines[found[0]]
    deck = "\n".join(lines)
    if any(OPTION_LINE.match(line) and SPARSE_SOLVER_WORD in line.lower().split() for line in deck.split("\n")):
        raise CostError(f"{where}: the deck still selects {SPARSE_SOLVER_WORD}")
    return deck


def included_solver(deck, folder, where):
    """Fail where a file that the deck includes selects the solver itself, so that taking it out of the deck does not"""
    for line in deck.split("\n"):
        match = INCLUDE_LINE.match(line.strip())
        if not match:
            continue
        path = Path(match[1]) if Path(match[1]).is_absolute() else Path(folder) / match[1]
        if not path.is_file():
            raise CostError(f"{where}: the included file {path} does not exist")
        for included in path.read_text(errors="replace").split("\n"):
            if OPTION_LINE.match(included) and SPARSE_SOLVER_WORD in included.lower().split():
                raise CostError(f"{where}: {path} selects {SPARSE_SOLVER_WORD} too")


def measure_sparse(out, runs):
    """Rerun the extracted deck of each cmfb run on ngspice's default solver, all at once, and return the figures of
    both solvers with the commands run

    The KLU figures are those of the call just measured: the CPU time that the control script printed for its
    extracted run, and the figure that the run's own log printed.
    """
    folder = Path(out) / SPARSE_BENCH
    figures, jobs, commands = {}, [], []
    for run in runs:
        corner = run["point"]["corner"]
        where = f"bench {SPARSE_BENCH} at {corner}"
        run_path = run_folder(folder, SPARSE_BENCH, run["point"])
        deck_path = run_path / COMPOSED_DECK
        if not deck_path.is_file():
            raise CostError(f"{where} left no {COMPOSED_DECK}")
        klu = start_figures(run_path / COMMAND_LOG, where)
        if not (run_path / DECK_LOG).is_file():
            raise CostError(f"{where} left no {DECK_LOG}")
        figures[f"{SPARSE_BENCH}_klu.{corner}.cpu_s"] = klu["cpu_run_s"]
        figures[f"{SPARSE_BENCH}_klu.{corner}.{SPARSE_FIGURE}"] = printed_once(
            log_figures((run_path / DECK_LOG).read_text()), SPARSE_FIGURE, f"{where}, {DECK_LOG}")

        # Write the deck without the solver word beside the run's own files
        deck = deck_path.read_text()
        included_solver(deck, run_path, where)
        sparse = run_path / SPARSE_FOLDER
        shutil.rmtree(sparse, ignore_errors=True)
        sparse.mkdir()
        (sparse / COMPOSED_DECK).write_text(sparse_deck(deck, where))
        jobs.append((["ngspice", "-b", COMPOSED_DECK], sparse, sparse / "run.out"))
        commands.append(f"cd {sparse} && ngspice -b {COMPOSED_DECK}")

    ended, wall = at_once(jobs, CALL_LIMIT_S)
    if ended is None:
        figures[f"{SPARSE_BENCH}_sparse.over_s"] = wall
        return figures, commands
    figures[f"{SPARSE_BENCH}_sparse.wall_s"] = wall
    for run, (command, sparse, log), (code, cpu) in zip(runs, jobs, ended):
        corner = run["point"]["corner"]
        if code != 0:
            raise CostError(f"ngspice exited with {code} on the Sparse deck at {corner}; see {log}")
        figures[f"{SPARSE_BENCH}_sparse.{corner}.cpu_s"] = cpu
        figures[f"{SPARSE_BENCH}_sparse.{corner}.{SPARSE_FIGURE}"] = printed_once(
            log_figures(Path(log).read_text()), SPARSE_FIGURE, f"the Sparse deck at {corner}")
    return figures, commands


def planted_faults(config):
    """Return the name, the patch and the spec row of each fault that the configuration plants and that fails a row"""
    found = []
    for fault in config.get("fault", []):
        fails = fault.get("fails", "")
        if fault.get("patch") and fails.startswith("spec:"):
            found.append((fault["name"], fault["patch"], fails.split(":", 1)[1]))
    return found


def measure_fault(root, out, name, patch, bench, scripted):
    """Measure one call of a fault's bench at two points at once on a copy of the project with the fault planted

    A planted fault often ends its runs early, so it costs what its own runs cost, not what the clean runs do.
    """
    root = Path(root).resolve()
    copy = Path(out).resolve() / f"fault_{name}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("build", ".venv", ".venv-hdl21", ".git", "__pycache__"))
    commands = []

    # Plant the fault and build the benches' stage include, its netlist and layout with the project's own environments
    steps = (["git", "apply", root / patch],
             [root / ".venv" / "bin" / "python", "-m", "skimdacsizer.stage", "--out", "build/stage/mdac_stage.inc"],
             [root / ".venv-hdl21" / "bin" / "python", "-m", "skimdacsizer.netlist", "--params", PARAMS,
              "--out", f"build/netlist/{CELL}.spice"],
             [root / ".venv" / "bin" / "python", "-m", "skimdacsizer.layout", "--params", PARAMS,
              "--out", f"build/gds/{CELL}.gds"])
    for command in steps:
        result, _, _ = timed(command, copy)
        if result.returncode != 0:
            raise CostError(f"fault {name}: {display(command)} failed: {result.stdout[-1000:]}{result.stderr[-1000:]}")
        commands.append(display(command).replace(f"{root}/", ""))

    # Its bench at the measuring points; a caught fault leaves the row unmeasured
    folder = copy / "build" / "cost"
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(MEASURE_CORNERS),
               "--at", f"temp={MEASURE_TEMPERATURE}", "--at", f"vdd={MEASURE_SUPPLY}", "-j", CI_CORES, "--out", folder]
    result, cpu, wall = timed(command, copy, CALL_LIMIT_S)
    commands.append(display(command).replace(f"{copy}/", ""))
    if result is None:
        return {f"fault_{name}.over_s": wall}, commands
    if result.returncode not in (0, 1):
        raise CostError(f"fault {name}: signoff sim {bench} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    log_name = COMMAND_LOG if scripted else DECK_LOG
    logs = list((folder / "spec" / bench).glob(f"*/{log_name}"))
    if len(logs) != len(MEASURE_CORNERS):
        raise CostError(f"fault {name}: {len(logs)} runs of {bench} left a {log_name}, expected {len(MEASURE_CORNERS)}")
    shutil.rmtree(copy, ignore_errors=True)
    return {f"fault_{name}.call_cpu_s": cpu, f"fault_{name}.wall_s": wall,
            f"fault_{name}.runs": float(len(logs))}, commands


def read_report(folder, checks):
    """Return signoff's report of a run, with seconds for every check asked for"""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise CostError(f"signoff left no report {path}")
    report = json.loads(path.read_text())
    for check in checks:
        if check not in report.get("checks", {}) or "seconds" not in report["checks"][check]:
            raise CostError(f"report {path} gives no time for {check}")
    return report


def netlist_counts(path):
    """Return the resistors, capacitors and devices of an extracted netlist"""
    if not Path(path).is_file():
        raise CostError(f"no extracted netlist {path}")
    counts = {"R": 0, "C": 0, "X": 0}
    for line in Path(path).read_text().splitlines():
        first = line[:1].upper()
        if first in counts:
            counts[first] += 1
    return counts


def measure_extraction(root, out):
    """Return the cost of signoff's extraction, which each signoff sim repeats before its runs"""
    folder = Path(out) / "pex"
    command = ["signoff", "run", CONFIG, "--only", "pex", "-j", CI_CORES, "--out", folder]
    result, cpu, wall = timed(command, root)
    report = read_report(folder, ("pex",))
    if result.returncode != 0 or report["checks"]["pex"]["status"] != "pass":
        raise CostError(f"signoff run --only pex failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    counts = netlist_counts(folder / "netlists" / f"{CELL}.spice")

    # Compare the resistors counted here with signoff's own count
    text = " ".join(item.get("text", "") for item in report["checks"]["pex"]["items"])
    stated = RESISTORS.search(text)
    if not stated:
        raise CostError(f"signoff's pex item states no resistor count: {text}")
    if int(stated[1]) != counts["R"]:
        raise CostError(f"{counts['R']} resistors counted in the extracted netlist, signoff states {stated[1]}")
    figures = {"extraction.cpu_s": cpu, "extraction.wall_s": wall, "netlist.resistors": float(counts["R"]),
               "netlist.capacitors": float(counts["C"]), "netlist.devices": float(counts["X"])}
    return figures, display(command)


def measure_checks(root, out):
    folder = Path(out) / "checks"
    command = ["signoff", "run", CONFIG, "--only", ",".join(LAYOUT_CHECKS), "-j", CI_CORES, "--out", folder]
    result, cpu, wall = timed(command, root)

    # Accept a failed check, which still took its time, but no crash
    if result.returncode not in (0, 1):
        raise CostError(f"signoff run --only {','.join(LAYOUT_CHECKS)} failed: {result.stdout[-2000:]}")
    report = read_report(folder, LAYOUT_CHECKS)
    figures = {"checks.cpu_s": cpu, "checks.wall_s": wall}
    for check in LAYOUT_CHECKS:
        figures[f"checks.{check}_s"] = float(report["checks"][check]["seconds"])
        figures[f"checks.{check}_passed"] = float(report["checks"][check]["status"] == "pass")
    return figures, display(command)


def measure_build(root, out):
    """Return the CPU seconds of the netlist and the GDS that a fault's build remakes"""
    folder = Path(out) / "build"
    steps = (("netlist", ".venv-hdl21/bin/python", "skimdacsizer.netlist", f"netlist/{CELL}.spice"),
             ("gds", ".venv/bin/python", "skimdacsizer.layout", f"gds/{CELL}.gds"))
    figures, commands = {}, []
    for name, python, module, target in steps:
        (folder / target).unlink(missing_ok=True)
        command = [Path(root) / python, "-m", module, "--params", PARAMS, "--out", folder / target]
        result, cpu, wall = timed(command, root)
        if result.returncode != 0 or not (folder / target).is_file():
            raise CostError(f"{module} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
        figures[f"build.{name}_cpu_s"] = cpu
        figures[f"build.{name}_wall_s"] = wall
        commands.append(display(command))
    return figures, commands


def display(command):
    return " ".join(str(part) for part in command)


def measure(root, out):
    """Measure every figure of the cost table in one project root and return the figures and the commands run"""
    config = read_config(root)
    scripted = command_benches(config)
    figures, commands = {}, []
    LOADS.clear()

    # Extraction, layout checks and build
    for step in (measure_extraction, measure_checks):
        found, command = step(root, out)
        figures.update(found)
        commands.append(command)
    found, build_commands = measure_build(root, out)
    figures.update(found)
    commands += build_commands

    # One call of each bench at two points at once
    for bench in bench_names(config):
        found, command, runs = measure_bench(root, out, bench, bench, MEASURE_SUPPLY, bench in scripted)
        figures.update(found)
        commands.append(command)
        if bench == CLOCKED_BENCH:
            found, command, _ = measure_bench(root, out, CLOCKED_KIND, bench, CLOCKED_SUPPLY, bench in scripted)
            figures.update(found)
            commands.append(command)

        # Rerun the extracted decks of the KLU bench on the default solver, under the same load
        if bench == SPARSE_BENCH:
            if runs is None:
                raise CostError(f"bench {bench} ran past {CALL_LIMIT_S} s, so it has no deck to rerun on Sparse")
            if bench not in scripted:
                raise CostError(f"bench {bench} has no control script, so it leaves no composed deck to rerun")
            found, sparse_commands = measure_sparse(out, runs)
            figures.update(found)
            commands += sparse_commands

    # The bench of each planted fault on a copy with the fault in it
    rows = sign_off_runs(config)[1]
    for name, patch, row in planted_faults(config):
        if row not in rows:
            raise CostError(f"fault {name} fails row {row}, which the sign-off does not run")
        bench = rows[row][0]
        found, fault_commands = measure_fault(root, out, name, patch, bench, bench in scripted)
        figures.update(found)
        commands += fault_commands
    figures["machine.load"] = sum(LOADS) / len(LOADS)
    return figures, [command.replace(f"{Path(root).resolve()}/", "") for command in commands]


# Two-core CI run

def read_ci_log(path):
    """Return the wall seconds of a CI run from its log: the whole run, each step, and each check of signoff

    The log must hold a passed CI run whose sign-off is a whole one (SIGNOFF PASS or OPEN), with the spec and faults
    checks timed. A line of .ci/run or signoff that does not parse, a step without its end, or a failed step fails.
    """
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no CI log {path}")
    steps, checks, absent, verdicts, totals = [], {}, [], [], []
    open_step, check_step = None, set()
    for number, raw in enumerate(path.read_text(errors="replace").split("\n"), start=1):
        line = raw.rstrip("\r")
        where = f"{path}:{number}"
        if line.startswith("== "):
            if match := STEP_BEGIN.match(line):
                if open_step is not None:
                    raise CostError(f"{where}: step {match['name']} begins before step {open_step} has ended")
                open_step = match["name"]
            elif match := STEP_END.match(line):
                if match["name"] != open_step:
                    raise CostError(f"{where}: step {match['name']} ends, but the step begun is {open_step}")
                if match["exit"] is not None:
                    raise CostError(f"{where}: step {open_step} failed with exit {match['exit']}, so the run is no "
                                    "whole CI run")
                steps.append((open_step, int(match["seconds"]), int(match["all"])))
                open_step = None
            else:
                raise CostError(f"{where}: unparsed step line: {line}")
        elif "items passed," in line:
            match = CHECK_LINE.match(line)
            if not match:
                raise CostError(f"{where}: unparsed check line: {line}")
            if match["name"] in checks or match["name"] in absent:
                raise CostError(f"{where}: check {match['name']} is printed twice")
            checks[match["name"]] = (match["status"], int(match["seconds"]))
            check_step.add(open_step)
        elif line.startswith("N/A "):
            match = NOT_APPLICABLE.match(line)
            if not match:
                raise CostError(f"{where}: unparsed check line: {line}")
            absent.append(match["name"])
            check_step.add(open_step)
        elif line.startswith("SIGNOFF "):
            match = VERDICT.match(line)
            if not match:
                raise CostError(f"{where}: unparsed verdict: {line}")
            verdicts.append(match["verdict"])
        elif line.startswith("ci: "):
            match = CI_PASSED.match(line)
            if not match:
                raise CostError(f"{where}: the CI run did not pass: {line}")
            totals.append(int(match["seconds"]))

    # Whole run, whole sign-off
    if open_step is not None:
        raise CostError(f"{path}: step {open_step} has no end")
    if not steps:
        raise CostError(f"{path} holds no step of .ci/run")
    if len(totals) != 1:
        raise CostError(f"{path} holds {len(totals)} lines 'ci: passed in N s', expected one")
    if len(verdicts) != 1:
        raise CostError(f"{path} holds {len(verdicts)} sign-off verdicts, expected one")
    if verdicts[0] not in ("PASS", "OPEN"):
        raise CostError(f"{path}: the sign-off ended SIGNOFF {verdicts[0]}, so it is no whole sign-off")
    for check in (SPEC_CHECK, FAULT_CHECK):
        if check not in checks:
            raise CostError(f"{path} gives no time for the {check} check")
    if len(check_step) != 1 or None in check_step:
        raise CostError(f"{path}: the checks of signoff are not printed within one step of .ci/run")
    signoff_step = check_step.pop()

    # Cross-check the times, each printed in whole seconds
    total = totals[0]
    if steps[-1][2] > total or sum(seconds for _, seconds, _ in steps) > total + len(steps):
        raise CostError(f"{path}: the steps take longer than the {total} s of the whole run")
    step_seconds = {name: seconds for name, seconds, _ in steps}
    for check in (SPEC_CHECK, FAULT_CHECK):
        if checks[check][1] > step_seconds[signoff_step] + 1:
            raise CostError(f"{path}: the {check} check took {checks[check][1]} s, longer than its step "
                            f"{signoff_step} ({step_seconds[signoff_step]} s)")
    return {"total_s": float(total), "steps": [(name, float(seconds)) for name, seconds, _ in steps],
            "checks": {name: (status, float(seconds)) for name, (status, seconds) in checks.items()},
            "not_applicable": absent, "verdict": verdicts[0], "signoff_step": signoff_step}


def find_ci_log(path, given):
    """Return the CI run read from a log, or None where the default log does not exist; a given log must exist"""
    if not Path(path).is_file() and not given:
        return None
    return read_ci_log(path)


# Derived figures

def overhead(figures, kind, figure):
    """Return the extraction's CPU or wall seconds that a call of a kind spent before its runs"""
    if figures.get(f"{kind}.schematic"):
        return 0.0
    if f"extraction.{figure}" not in figures:
        raise CostError(f"no measured extraction.{figure}")
    return figures[f"extraction.{figure}"]


def per_run(figures, kind):
    """Return the CPU seconds of one run of a kind: the call's CPU less one extraction, over its runs"""
    for key in (f"{kind}.call_cpu_s", f"{kind}.runs"):
        if key not in figures:
            raise CostError(f"no measured {key}")
    runs = figures[f"{kind}.runs"]
    if runs < 1:
        raise CostError(f"no measured run of {kind}")
    cost = (figures[f"{kind}.call_cpu_s"] - overhead(figures, kind, "cpu_s")) / runs
    if cost <= 0:
        raise CostError(f"{kind} cost less than its extraction, so its runs were not measured")
    return cost


def measured_kinds(figures):
    return sorted({key.split(".")[0] for key in figures if key.endswith(".call_cpu_s")})


def scripted_kinds(figures):
    return sorted({key.split(".")[0] for key in figures if key.endswith(".ngspice_cpu_s")})


def wall_ratio(figures, kind):
    """Return a run's CPU seconds over the call's wall seconds less the extraction's, and fail above the maximum

    Two runs at once each take one core, so one run's CPU time is at most the wall time after the extraction.
    """
    wall = figures[f"{kind}.wall_s"] - overhead(figures, kind, "wall_s")
    if wall <= 0:
        raise CostError(f"{kind} took less wall time than its extraction")
    ratio = per_run(figures, kind) / wall
    if ratio > WALL_RATIO_MAX:
        raise CostError(f"{kind}: {ratio:.2f} CPU s per run for each wall second, above {WALL_RATIO_MAX}")
    return ratio


def script_parts(figures, kind):
    """Return the control script's and the extracted run's CPU seconds of one run, and their sum over the run's cost

    Both parts are within the call's CPU time, so their sum can't pass the run's cost by more than the maximum ratio.
    """
    runs = figures[f"{kind}.runs"]
    script = (figures[f"{kind}.start_cpu_s"] + figures[f"{kind}.script_cpu_s"]) / runs
    extracted = figures[f"{kind}.ngspice_cpu_s"] / runs
    share = (script + extracted) / per_run(figures, kind)
    if share > PARTS_RATIO_MAX:
        raise CostError(f"{kind}: the control script printed {script + extracted:.1f} CPU s a run, {share:.2f} of the "
                        f"run's share of the call, above {PARTS_RATIO_MAX}")
    return script, extracted, share


def greatest(items, key):
    """Return the item with the greatest key(item)"""
    if not items:
        raise CostError("nothing to pick the greatest from")
    return max(items, key=key)


def chains(costs, cores=CI_CORES):
    """Return the core and the end of each job, each started in order on the first free core, and each core's end"""
    ends = [0.0] * cores
    placed = []
    for cost in costs:
        core = min(range(cores), key=lambda index: ends[index])
        ends[core] += cost
        placed.append((core, ends[core]))
    return placed, ends


# Projection

def run_cost(figures, kind):
    """Return the CPU seconds of one run of a kind and how it was found: measured, or as its stand-in"""
    if f"{kind}.over_s" in figures:
        raise CostError(f"{kind} ran past {CALL_LIMIT_S} s a call, so the sign-off can't be projected")
    if f"{kind}.call_cpu_s" in figures:
        return per_run(figures, kind), "measured"
    if kind in STAND_INS:
        stand_in = STAND_INS[kind][0]
        return run_cost(figures, stand_in)[0], f"as {stand_in}"
    raise CostError(f"no measured run of {kind} and no bench that stands in for it")


def step(label, runs, cpu_per_run, cpu_s, minutes, group):
    return {"label": label, "runs": runs, "per_run": cpu_per_run, "cpu_min": None if cpu_s is None else cpu_s / 60,
            "minutes": minutes, "group": group}


def fault_cost(figures, rows, name, fails, views, cores):
    """Return the runs, the CPU seconds per run and the wall seconds of one fault copy on its cores

    A fault whose planted runs were measured costs what they cost; any other costs a clean run of its row's bench. A
    spec fault reruns its row on its own cores, one run after another on each.
    """
    build = sum(figures[f"build.{view}_cpu_s"] for view in views)
    if fails.startswith("spec:"):
        row = fails.split(":", 1)[1]
        if row not in rows:
            raise CostError(f"fault fails row {row}, which the sign-off does not run")
        bench, runs = rows[row]
        planted = f"fault_{name}"
        if f"{planted}.over_s" in figures:
            raise CostError(f"the bench of fault {name} ran past {CALL_LIMIT_S} s a call")
        if f"{planted}.call_cpu_s" in figures:
            cost = per_run(figures, planted)
        else:
            cost = run_cost(figures, bench)[0]
        return runs, cost, build + figures["extraction.cpu_s"] + runs * cost / cores
    if fails == "lvs":
        return 0, None, build + figures["extraction.cpu_s"]
    if fails == "check-layout":
        return 1, LAYOUT_CHECK_BUDGET_S, build + LAYOUT_CHECK_BUDGET_S
    raise CostError(f"no cost for a fault that fails {fails}")


def project(figures, counts, rows, faults=FAULTS, fixed=FIXED_STEPS):
    """Return the steps of a sign-off with their minutes on two cores, the faults with their cores, and the total

    Signoff plants the faults side by side in the order listed, each with an equal share of the cores and at least
    one, so with more faults than cores each takes one core and the fault phase ends with the longer chain.
    """
    steps = [step(label, None, None, None, minutes, "fixed") for label, minutes, _ in fixed]

    # Build, then the layout checks in one signoff run
    build = figures["build.netlist_cpu_s"] + figures["build.gds_cpu_s"]
    steps.append(step("netlist and GDS build", 1, build, build, build / 60, "build"))
    steps.append(step("DRC, LVS and extraction", 1, figures["checks.cpu_s"], figures["checks.cpu_s"],
                      figures["checks.wall_s"] / 60, "checks"))

    # Benches, two runs at once
    for kind, runs in counts.items():
        if runs == 0:
            steps.append(step(f"{kind} (no row, not run)", 0, None, 0.0, 0.0, "bench"))
            continue
        cost, source = run_cost(figures, kind)
        label = kind if source == "measured" else f"{kind} ({source})"
        steps.append(step(label, runs, cost, runs * cost, runs * cost / 60 / CI_CORES, "bench"))

    # Faults, each on its own share of the cores
    cores = max(1, CI_CORES // len(faults)) if faults else CI_CORES
    planted = []
    for name, fails, views in faults:
        runs, cost, seconds = fault_cost(figures, rows, name, fails, views, cores)
        planted.append({"label": f"fault {name} ({fails})", "runs": runs, "per_run": cost, "seconds": seconds})
    placed, ends = chains([item["seconds"] for item in planted], max(1, CI_CORES // cores))
    for item, (core, end) in zip(planted, placed):
        item["core"], item["end_min"] = core + 1, end / 60
    phase = greatest(ends, lambda value: value) if faults else 0.0
    steps.append(step("faults (the later of the two cores)", None, None, None, phase / 60, "faults"))
    return steps, planted, sum(item["minutes"] for item in steps)


def standing(total):
    """Return where a projected total stands: within the aim, past the aim, or past the CI limit"""
    if total > CI_LIMIT_MIN:
        return "past the limit"
    if total > AIM_MIN:
        return "past the aim"
    return "within the aim"


def standing_sentence(total):
    state = standing(total)
    if state == "past the limit":
        return (f"The projected sign-off takes {total:.1f} minutes on two cores, which is past the CI limit of "
                f"{CI_LIMIT_MIN} minutes by {total - CI_LIMIT_MIN:.1f} minutes and past the aim of {AIM_MIN} by "
                f"{total - AIM_MIN:.1f}. It does not fit.")
    if state == "past the aim":
        return (f"The projected sign-off takes {total:.1f} minutes on two cores. It is within the CI limit of "
                f"{CI_LIMIT_MIN} minutes but past the aim of {AIM_MIN} by {total - AIM_MIN:.1f} minutes.")
    return (f"The projected sign-off takes {total:.1f} minutes on two cores, within the aim of {AIM_MIN} minutes and "
            f"the CI limit of {CI_LIMIT_MIN}.")


# Report

def number(value, form="{:.1f}"):
    if isinstance(value, str):
        return value
    return "-" if value is None else form.format(value)


def commit_of(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise CostError(f"{root} is no git working tree: {result.stderr.strip()}")
    changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    return result.stdout.strip(), bool(changed)


def supply_of(kind):
    return CLOCKED_SUPPLY if kind == CLOCKED_KIND else MEASURE_SUPPLY


def figure_rows(figures):
    """Return the rows of the measured figures: label, unit, value"""
    rows = []
    for kind in tried_kinds(figures):
        analyses = ANALYSES.get(kind, "")
        label = f"{kind} at {supply_of(kind):g} V" + (f", {analyses}" if analyses else "")
        schematic = figures.get(f"{kind}.schematic")
        if schematic:
            label += ", on the schematic"
        rows.append((f"{label}, CPU per run", "s", optional_run(figures, kind)))
        if f"{kind}.ngspice_cpu_s" in figures:
            script, extracted, _ = script_parts(figures, kind)
            rows.append((f"{kind}, of which the control script (schematic start and Python)", "s", script))
            rows.append((f"{kind}, of which the extracted ngspice run", "s", extracted))
            rows.append((f"{kind}, most iterations of one operating point of the extracted run", "",
                         figures[f"{kind}.op_iterations_max"]))
        call = "two runs at once" if schematic else "extraction, then two runs at once"
        rows.append((f"{kind}, wall time of the call ({call})", "s", call_wall(figures, kind)))
    for key, label, unit in (("extraction.cpu_s", "extraction before each signoff sim, CPU", "s"),
                             ("extraction.wall_s", "extraction before each signoff sim, wall", "s"),
                             ("checks.drc_s", "DRC as signoff reports it", "s"),
                             ("checks.lvs_s", "LVS as signoff reports it", "s"),
                             ("checks.pex_s", "extraction as signoff reports it", "s"),
                             ("checks.cpu_s", "DRC, LVS and extraction in one signoff run, CPU", "s"),
                             ("checks.wall_s", "DRC, LVS and extraction in one signoff run, wall", "s"),
                             ("build.netlist_cpu_s", "netlist build, CPU", "s"),
                             ("build.gds_cpu_s", "GDS build, CPU", "s"),
                             ("netlist.resistors", "resistors in the extracted netlist", ""),
                             ("netlist.capacitors", "capacitors in the extracted netlist", ""),
                             ("netlist.devices", "devices in the extracted netlist", ""),
                             ("machine.load", "load average of the machine before each call, mean", "")):
        rows.append((label, unit, figures.get(key)))
    return rows


def tried_kinds(figures):
    return sorted({key.split(".")[0] for key in figures if key.endswith((".call_cpu_s", ".over_s"))
                   and not key.startswith(f"{SPARSE_BENCH}_sparse.")})


def optional_run(figures, kind):
    """Return the CPU seconds of one run, the time after which its call was stopped, or None"""
    if f"{kind}.over_s" in figures:
        return f"over {figures[f'{kind}.over_s'] - overhead(figures, kind, 'wall_s'):.0f} (stopped)"
    return per_run(figures, kind) if f"{kind}.call_cpu_s" in figures else None


def call_wall(figures, kind):
    if f"{kind}.over_s" in figures:
        return f"over {figures[f'{kind}.over_s']:.0f} (stopped)"
    return figures.get(f"{kind}.wall_s")


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def schematic_note():
    if not SCHEMATIC_BENCHES:
        return ""
    names = listing(SCHEMATIC_BENCHES)
    if len(SCHEMATIC_BENCHES) == 1:
        return (f"The {names} bench probes device parameters, which the extracted netlist renumbers, so it was run on "
                "the schematic, where no extraction precedes the runs. ")
    return (f"The {names} benches probe device parameters, which the extracted netlist renumbers, so they were run on "
            "the schematic, where no extraction precedes the runs. ")


def plan_lines(figures):
    """The CPU time of one run of each measured bench beside what the plan allows it, and the benches over it"""
    kinds = [kind for kind in measured_kinds(figures) if kind in PLAN_RUN_CPU_S]
    if not kinds:
        return []
    lines = ["## Runs against the plan", "",
             "The plan allows each bench a CPU time for one run on the extracted netlist, measured with the other run "
             "of its call beside it.", "",
             "| bench | CPU s per run | plan, CPU s | within the plan |", "|---|---|---|---|"]
    over = []
    for kind in kinds:
        cost = per_run(figures, kind)
        within = cost <= PLAN_RUN_CPU_S[kind]
        if not within:
            over.append(kind)
        lines.append(f"| {kind} | {cost:.1f} | {PLAN_RUN_CPU_S[kind]:.0f} | {'yes' if within else 'no'} |")
    lines.append("")
    if over:
        lines += [f"Over the plan: {listing(over)}.", ""]
    return lines


def solver_lines(figures):
    """Return the section that compares the cmfb bench on KLU and on Sparse"""
    prefix = f"{SPARSE_BENCH}_sparse"
    lines = ["## The cmfb bench on KLU and on Sparse", "",
             f"The {SPARSE_BENCH} bench runs on ngspice's KLU solver. To compare, the composed deck of each extracted "
             f"run above (which includes its start) was run again with the word {SPARSE_SOLVER_WORD} taken out of its "
             "`.option` line, so that ngspice uses its default Sparse solver. The two reruns ran at once, as the "
             "measured runs did. The schematic start was not run again, and its CPU time is the same for both.", ""]
    if f"{prefix}.over_s" in figures:
        return lines + [f"The Sparse reruns were stopped after {figures[f'{prefix}.over_s']:.0f} s, so they give no "
                        "CPU time and no figure.", ""]
    lines += [f"| corner | extracted run on KLU, CPU s | on Sparse, CPU s | Sparse / KLU | {SPARSE_FIGURE} on KLU | "
              f"{SPARSE_FIGURE} on Sparse |", "|---|---|---|---|---|---|"]
    for corner in MEASURE_CORNERS:
        klu = figures[f"{SPARSE_BENCH}_klu.{corner}.cpu_s"]
        sparse = figures[f"{prefix}.{corner}.cpu_s"]
        lines.append(f"| {corner} | {klu:.1f} | {sparse:.1f} | {number(sparse / klu if klu > 0 else None, '{:.2f}')} | "
                     f"{figures[f'{SPARSE_BENCH}_klu.{corner}.{SPARSE_FIGURE}']:.4f} | "
                     f"{figures[f'{prefix}.{corner}.{SPARSE_FIGURE}']:.4f} |")
    differences = [abs(figures[f"{SPARSE_BENCH}_klu.{corner}.{SPARSE_FIGURE}"]
                       - figures[f"{prefix}.{corner}.{SPARSE_FIGURE}"]) for corner in MEASURE_CORNERS]
    lines += ["", f"The two solvers give {SPARSE_FIGURE} within {max(differences):.4f} mV of each other. The two "
              f"reruns took {figures[f'{prefix}.wall_s']:.1f} s of wall time.", ""]
    return lines


def ci_lines(ci, ci_path, total, planted_total, today_total, today_phase, today_benches, whole_benches):
    """Return the section that sets a CI run pinned to two cores beside the projection"""
    lines = ["## CI on two cores", ""]
    if ci is None:
        return lines + [f"No two-core CI run was read: there is no log {ci_path}. Such a log is the output of "
                        f"`{CI_COMMAND}`, and this table reads it when it is there. The projection of today's "
                        "configuration, which charges the same measured costs for only the benches, faults and fixed "
                        "steps that the configuration and the pending list have today, gives "
                        f"{today_total:.1f} minutes in all, {today_benches:.1f} minutes of benches and "
                        f"{today_phase:.1f} minutes of faults.", ""]
    checks = ci["checks"]
    lines += [f"The log {ci_path} holds the output of `{CI_COMMAND}`, which ended SIGNOFF {ci['verdict']}. The "
              "projection of today's configuration charges the same measured costs, but only for the benches, faults "
              "and fixed steps that the configuration and the pending list have today.", "",
              "| figure | projection, whole sign-off | projection, today's configuration | CI run on two cores |",
              "|---|---|---|---|",
              f"| total wall time, minutes | {total:.1f} | {today_total:.1f} | {ci['total_s'] / 60:.1f} |",
              f"| benches (spec check), minutes | {whole_benches:.1f} | {today_benches:.1f} | "
              f"{checks[SPEC_CHECK][1] / 60:.1f} |",
              f"| fault phase (faults check), minutes | {planted_total:.1f} | {today_phase:.1f} | "
              f"{checks[FAULT_CHECK][1] / 60:.1f} |", ""]
    lines += ["Each step of the CI run and each check of its sign-off took the wall time below.", "",
              "| step or check | wall s |", "|---|---|"]
    lines += [f"| {name} | {seconds:.0f} |" for name, seconds in ci["steps"]]
    lines += [f"| {name} check ({status.lower()}) | {seconds:.0f} |" for name, (status, seconds) in checks.items()]
    lines += [""]
    if ci["not_applicable"]:
        names = ci["not_applicable"]
        noun = "check" if len(names) == 1 else "checks"
        lines += [f"The {noun} {listing(names)} had nothing to judge.", ""]
    return lines


def report(figures, commit, changed, counts, rows, commands, today, ci, ci_path, faults=FAULTS):
    steps, planted, total = project(figures, counts, rows, faults=faults)
    phase = by_group(steps, "faults")
    whole_benches = by_group(steps, "bench")
    fixed, today_counts, today_rows, today_faults = today
    today_steps, _, today_total = project(figures, today_counts, today_rows, faults=today_faults, fixed=fixed)
    today_benches = by_group(today_steps, "bench")
    tree = f"the working tree at commit {commit}" + (" with its uncommitted changes" if changed else "")
    scripted = scripted_kinds(figures)

    lines = ["# Sign-off cost on two cores", "",
             "Generated by `python -m skimdacsizer.review.cost` from the runs listed at the end. Do not edit.", "",
             f"The sign-off that CI runs must finish within {CI_LIMIT_MIN} minutes on a machine with two cores, and "
             f"the projection is kept under {AIM_MIN} minutes. Each bench of the configuration was run on the extracted "
             f"netlist at {' and '.join(MEASURE_CORNERS)}, {MEASURE_TEMPERATURE} C and {MEASURE_SUPPLY:g} V, and the "
             f"{CLOCKED_BENCH} bench also at {CLOCKED_SUPPLY:g} V, where it adds its clocked transient. The two runs "
             "of each call ran at once, as in CI, and the CPU time of one run is the CPU time of the whole "
             f"`signoff sim` call, less one extraction, over its two runs. {schematic_note()}A call still running after "
             f"{CALL_LIMIT_S} s was stopped, and its bench is listed as over that time.", ""]
    if scripted:
        names = listing(sorted({bench_of(kind) for kind in scripted}))
        lines += [f"The {names} benches run through their control script, which first solves the operating point of "
                  "each DC state on the schematic and then runs the deck on the extracted netlist from that start. A "
                  "run of these benches therefore costs its control script (the schematic start and the Python script, "
                  "as the script prints them) and the extracted ngspice run, and the rest of its CPU time is signoff's "
                  "own work in the call.", ""]
    lines += [f"The runs were made on {tree}. The figures of earlier designs are kept in the git history of this "
              "report.", ""]

    # Measured figures
    lines += ["## Measured figures", "", "| figure | unit | value |", "|---|---|---|"]
    for label, unit, value in figure_rows(figures):
        form = "{:.0f}" if unit == "" and not label.startswith("load") else "{:.1f}"
        lines.append(f"| {label} | {unit} | {number(value, form)} |")
    lines.append("")

    # Each measured run against the plan's CPU time for it
    lines += plan_lines(figures)

    # The solvers of the cmfb bench
    lines += solver_lines(figures)

    # Projection
    lines += ["## Projection", "", "| step | runs | CPU s per run | CPU minutes | minutes on two cores |",
              "|---|---|---|---|---|"]
    for item in steps:
        runs = "-" if item["runs"] is None else str(item["runs"])
        lines.append(f"| {item['label']} | {runs} | {number(item['per_run'])} | {number(item['cpu_min'])} | "
                     f"{item['minutes']:.1f} |")
    lines.append(f"| total | | | | {total:.1f} |")
    costliest = greatest([item for item in steps if item["group"] in ("bench", "faults")], lambda item: item["minutes"])
    lines += ["", standing_sentence(total) + f" The costliest step is {costliest['label']}, at "
              f"{costliest['minutes']:.1f} minutes.", ""]

    # Benches still to come and the assumptions
    stand_ins = sorted(kind for kind in counts if counts[kind] and run_cost(figures, kind)[1] != "measured")
    if stand_ins:
        lines += ["Each bench still to come is charged as a run of today's bench that simulates the same kind of "
                  "circuit, at that bench's measured cost.", "",
                  "| bench still to come | runs in a sign-off | charged as | what one run simulates |",
                  "|---|---|---|---|"]
        lines += [f"| {kind} | {counts[kind]} | {STAND_INS[kind][0]} at {supply_of(STAND_INS[kind][0]):g} V | "
                  f"{STAND_INS[kind][1]} |" for kind in stand_ins] + [""]
    lines += [
        "The projection assumes that the fixed steps take the plan's minutes and that DRC, LVS and extraction take the "
        "wall time of one `signoff run`. Every run costs what its kind cost at the two measured points, control script "
        "included, runs of one bench at one point serve every row that reads them, and a bench with no row is not run. "
        "Benches run two at once. A spec fault's run costs what a run of its bench cost with the fault planted where "
        "that was measured, and a clean run where it was not. The LVS fault rebuilds the GDS and extracts it, and the "
        f"layout-check fault rebuilds the GDS and runs that check at {LAYOUT_CHECK_BUDGET_S:.0f} CPU s. LEF, the model "
        "and the stretch rows without samples are not counted. CPU times rise with the load of the shared machine, so "
        "two runs of this table can differ by that alone.", ""]

    # Faults
    cores = max(1, CI_CORES // len(faults))
    lines += ["### Fault phase", "",
              f"Signoff plants the faults in the order listed, {CI_CORES // cores} copies at a time with "
              f"{cores} of the {CI_CORES} cores each, and starts each as soon as a copy ends. A spec fault rebuilds "
              "the netlist and the GDS, extracts them and reruns its row's runs one after another.", "",
              "| fault | runs | CPU s per run | minutes on its core | core | ends, minutes into the phase |",
              "|---|---|---|---|---|---|"]
    for item in planted:
        runs = "-" if item["runs"] is None else str(item["runs"])
        lines.append(f"| {item['label']} | {runs} | {number(item['per_run'])} | {item['seconds'] / 60:.1f} | "
                     f"{item['core']} | {item['end_min']:.1f} |")
    ends = {}
    for item in planted:
        ends[item["core"]] = max(ends.get(item["core"], 0.0), item["end_min"])
    later = max(ends, key=ends.get)
    lines += ["", "The cores end at " + " and ".join(f"{ends[core]:.1f} minutes (core {core})" for core in sorted(ends))
              + f", so the fault phase takes {phase:.1f} minutes, the chain of core {later}.", ""]

    # CI run
    today_phase = by_group(today_steps, "faults")
    lines += ci_lines(ci, ci_path, total, phase, today_total, today_phase, today_benches, whole_benches)

    # Cross-checks
    lines += ["## Cross-checks", "",
              "One run takes one core, so its CPU time is at most the wall time of the call less the extraction's. A "
              f"ratio above {WALL_RATIO_MAX} fails the table, and one below {WALL_RATIO_LOADED} means the machine "
              "was loaded by other work.", "",
              "| kind of run | CPU s per run | wall s less extraction | ratio |", "|---|---|---|---|"]
    for kind in measured_kinds(figures):
        value = wall_ratio(figures, kind)
        note = " (loaded)" if value < WALL_RATIO_LOADED else ""
        lines.append(f"| {kind} | {per_run(figures, kind):.1f} | "
                     f"{figures[f'{kind}.wall_s'] - overhead(figures, kind, 'wall_s'):.1f} | {value:.2f}{note} |")
    if scripted:
        lines += ["", "The control script prints the CPU time of its schematic start, of its extracted run and of "
                  "itself. Their sum is part of the run's share of the call, so a sum above "
                  f"{PARTS_RATIO_MAX} of that share fails the table. Every run of these benches printed a start of more "
                  "than zero CPU seconds, so none ran without it.", "",
                  "| kind of run | CPU s per run | control script | extracted run | rest | printed / per run |",
                  "|---|---|---|---|---|---|"]
        for kind in scripted:
            script, extracted, share = script_parts(figures, kind)
            lines.append(f"| {kind} | {per_run(figures, kind):.1f} | {script:.1f} | {extracted:.1f} | "
                         f"{per_run(figures, kind) - script - extracted:.1f} | {share:.2f} |")
    failed = [check for check in LAYOUT_CHECKS if not figures.get(f"checks.{check}_passed", 1.0)]
    if failed:
        lines += ["", f"Note that {', '.join(failed)} failed in that run, so its time may differ from a passing one."]
    check_sum = sum(figures[f"checks.{check}_s"] for check in LAYOUT_CHECKS)
    lines += ["", f"The DRC, LVS and extraction that signoff reports add up to {check_sum:.1f} s, against "
              f"{figures['checks.cpu_s']:.1f} CPU s measured for the whole call. The netlist and GDS builds, each one "
              f"process, took {figures['build.netlist_cpu_s'] + figures['build.gds_cpu_s']:.1f} CPU s in "
              f"{figures['build.netlist_wall_s'] + figures['build.gds_wall_s']:.1f} s of wall time. The resistors "
              "counted in the extracted netlist equal the number that signoff states for it.", ""]

    # Runs
    lines += ["## Runs", ""] + [f"- `{command}`" for command in commands] + [""]
    return lines, total


def by_group(steps, group):
    return sum(item["minutes"] for item in steps if item["group"] == group)


def write(path, lines):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    print(f"cost: wrote {path}", flush=True)


def read_figures(path):
    """Figures and commands of an earlier measurement"""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no figures file {path}")
    try:
        kept = json.loads(path.read_text())
        figures, commands = kept["figures"], kept["commands"]
    except (ValueError, KeyError, TypeError):
        raise CostError(f"{path} holds no figures and commands of a measurement") from None
    if not isinstance(figures, dict) or not figures or not all(isinstance(value, (int, float)) for value in figures.values()):
        raise CostError(f"{path} holds figures that are not numbers")
    if not isinstance(commands, list) or not all(isinstance(command, str) for command in commands):
        raise CostError(f"{path} holds commands that are not text")
    return figures, commands


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the cost of each bench and project the sign-off on two cores")
    parser.add_argument("--root", default=".", help="project root to measure")
    parser.add_argument("--out", required=True, help="report to write")
    parser.add_argument("--ci-log", help=f"log of `{CI_COMMAND}` (default {CI_LOG}, read when it is there)")
    parser.add_argument("--figures", help=f"write the report from the figures of an earlier measurement, kept in "
                                          f"{OUT}/{FIGURES_FILE}, in place of measuring again")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    ci_path = args.ci_log or CI_LOG
    try:
        commit, changed = commit_of(root)
        config = read_config(root)
        counts, rows = sign_off_runs(config)
        today = todays_work(config, counts, rows, read_pending(root))

        # Read the CI log before the measurement, so that a missing one fails at once
        ci = find_ci_log(root / ci_path, given=args.ci_log is not None)
        print(f"cost: {'no two-core CI run was read, there is no ' + ci_path if ci is None else 'read ' + ci_path}",
              flush=True)

        if args.figures:
            figures, commands = read_figures(args.figures)
        else:
            figures, commands = measure(root, root / OUT)
            (root / OUT / FIGURES_FILE).write_text(json.dumps({"figures": figures, "commands": commands}, indent=1))
        lines, total = report(figures, commit, changed, counts, rows, commands, today, ci, ci_path, all_faults(config))
        write(args.out, lines)
        print(f"cost: the projected sign-off takes {total:.1f} minutes on two cores, {standing(total)} "
              f"(aim {AIM_MIN}, limit {CI_LIMIT_MIN})", flush=True)
        if ci is None:
            print("cost: no two-core CI run was read", flush=True)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
