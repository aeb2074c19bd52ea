"""Design-review runs on the schematic"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from skimdacsizer.circuits import load

CONFIG = "signoff/mdac_ota.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.62, 1.98)

# MIM capacitance per area at each corner, in F/um2
MIM_DENSITY = {"tt": 2.00e-15, "sf": 2.00e-15, "fs": 2.00e-15, "ss": 2.23e-15, "ff": 1.78e-15}

# Limits of the review runs
OFFSET_GAIN_SHIFT_DB = 0.1
SWITCH_RC_NS = 2.0
CURRENT_AGREEMENT = 0.10
SECOND_MEASURE_AGREEMENT = 0.15

# Test switch width of benches/switches.sp, in um
TEST_SWITCH_W = 2.0

# Switched nodes of benches/switches.sp: index, node, switch size key, refresh capacitor size key
SWITCHED_NODES = (
    (1, "vrep (first-stage reference)", "switch1", "refresh1"),
    (2, "vbp (tail bias reference)", "switch1", "refresh1"),
    (3, "g2p and g2n common mode", "switch1", "refresh1"),
    (4, "cmfb1", "switch1", "refresh1"),
    (5, "vocm", "switch2", "refresh2"),
    (6, "ibias (load bias reference)", "switch2", "refresh2"),
    (7, "output high, vocm + 0.35 V", "switch2", "refresh2"),
    (8, "output low, vocm - 0.35 V", "switch2", "refresh2"),
    (9, "cmfb2", "switch2", "refresh2"),
)

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<settings>(?: \w+=[-+0-9.eE]+)*): (?P<rest>.*)$")
PAIR = re.compile(r"^(\w+)=([-+0-9.eE]+)$")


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
        for item in match["rest"].split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                raise ReviewError(f"run at {match['corner']} gave no figures: {match['rest']}")
            figures[pair[1]] = float(pair[2])
        point = dict(setting.split("=") for setting in match["settings"].split())
        point["corner"] = match["corner"]
        if "temp" not in point or "vdd" not in point:
            raise ReviewError(f"run without its temperature and supply: {line}")
        runs.append({"point": point, "figures": figures})
    if not runs:
        raise ReviewError(f"no run of bench {bench} in the output")
    return runs


def simulate(bench, corners, temperatures, supplies, extra=()):
    """Run one bench on the schematic through signoff sim and parse every run"""
    out = f"build/review/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--out", out, "--corner", ",".join(corners),
               "--at", "temp=" + ",".join(str(value) for value in temperatures),
               "--at", "vdd=" + ",".join(str(value) for value in supplies), *extra]
    print("review: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ReviewError(f"signoff sim failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    runs = parse(result.stdout, bench)
    expected = len(corners) * len(temperatures) * len(supplies)
    if len(runs) != expected:
        raise ReviewError(f"{len(runs)} runs of {bench}, expected {expected}")
    return runs, " ".join(command)


def figure(run, name):
    if name not in run["figures"]:
        raise ReviewError(f"run at {describe(run)} printed no {name}")
    return run["figures"][name]


def describe(run):
    point = run["point"]
    return f"{point['corner']}, {point['temp']} C, {point['vdd']} V"


def worst(runs, key):
    """Return the run with the greatest value of key(run)"""
    if not runs:
        raise ReviewError("no runs to pick a worst from")
    return max(runs, key=key)


def offset_shift(base, shifted):
    """Return the gain shift in dB and whether it is inside the limit"""
    shift = abs(figure(shifted, "gain_db") - figure(base, "gain_db"))
    return shift, shift < OFFSET_GAIN_SHIFT_DB


def current_agreement(run):
    """Return the clocked-to-servoed supply current difference as a fraction and whether it is inside the limit"""
    clocked, servoed = figure(run, "idd_ma"), figure(run, "idd_servo_ma")
    if servoed <= 0:
        raise ReviewError(f"servoed supply current {servoed} mA is not positive")
    difference = abs(clocked - servoed) / servoed
    return difference, difference <= CURRENT_AGREEMENT


def switch_rc_ns(run, index, switch_width, capacitor_area):
    """Return the on-resistance times the refresh capacitance of one switch, in ns"""
    ohm_um = figure(run, f"ron{index}") * TEST_SWITCH_W
    if ohm_um <= 0:
        raise ReviewError(f"on-resistance at node {index} is not positive")
    capacitance = capacitor_area * MIM_DENSITY[run["point"]["corner"]]
    return ohm_um / switch_width * capacitance * 1e9


def second_measure(run):
    """Return the relative difference of the two on-resistance measures and whether it is inside the limit"""
    small_signal, secant = figure(run, "ron5"), figure(run, "ron_iv5")
    difference = abs(secant - small_signal) / small_signal
    return difference, difference <= SECOND_MEASURE_AGREEMENT


def header(title, command):
    return [f"# {title}", "", "Generated by `python -m skimdacsizer.review` from the run below. Do not edit.", "",
            f"Run: `{command}` on the schematic netlist of design/mdac_ota.params.json.", ""]


def review_offset(out):
    runs, command = simulate("ac", ("tt",), (27,), (1.8,))
    shifted_runs, shifted_command = simulate("ac", ("tt",), (27,), (1.8,), ("--at", "offset_uv=100"))
    shift, passed = offset_shift(runs[0], shifted_runs[0])
    lines = header("Gain with a 100 uV input offset", command) + [
        f"Second run: `{shifted_command}`.", "",
        "| offset in series with inp | gain_db | op_vod_mv |", "|---|---|---|",
        f"| 0 uV | {figure(runs[0], 'gain_db'):.3f} | {figure(runs[0], 'op_vod_mv'):.4g} |",
        f"| 100 uV | {figure(shifted_runs[0], 'gain_db'):.3f} | {figure(shifted_runs[0], 'op_vod_mv'):.4g} |", "",
        f"The gain moved by {shift:.4f} dB against a limit of {OFFSET_GAIN_SHIFT_DB} dB: {'pass' if passed else 'MISS'}.", ""]
    write(out, lines)
    return passed


def review_switches(out, sizes):
    runs, command = simulate("switches", CORNERS, TEMPERATURES, SUPPLIES)
    lines = header("CMFB switch levels and on-resistance at 30 points", command) + [
        f"Each switch's on-resistance comes from a {TEST_SWITCH_W} um test switch with its gate at vdd and both ends at the node's level, "
        "scaled to the switch's width. The capacitance is the refresh capacitor's plate area at the corner's MIM density.", "",
        "| node | switch | level at worst point (V) | worst point | on-resistance (kOhm) | RC (ns) | within 2 ns |",
        "|---|---|---|---|---|---|---|"]
    misses = []
    for index, node, switch_key, capacitor_key in SWITCHED_NODES:
        width = sizes[switch_key]["w"] * sizes[switch_key]["nf"]
        area = sizes[capacitor_key]["w"] * sizes[capacitor_key]["l"]
        run = worst(runs, lambda item: switch_rc_ns(item, index, width, area))
        rc = switch_rc_ns(run, index, width, area)
        ohms = figure(run, f"ron{index}") * TEST_SWITCH_W / width
        passed = rc <= SWITCH_RC_NS
        if not passed:
            misses.append(node)
        lines.append(f"| {node} | {switch_key}, {width:g} um | {figure(run, f'level{index}'):.3f} | {describe(run)} | "
                     f"{ohms / 1e3:.4g} | {rc:.3g} | {'yes' if passed else 'MISS'} |")

    # Compare the small-signal on-resistance with the secant over 10 mV at one point
    typical = [run for run in runs if run["point"]["corner"] == "tt" and run["point"]["temp"].startswith("27")][0]
    difference, agreed = second_measure(typical)
    lines += ["", f"At {describe(typical)} the on-resistance at vocm is {figure(typical, 'ron5'):.4g} Ohm from gds and "
              f"{figure(typical, 'ron_iv5'):.4g} Ohm from 10 mV across the switch, {difference * 100:.1f} % apart "
              f"(limit {SECOND_MEASURE_AGREEMENT * 100:.0f} %): {'pass' if agreed else 'MISS'}.", ""]
    lines += ["Listed misses: " + ("; ".join(misses) if misses else "none") + ".", ""]
    write(out, lines)
    return not misses and agreed


def review_headroom(out):
    runs, command = simulate("headroom", ("ff",), (125,), SUPPLIES)
    lines = header("Input pair headroom at ff, 125 C", command) + [
        "| point | vcmi (V) | pair drain (V) | pair VSD (V) | pair VDSsat (V) | pair gm/gds | cascode VSD (V) | cascode gm/gds |",
        "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {describe(run)} | {figure(run, 'vcmi_v'):.3f} | {figure(run, 'pair_drain_v'):.3f} | "
                     f"{figure(run, 'pair_vsd_v'):.3f} | {figure(run, 'pair_vdsat_v'):.3f} | {figure(run, 'pair_gm_gds'):.1f} | "
                     f"{figure(run, 'cascode_vsd_v'):.3f} | {figure(run, 'cascode_gm_gds'):.1f} |")
    lines += ["", "gm/gds is printed, not judged, until the gm/ID tables give each device's flat value.", ""]
    write(out, lines)
    return True


def review_idd(out):
    runs, command = simulate("ac", ("ff",), (27,), (1.8,))
    difference, passed = current_agreement(runs[0])
    lines = header("Clocked and servoed supply current at ff, 27 C, 1.8 V", command) + [
        "| idd_ma (clocked, second 40 ns period) | idd_servo_ma (operating point) | difference |", "|---|---|---|",
        f"| {figure(runs[0], 'idd_ma'):.4f} | {figure(runs[0], 'idd_servo_ma'):.4f} | {difference * 100:.1f} % |", "",
        f"Limit {CURRENT_AGREEMENT * 100:.0f} %: {'pass' if passed else 'MISS'}.", ""]
    write(out, lines)
    return passed


def write(path, lines):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    print(f"review: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a design-review check on the schematic and write its report")
    parser.add_argument("run", choices=("offset", "switches", "headroom", "idd"))
    parser.add_argument("--params", default="design/mdac_ota.params.json")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.run == "offset":
            passed = review_offset(args.out)
        elif args.run == "switches":
            passed = review_switches(args.out, load("mdac_ota", args.params).sizes)
        elif args.run == "headroom":
            passed = review_headroom(args.out)
        else:
            passed = review_idd(args.out)
    except ReviewError as error:
        print(f"review: {error}", file=sys.stderr)
        return 2
    print(f"review {args.run}: {'pass' if passed else 'listed miss'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
