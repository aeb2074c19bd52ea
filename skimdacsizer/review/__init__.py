"""Design-review runs"""

import re
import subprocess
from pathlib import Path

CONFIG = "signoff/mdac_ota.toml"

# MIM capacitance per area at each corner, in F/um2
MIM_DENSITY = {"tt": 2.00e-15, "sf": 2.00e-15, "fs": 2.00e-15, "ss": 2.23e-15, "ff": 1.78e-15}

# Cores that one signoff sim may use
CORES = 4

# Complementary output switch: nets, nfet and pfet size keys, refresh capacitor size key
OUTPUT_NETS = ("outp", "outn")
OUTPUT_SWITCH_KEYS = ("switch2", "switch2_p")
OUTPUT_CAPACITOR = "refresh2"

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<settings>(?: \w+=[-+0-9.eE]+)*): (?P<rest>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^(\w+)=({NUMBER})(\.\.{NUMBER})?$")
MORE = re.compile(r" and \d+ more$")
LOG_FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")


class ReviewError(RuntimeError):
    pass


def parse(text, bench):
    """Return one dict of figures a run from the output of signoff sim"""
    runs = []
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = LINE.match(line)
        if not match:
            raise ReviewError(f"unparsed line: {line}")
        figures = {}
        rest = MORE.sub("", match["rest"])
        for item in rest.split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                raise ReviewError(f"run at {match['corner']} gave no figures: {match['rest']}")
            # A figure printed more than once shows as a range, and reading it fails
            figures[pair[1]] = None if pair[3] else float(pair[2])
        point = dict(setting.split("=") for setting in match["settings"].split())
        point["corner"] = match["corner"]
        if "temp" not in point or "vdd" not in point:
            raise ReviewError(f"run without its temperature and supply: {line}")
        runs.append({"point": point, "figures": figures, "truncated": rest != match["rest"]})
    if not runs:
        raise ReviewError(f"no run of bench {bench} in the output")
    return runs


def simulate(bench, corners, temperatures, supplies, extra=(), out=None, schematic=True, rows_must_pass=True):
    """Run one bench through signoff sim, on the schematic unless told otherwise, and parse every run

    signoff sim exits non-zero when a spec row of the bench has no value at some point. A review that reads other
    figures of the bench passes rows_must_pass=False, and each figure that it reads must then be present.
    """
    out = out or f"build/review/{bench}"
    netlist = ["--schematic"] if schematic else []
    command = ["signoff", "sim", CONFIG, bench, *netlist, "-j", str(CORES), "--out", out, "--corner", ",".join(corners),
               "--at", "temp=" + ",".join(str(value) for value in temperatures),
               "--at", "vdd=" + ",".join(str(value) for value in supplies), *extra]
    print("review: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    unmeasured = result.returncode == 1 and "not measured" in result.stdout
    if result.returncode != 0 and (rows_must_pass or not unmeasured):
        raise ReviewError(f"signoff sim failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    runs = complete(parse(result.stdout, bench), out, bench)
    expected = len(corners) * len(temperatures) * len(supplies)
    if len(runs) != expected:
        raise ReviewError(f"{len(runs)} runs of {bench}, expected {expected}")
    return runs, " ".join(command)


def log_figures(text):
    """Return the figures that a run's log prints as "name = number", a name printed twice as None"""
    figures = {}
    for line in text.splitlines():
        found = LOG_FIGURE.match(line)
        if found:
            figures[found[1]] = None if found[1] in figures else float(found[2])
    return figures


def run_folder(out, bench, point):
    """Return the folder of one run of signoff sim, named by the corner and the sorted settings"""
    settings = sorted((key, value) for key, value in point.items() if key != "corner")
    return Path(out) / "spec" / bench / "_".join([point["corner"]] + [f"{key}_{value}" for key, value in settings])


def complete(runs, out, bench):
    """Read every figure of each run whose printed line was cut short from that run's log"""
    for run in runs:
        if run.pop("truncated", False):
            log = run_folder(out, bench, run["point"]) / "run.log"
            if not log.is_file():
                raise ReviewError(f"no log {log} for the run at {describe(run)}")
            run["figures"] = log_figures(log.read_text())
    return runs


def figure(run, name):
    if name not in run["figures"]:
        raise ReviewError(f"run at {describe(run)} printed no {name}")
    if run["figures"][name] is None:
        raise ReviewError(f"run at {describe(run)} printed {name} more than once")
    return run["figures"][name]


def describe(run):
    point = run["point"]
    return f"{point['corner']}, {point['temp']} C, {point['vdd']} V"


def find_run(runs, corner, temperature, supply):
    """Return the run at one corner, temperature and supply, as signoff prints them"""
    for run in runs:
        point = run["point"]
        if (point["corner"], point["temp"], point["vdd"]) == (corner, temperature, supply):
            return run
    raise ReviewError(f"no run at {corner}, {temperature} C, {supply} V")


def mim_capacitance(corner, area):
    """Return the capacitance of a MIM plate area in um2 at a corner, in F"""
    if corner not in MIM_DENSITY:
        raise ReviewError(f"no MIM density for corner {corner}")
    return area * MIM_DENSITY[corner]


def output_switch_settings(sizes):
    """Return the --at settings that give a bench the sizes of the complementary output switch"""
    settings = []
    for key in OUTPUT_SWITCH_KEYS:
        size = sizes.get(key)
        if not size or any(not isinstance(size.get(name), (int, float)) for name in ("w", "l", "nf")):
            raise ReviewError(f"size {key} needs a numeric w, l and nf")
        settings += ["--at", f"{key}_w={size['w'] * size['nf']:g}", "--at", f"{key}_l={size['l']:g}",
                     "--at", f"{key}_nf={size['nf']:g}"]
    return settings


def write(path, lines):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    print(f"review: wrote {path}", flush=True)
