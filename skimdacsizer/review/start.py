"""Review of the bench start"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from skimdacsizer.review import LINE, MORE, NUMBER, ReviewError, run_folder, write

CONFIG = "signoff/mdac_ota.toml"
PARAMS = "design/mdac_ota.params.json"
OUT = "build/review/start"
BENCHES = ("ac", "cmfb", "mdac")

# Cores that one signoff sim may use, and the cores of a planted case's single run
CORES = 4
CASE_CORES = 1

# Points of the review, one call for each temperature and supply: corners, temperature, supply
GROUPS = ((("tt",), 27, 1.8), (("sf", "ss", "fs"), -40, 1.62), (("ff",), 125, 1.98))
STARTS = (0.0, 1.0)

# Figures that each bench prints wherever it finds its operating point right
BENCH_FIGURES = {
    "ac": ("gain_db", "ugf_mhz", "pm_open_deg", "op_vod_mv", "op_vocm_error_mv", "op_vcmi_v", "op_tail_vsd_v",
           "idd_servo_ma"),
    "cmfb": ("cm_error_mv", "cm_ratio", "cm_kick_mv"),
    "mdac": ("settle_ns", "final_error_pct", "step_low_v", "step_high_v"),
}

# The ac bench adds its clocked supply current at this supply only
CLOCKED_FIGURE = "idd_ma"
CLOCKED_SUPPLY = 1.8

# Operating-point figures of the ac bench, which a change of its other figures is read against
OP_FIGURES = ("op_vod_mv", "op_vocm_error_mv", "op_vcmi_v", "op_tail_vsd_v", "idd_servo_ma")

# Largest change that the start may make to a figure, by the ending of its name: ending, unit, limit
LIMITS = (("_db", "dB", 0.01), ("_mhz", "MHz", 0.1), ("_deg", "degree", 0.1), ("_ua", "uA", 0.1),
          ("_ma", "mA", 1e-4), ("_mv", "mV", 0.1), ("_v", "V", 1e-4), ("_ns", "ns", 0.1), ("_pct", "%", 0.001))

# Figures that skimdacsizer.start adds to the deck's own
START_FIGURES = ("op_count", "op_iterations_max", "cpu_start_s", "cpu_run_s", "cpu_script_s")

# Output common-mode reference of the benches, in V
VOCM = 0.6

# Newton iterations that one operating point may take from the start
ITERATIONS_MAX = 50

# Planted cases, each run once at this point in a copy of the project
CASE_POINT = ("tt", 27, 1.62)
OTHER_CODE_PATCH = "tests/faults/start_of_other_code.patch"
SENSE_PATCH = "tests/faults/cmfb_sense_inverted.patch"

# Lines of a run's logs
PAIR = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")
LOG_VALUE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*$")
OP_LINE = re.compile(r"^start: run operating point (\d+) \(after (.+)\): (\d+) iterations\s*$")
NO_FIGURE = re.compile(r"^bench: .*no figure\s*$")
CRASH = re.compile(r"^(Error: start of bench|Traceback)")
PHASE_LINE = re.compile(rf"^bench: code ({NUMBER}), alternate ({NUMBER}), phase (\d+), sequence (\d+): end ({NUMBER}) mV, "
                        rf"ratio ({NUMBER}), last 2 ns from ({NUMBER}) to ({NUMBER}) mV\s*$")
KICK_LINE = re.compile(rf"^bench: code ({NUMBER}), alternate ({NUMBER}), phase (\d+): kick ({NUMBER}) mV\s*$")


# Reading the runs

def parse_runs(text, bench):
    """Return every run of one bench that signoff sim printed, a figure printed more than once as (low, high)

    A run whose line holds no figure at all keeps that line as its message, and a line that mixes figures with other
    words is garbled.
    """
    runs = []
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = LINE.match(line)
        if not match:
            raise ReviewError(f"unparsed line: {line}")
        point = dict(setting.split("=", 1) for setting in match["settings"].split())
        point["corner"] = match["corner"]
        if "temp" not in point or "vdd" not in point:
            raise ReviewError(f"run without its temperature and supply: {line}")
        rest = MORE.sub("", match["rest"])
        pairs = [PAIR.match(item.strip()) for item in rest.split(", ")]
        figures, message = {}, None
        if all(pairs):
            for pair in pairs:
                figures[pair[1]] = float(pair[2]) if pair[3] is None else (float(pair[2]), float(pair[3]))
        elif any(pairs):
            raise ReviewError(f"garbled line: {line}")
        else:
            message = match["rest"]
        runs.append({"bench": bench, "point": point, "figures": figures, "message": message,
                     "truncated": rest != match["rest"]})
    if not runs:
        raise ReviewError(f"no run of bench {bench} in the output")
    return runs


def log_values(text):
    """Return the figures that a log prints as "name = number", a name printed more than once as (low, high)"""
    seen = {}
    for line in text.splitlines():
        found = LOG_VALUE.match(line)
        if found:
            seen.setdefault(found[1], []).append(float(found[2]))
    return {name: values[0] if len(values) == 1 else (min(values), max(values)) for name, values in seen.items()}


def operating_points(text):
    """Return (number, label, iterations) of every operating point of the extracted run, from command.log"""
    counts = []
    for line in text.splitlines():
        found = OP_LINE.match(line.strip())
        if found:
            counts.append((int(found[1]), found[2], int(found[3])))
    if [number for number, _, _ in counts] != list(range(1, len(counts) + 1)):
        raise ReviewError("the operating points of the run are not numbered 1 to N")
    return counts


def check_counts(run):
    """Fail unless op_count and op_iterations_max agree with the operating points that command.log lists"""
    counts, figures = run["counts"], run["figures"]
    if "op_count" not in figures:
        if counts:
            raise ReviewError(f"run at {describe(run)} lists {len(counts)} operating points and prints no op_count")
        return
    if figures["op_count"] != len(counts):
        raise ReviewError(f"run at {describe(run)} prints op_count = {figures['op_count']:g}, "
                          f"and its command.log lists {len(counts)} operating points")
    largest = max(iterations for _, _, iterations in counts)
    if figures.get("op_iterations_max") != largest:
        raise ReviewError(f"run at {describe(run)} prints op_iterations_max = {figures.get('op_iterations_max')}, "
                          f"and the largest count in its command.log is {largest}")


def key_of(point):
    return point["corner"], float(point["temp"]), float(point["vdd"]), float(point.get("start", 1))


def describe(run):
    point = run["point"]
    text = f"{run['bench']} {point['corner']}, {float(point['temp']):g} C, {float(point['vdd']):g} V"
    return text + (f", start={float(point['start']):g}" if "start" in point else "")


def load_runs(text, out, bench, keys):
    """Return the runs of one bench at exactly the given points, each with its logs read"""
    runs = parse_runs(text, bench)
    found = {}
    for run in runs:
        key = key_of(run["point"])
        if key in found:
            raise ReviewError(f"two runs at {describe(run)}")
        found[key] = run
    if set(found) != set(keys):
        missing = sorted(set(keys) - set(found))
        extra = sorted(set(found) - set(keys))
        raise ReviewError(f"bench {bench} printed no run at {missing}" if missing else f"bench {bench} ran at {extra} too")
    for run in runs:
        folder = run_folder(out, bench, run["point"])
        log = folder / "command.log"
        if not log.is_file():
            raise ReviewError(f"no {log} for the run at {describe(run)}")
        log_text = log.read_text(errors="replace")
        crash = [line for line in log_text.splitlines() if CRASH.match(line)]
        if crash:
            raise ReviewError(f"run at {describe(run)} crashed: {crash[0]}")
        if run.pop("truncated"):
            run["figures"] = log_values(log_text)
        run["folder"] = folder
        run["counts"] = operating_points(log_text)
        run["reasons"] = [line.strip() for line in log_text.splitlines() if NO_FIGURE.match(line.strip())]
        if run["message"] is not None and not run["reasons"]:
            raise ReviewError(f"run at {describe(run)} gave no figure and no reason: {run['message']}")
        check_counts(run)
    return [found[key] for key in keys]


# Comparison

def limit_of(name):
    """Return the unit and the largest allowed change of a figure, or None for a figure without a unit"""
    for ending, unit, limit in LIMITS:
        if name.endswith(ending):
            return unit, limit
    return None


def difference(without, with_start):
    """Return the change of a figure from the run without the start to the run with it

    A figure printed more than once is a range, and its change is the larger change of its two ends.
    """
    if not isinstance(without, tuple) and not isinstance(with_start, tuple):
        return with_start - without
    low = lambda value: value[0] if isinstance(value, tuple) else value
    high = lambda value: value[1] if isinstance(value, tuple) else value
    changes = (low(with_start) - low(without), high(with_start) - high(without))
    return max(changes, key=abs)


def judge(name, without, with_start):
    """Return the change of one figure at one point and its verdict: within, miss, unjudged or one side"""
    if without is None and with_start is None:
        raise ReviewError(f"neither run printed {name}")
    unit = limit_of(name)
    if without is None or with_start is None:
        return {"change": None, "limit": unit, "verdict": "one side"}
    change = difference(without, with_start)
    if unit is None:
        return {"change": change, "limit": None, "verdict": "unjudged"}
    return {"change": change, "limit": unit, "verdict": "miss" if abs(change) > unit[1] else "within"}


def largest(changes):
    """Return the (point, change) of greatest size from (point, change) pairs"""
    if not changes:
        raise ReviewError("no change to pick the largest from")
    return max(changes, key=lambda item: abs(item[1]))


def expected_figures(bench, supply):
    names = list(BENCH_FIGURES[bench])
    if bench == "ac" and abs(supply - CLOCKED_SUPPLY) < 1e-6:
        names.append(CLOCKED_FIGURE)
    return names


def figure_names(without, with_start):
    """Return the deck's figures of a pair of runs, the bench's own first, in the order printed"""
    names = [name for run in (without, with_start) for name in run["figures"] if name not in START_FIGURES]
    names = list(dict.fromkeys(names))
    own = [name for name in BENCH_FIGURES[without["bench"]] + (CLOCKED_FIGURE,) if name in names]
    return own + [name for name in names if name not in own]


def compare(without, with_start):
    """Return the rows of one point and the expected figures that neither run printed"""
    rows = []
    for name in figure_names(without, with_start):
        first, second = without["figures"].get(name), with_start["figures"].get(name)
        rows.append({"name": name, "without": first, "with": second, **judge(name, first, second)})
    printed = {row["name"] for row in rows}
    unread = [name for name in expected_figures(without["bench"], float(without["point"]["vdd"])) if name not in printed]
    return rows, unread


def iteration_failures(run):
    """Return the operating points of a run from the start that took more than the allowed Newton iterations"""
    if not run["counts"]:
        return [f"{describe(run)} ran no operating point of the extracted netlist"]
    return [f"{describe(run)}, operating point {number} (after {label}), {iterations} iterations"
            for number, label, iterations in run["counts"] if iterations > ITERATIONS_MAX]


# Causes of the misses, from what the runs print

def phase_lines(path):
    """Return the per-phase lines of a cmfb run.log by (code, alternate, phase, sequence), a kick under sequence 0"""
    if not Path(path).is_file():
        raise ReviewError(f"no {path} to read the cause from")
    phases = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.strip()
        if found := PHASE_LINE.match(line):
            place = (float(found[1]), float(found[2]), int(found[3]), int(found[4]))
            phases.setdefault(place, {}).update(
                end=float(found[5]), ratio=float(found[6]), low=float(found[7]), high=float(found[8]))
        elif found := KICK_LINE.match(line):
            phases.setdefault((float(found[1]), float(found[2]), int(found[3]), 0), {})["kick"] = float(found[4])
    return phases


def window_text(phase, key):
    if key == "kick":
        return f"kick {phase['kick']:.4g} mV"
    return (f"last 2 ns from {phase['low']:.4g} to {phase['high']:.4g} mV, end {phase['end']:.4g} mV, "
            f"ratio {phase['ratio']:.4g}")


def phase_cause(name, without, with_start):
    """Name the phase that sets a cmfb figure in each run and what it printed there"""
    key = "kick" if name == "cm_kick_mv" else "window"
    size = (lambda phase: phase.get("kick", -1.0)) if key == "kick" else \
        (lambda phase: max(phase.get("low", -1.0), phase.get("high", -1.0)))
    sources = []
    for run in (without, with_start):
        phases = {place: phase for place, phase in phase_lines(run["folder"] / "run.log").items()
                  if place[0] != 0 or place[1] != 0}
        ready = {place: phase for place, phase in phases.items() if ("kick" in phase if key == "kick" else "low" in phase)}
        if not ready:
            return f"The run.log of {describe(run)} holds no per-phase line to read the cause from."
        sources.append((max(ready, key=lambda place: size(ready[place])), ready))
    (first, first_phases), (second, second_phases) = sources
    where = lambda place: (f"code {place[0]:+g}, phase {place[2]}" if not place[1] else
                           f"the alternating run, phase {place[2]}, sequence {place[3]}")
    if first == second:
        return (f"Both runs take it from {where(first)}, which printed {window_text(first_phases[first], key)} without "
                f"the start and {window_text(second_phases[second], key)} with it.")
    text = (f"The run without the start takes it from {where(first)} ({window_text(first_phases[first], key)}), and the "
            f"run with the start from {where(second)} ({window_text(second_phases[second], key)}).")
    if first in second_phases:
        text += f" With the start, {where(first)} printed {window_text(second_phases[first], key)}."
    return text


def operating_point_cause(without, with_start):
    """Name the ac bench's operating-point figures that moved past their limits"""
    moved = []
    for name in OP_FIGURES:
        first, second = without["figures"].get(name), with_start["figures"].get(name)
        if first is None or second is None:
            continue
        verdict = judge(name, first, second)
        if verdict["verdict"] == "miss":
            moved.append(f"{name} by {verdict['change']:+.4g} {verdict['limit'][0]}")
    if not moved:
        return "Every operating-point figure of the two runs agrees within its limit."
    return "The operating points differ, with " + ", ".join(moved) + "."


def reason_text(run):
    if not run["reasons"]:
        return "printed no reason"
    return "printed " + " and ".join(f'"{reason}"' for reason in run["reasons"])


def cause(row, without, with_start):
    if row["verdict"] == "one side":
        missing = with_start if row["with"] is None else without
        side = "with" if missing is with_start else "without"
        return f"The run {side} the start {reason_text(missing)}."
    if without["bench"] == "cmfb" and row["name"] in ("cm_error_mv", "cm_kick_mv"):
        return phase_cause(row["name"], without, with_start)
    if without["bench"] == "ac":
        return operating_point_cause(without, with_start)
    if without["bench"] == "mdac":
        return hold_cause(without, with_start)
    return "The runs print nothing that shows the cause."


def hold_cause(without, with_start):
    """Name the output common mode at the end of the mdac bench's hold in each run"""
    ends = []
    for run in (without, with_start):
        high, low = run["figures"].get("end_p"), run["figures"].get("end_n")
        if not isinstance(high, float) or not isinstance(low, float):
            return f"The run at {describe(run)} printed no end_p and end_n to read the cause from."
        ends.append(1000 * ((high + low) / 2 - VOCM))
    return (f"The output common mode ends the hold {ends[0]:+.1f} mV from vocm without the start and {ends[1]:+.1f} mV "
            "with it, which starts every CMFB capacitor from the schematic's state.")


# Runs

def run_command(command, cwd, calls):
    """Run one command in a folder and list it with its wall time"""
    shown = " ".join(str(part) for part in command)
    print(f"start review: {shown} (in {cwd})", flush=True)
    begun = time.monotonic()
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    calls.append({"command": shown, "cwd": cwd, "wall": time.monotonic() - begun, "runs": None})
    return result


def simulate(benches, corners, temperature, supply, out, cwd, calls, cores=CORES, starts=STARTS):
    """Run benches through signoff sim on the extracted netlist and return the runs of each at exactly these points

    A spec row missed or left unmeasured at a point exits 1, and the runs are still read. starts=None leaves the start
    setting out, as sign-off does.
    """
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--at", f"temp={temperature}",
               "--at", f"vdd={supply}"]
    if starts is not None:
        command += ["--at", "start=" + ",".join(f"{start:g}" for start in starts)]
    command += ["-j", str(cores), "--out", out]
    result = run_command(command, cwd, calls)
    if result.returncode not in (0, 1):
        raise ReviewError(f"signoff sim failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    keys = [(corner, float(temperature), float(supply), start) for corner in corners for start in (starts or (1.0,))]
    calls[-1]["runs"] = len(keys) * len(benches)
    return {bench: load_runs(result.stdout, Path(cwd) / out, bench, keys) for bench in benches}


def copy_project(root, copy, folders=()):
    """Copy the tracked files of the project as they stand in the working tree, and some built folders"""
    shutil.rmtree(copy, ignore_errors=True)
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True)
    if listed.returncode != 0 or not listed.stdout:
        raise ReviewError(f"git ls-files failed in {root}: {listed.stderr.strip()}")
    for name in filter(None, listed.stdout.split("\0")):
        # A tracked file deleted in the working tree is left out, as it is from the tree
        if (root / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(root / name, copy / name)
    for folder in folders:
        if not (root / folder).is_dir():
            raise ReviewError(f"no {root / folder} to copy; run make netlist gds")
        shutil.copytree(root / folder, copy / folder)


def plant(root, copy, patch, calls):
    if not (root / patch).is_file():
        raise ReviewError(f"no patch {patch}")
    result = run_command(["patch", "-p1", "--forward", "--batch", "-i", root / patch], copy, calls)
    if result.returncode != 0:
        raise ReviewError(f"{patch} does not apply: {result.stdout[-1000:]}{result.stderr[-1000:]}")


def case_other_code(root, calls):
    """Run the cmfb bench from a start that gives code -1 the start of code +1, and the same run on the project"""
    corner, temperature, supply = CASE_POINT
    copy = root / OUT / "start_of_other_code"
    copy_project(root, copy, ("build/netlist", "build/gds", "build/stage"))
    plant(root, copy, OTHER_CODE_PATCH, calls)
    planted = simulate(("cmfb",), (corner,), temperature, supply, OUT, copy, calls, CASE_CORES, (1.0,))["cmfb"][0]
    clean = simulate(("cmfb",), (corner,), temperature, supply, f"{OUT}/clean", root, calls, CASE_CORES,
                     (1.0,))["cmfb"][0]
    return planted, clean


def case_sense_inverted(root, calls):
    """Run the ac bench on a copy with the CMFB sense inverted, built with the project's own environments"""
    corner, temperature, supply = CASE_POINT
    copy = root / OUT / "cmfb_sense_inverted"
    copy_project(root, copy)
    plant(root, copy, SENSE_PATCH, calls)

    # Build with the project's environments, which make must not remake in the copy
    build = ["make", "-o", ".venv/.done", "-o", ".venv-hdl21/.done", "netlist", "gds",
             f"PYTHON={root / '.venv' / 'bin' / 'python'}", f"HDL_PYTHON={root / '.venv-hdl21' / 'bin' / 'python'}"]
    result = run_command(build, copy, calls)
    if result.returncode != 0:
        raise ReviewError(f"make netlist gds failed in {copy}: {result.stdout[-1000:]}{result.stderr[-1000:]}")
    return simulate(("ac",), (corner,), temperature, supply, OUT, copy, calls, CASE_CORES, None)["ac"][0]


def other_code_caught(planted):
    iterations = planted["figures"].get("op_iterations_max")
    if iterations is None:
        raise ReviewError(f"the planted run at {describe(planted)} printed no op_iterations_max")
    return iterations > ITERATIONS_MAX


def sense_caught(planted):
    """A run is caught when it prints no gain_db and names the reason"""
    return "gain_db" not in planted["figures"] and bool(planted["reasons"])


# Report

def number(value, form="{:.6g}"):
    if value is None:
        return "no figure"
    if isinstance(value, tuple):
        return f"{form.format(value[0])} to {form.format(value[1])}"
    return form.format(value)


def plural(count, one, more):
    return f"{count} {one if count == 1 else more}"


def limit_text(limit):
    return "not judged" if limit is None else f"{limit[1]:g} {limit[0]}"


VERDICTS = {"within": "within", "miss": "MISS", "unjudged": "not judged", "one side": "MISS (one side)"}


def point_text(key):
    corner, temperature, supply, _ = key
    return f"{corner}, {temperature:g} C, {supply:g} V"


def counts_text(run):
    if not run["counts"]:
        return "none"
    return ", ".join(f"{iterations} ({label})" for _, label, iterations in run["counts"])


def bench_section(bench, pairs):
    lines = [f"## {bench} bench", "", "| point | figure | without the start | with the start | change | limit | verdict |",
             "|---|---|---|---|---|---|---|"]
    for key, (without, with_start), rows in pairs:
        for row in rows:
            change = "-" if row["change"] is None else f"{row['change']:+.4g}"
            lines.append(f"| {point_text(key)} | {row['name']} | {number(row['without'])} | {number(row['with'])} | "
                         f"{change} | {limit_text(row['limit'])} | {VERDICTS[row['verdict']]} |")
    lines += ["", "Newton iterations of each operating point of the extracted run, from the run's command.log, and the "
              "CPU time of the schematic's start form and of the extracted run:", "",
              "| point | start | op_count | op_iterations_max | iterations of each operating point | cpu_start_s | "
              "cpu_run_s |", "|---|---|---|---|---|---|---|"]
    for key, runs, _ in pairs:
        for run in runs:
            figures = run["figures"]
            lines.append(f"| {point_text(key)} | {float(run['point']['start']):g} | "
                         f"{number(figures.get('op_count'), '{:g}')} | "
                         f"{number(figures.get('op_iterations_max'), '{:g}')} | {counts_text(run)} | "
                         f"{number(figures.get('cpu_start_s'), '{:.1f}')} | "
                         f"{number(figures.get('cpu_run_s'), '{:.1f}')} |")
    return lines + [""]


def largest_section(compared):
    lines = ["## Largest change of each figure", "",
             "| bench | figure | limit | largest change | at | verdict |", "|---|---|---|---|---|---|"]
    for bench, pairs in compared.items():
        names = list(dict.fromkeys(row["name"] for _, _, rows in pairs for row in rows))
        for name in names:
            rows = [(key, row) for key, _, rows in pairs for row in rows if row["name"] == name]
            changes = [(key, row["change"]) for key, row in rows if row["change"] is not None]
            verdicts = [row["verdict"] for _, row in rows]
            verdict = next((item for item in ("one side", "miss", "unjudged") if item in verdicts), "within")
            if changes:
                key, change = largest(changes)
                place = point_text(key) if change else "every point"
                lines.append(f"| {bench} | {name} | {limit_text(rows[0][1]['limit'])} | {change:+.4g} | {place} | "
                             f"{VERDICTS[verdict]} |")
            else:
                lines.append(f"| {bench} | {name} | {limit_text(rows[0][1]['limit'])} | - | - | {VERDICTS[verdict]} |")
    return lines + [""]


def header(calls_note):
    return ["# Bench start from the schematic's operating point", "",
            "Generated by `python -m skimdacsizer.review.start` from the runs listed at the end. Do not edit.", "",
            "The ac, cmfb and mdac benches run through skimdacsizer.start, which first solves every DC state of the "
            "bench on the schematic netlist (build/netlist/mdac_ota.spice) and then starts each operating point of the "
            "extracted netlist from those node voltages. The mdac bench's transient also starts from the schematic's "
            "transient state at the instant where the extracted run begins, and without the start it runs its four "
            "periods before the measured one on the extracted netlist. This review runs the three benches on the extracted netlist of "
            f"{PARAMS} at five points, once with the start (start=1) and once without it (start=0), and compares "
            "every figure that they print. The start must leave the figures where they are and let every operating "
            f"point converge in a few Newton iterations. {calls_note}", "",
            "| unit of the figure (ending of its name) | largest change allowed |", "|---|---|",
            *[f"| {unit} ({ending}) | {limit:g} {unit} |" for ending, unit, limit in LIMITS], "",
            "A figure that changes by more than its limit, or that one run prints and the other does not, is a listed "
            "miss, with its cause read from the runs. A figure without a unit in its name (cm_ratio, and the measures "
            "that the decks print, such as gain_low or e1) is listed and not judged. An operating point of the extracted "
            f"run that takes more than {ITERATIONS_MAX} Newton iterations with the start fails the review, and so does a "
            "planted case that is not caught. The changes are taken from the figures as signoff sim prints them, to five "
            "significant digits, so a change of +0 is below that resolution.", ""]


def millivolts(run):
    value = run["figures"].get("cm_error_mv")
    return "not printed" if value is None else f"{number(value)} mV"


def case_section(other_code, sense):
    planted, clean = other_code
    caught_other = other_code_caught(planted)
    caught_sense = sense_caught(sense)
    reasons = " and ".join(f'"{reason}"' for reason in sense["reasons"]) or "no reason line"
    point = point_text(key_of(planted["point"]))
    lines = ["## Planted cases", "",
            "Each case is planted in a copy of the project's tracked files as they stand in the working tree, under "
            f"{OUT}, and signoff sim runs in that copy at {point}.", "",
            "| case | patch | run | what the run gave | caught |", "|---|---|---|---|---|",
            f"| start of the other code | {OTHER_CODE_PATCH} | cmfb with the start, on the project's built netlist and "
            f"GDS | op_iterations_max {number(planted['figures'].get('op_iterations_max'), '{:g}')} "
            f"({counts_text(planted)}), where the same run on the project gives "
            f"{number(clean['figures'].get('op_iterations_max'), '{:g}')} ({counts_text(clean)}) | "
            f"{'yes' if caught_other else 'NO'} |",
            f"| CMFB sense inverted | {SENSE_PATCH} | ac as sign-off runs it, after `make netlist gds` in the copy | "
            f"gain_db {number(sense['figures'].get('gain_db'))}, reason {reasons} | {'yes' if caught_sense else 'NO'} |",
            "",
            f"The first case is caught when op_iterations_max is above {ITERATIONS_MAX}, and the second when the bench "
            f"prints no gain_db and names its reason. In the cmfb runs, cm_error_mv is {millivolts(planted)} with the "
            f"start of the other code and {millivolts(clean)} on the project. The copy with the inverted sense builds "
            "its netlist and GDS with the project's .venv and .venv-hdl21, which make is told not to remake.", ""]
    return lines, caught_other, caught_sense


def runs_section(calls, root, seconds):
    lines = ["## Runs", ""]
    for call in calls:
        place = "" if Path(call["cwd"]) == root else f" in {Path(call['cwd']).relative_to(root)}"
        runs = "" if call["runs"] is None else f", {plural(call['runs'], 'run', 'runs')}"

        # Show the project's own files by their path from the folder that the command ran in
        command = call["command"].replace(str(root), os.path.relpath(root, call["cwd"]))
        lines.append(f"- `{command}`{place}{runs}, {call['wall']:.0f} s of wall time")
    return lines + ["", f"The review took {seconds / 60:.1f} minutes of wall time.", ""]


def review(root, out):
    begun = time.monotonic()
    calls = []
    notes = (f"Each signoff sim call of the five points ran at most {CORES} runs at once (-j {CORES}), the calls ran "
             f"one after another, and each planted case ran one run at a time (-j {CASE_CORES}).")

    # Both benches with and without the start at the five points
    compared = {bench: [] for bench in BENCHES}
    for index, (corners, temperature, supply) in enumerate(GROUPS):
        runs = simulate(BENCHES, corners, temperature, supply, f"{OUT}/points_{index}", root, calls)
        for bench in BENCHES:
            for corner in corners:
                without, with_start = [run for run in runs[bench] if run["point"]["corner"] == corner]
                compared[bench].append((key_of(without["point"]), (without, with_start), compare(without, with_start)))

    # Planted cases
    other_code = case_other_code(root, calls)
    sense = case_sense_inverted(root, calls)

    # Judgement
    misses, failures = [], []
    for bench, pairs in compared.items():
        for key, (without, with_start), (rows, unread) in pairs:
            for row in rows:
                if row["verdict"] in ("miss", "one side"):
                    change = "" if row["change"] is None else \
                        f" (change {row['change']:+.4g}, limit {limit_text(row['limit'])})"
                    misses.append(f"{bench} {row['name']} at {point_text(key)}, {number(row['without'])} without the "
                                  f"start and {number(row['with'])} with it{change}. {cause(row, without, with_start)}")
            failures += [f"{bench} at {point_text(key)} printed {name} in neither run, so it can not be compared"
                         for name in unread]
            failures += iteration_failures(with_start)
    failures += iteration_failures(other_code[1])
    cases, caught_other, caught_sense = case_section(other_code, sense)
    if not caught_other:
        failures.append("the start of the other code was not caught")
    if not caught_sense:
        failures.append("the inverted CMFB sense was not caught")

    lines = header(notes)
    verdict = "FAIL" if failures else ("listed miss" if misses else "pass")
    lines += ["## Result", "",
              f"The review gives {verdict}, with {plural(len(misses), 'listed miss', 'listed misses')} and "
              f"{plural(len(failures), 'failure', 'failures')}.", ""]
    if failures:
        lines += ["Failures:", ""] + [f"- {failure}" for failure in failures] + [""]
    if misses:
        lines += ["Listed misses:", ""] + [f"- {miss}" for miss in misses] + [""]
    else:
        lines += ["No figure moved past its limit.", ""]
    for bench in BENCHES:
        lines += bench_section(bench, [(key, runs, rows) for key, runs, (rows, _) in compared[bench]])
    lines += largest_section({bench: [(key, runs, rows) for key, runs, (rows, _) in pairs]
                              for bench, pairs in compared.items()})
    lines += cases
    lines += runs_section(calls, root, time.monotonic() - begun)
    write(out, lines)
    return failures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the ac, cmfb and mdac benches with and without the start")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()
    try:
        failures, misses = review(root, args.out)
    except ReviewError as error:
        write(args.out, ["# Bench start from the schematic's operating point", "",
                         "Generated by `python -m skimdacsizer.review.start`. Do not edit.", "",
                         f"The review could not be completed, so it fails: {error}", ""])
        print(f"start review: {error}", file=sys.stderr)
        return 2
    if failures:
        print("start review: FAIL, " + "; ".join(failures), file=sys.stderr)
        return 1
    print(f"start review: {'listed miss' if misses else 'pass'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
