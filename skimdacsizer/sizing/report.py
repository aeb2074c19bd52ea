"""Sizing report: the sizer's figures beside simulations of the sized OTA"""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

from skimdacsizer import review
from skimdacsizer.circuits.base import load_params

# Points of the report, as corner, temperature and supply
POINTS = (("tt", 27, 1.8), ("ff", -40, 1.62), ("sf", -40, 1.62), ("fs", -40, 1.62), ("ss", 125, 1.62),
          ("ff", 125, 1.62), ("ff", 125, 1.98))

# Figures that the sizer predicts and the ac bench prints: the bench's name, the prediction without and with the
# extracted wiring, and the tolerance of a prediction against the extracted run
COMPARED = (
    ("gain_db", "gain_db", "gain_db", 1.0, "absolute"),
    ("ugf_beta_mhz", "ugf_beta_bare_mhz", "ugf_beta_mhz", 0.05, "relative"),
    ("pm_beta_deg", "pm_beta_bare_deg", "pm_beta_deg", 2.0, "absolute"),
    ("idd_servo_ma", "supply_ma", "supply_ma", 0.05, "relative"),
)

# Figures of the loopgain bench: the bench's name, the ac bench's figure of the same loop, the prediction without and
# with the extracted wiring, and the tolerance
LOOP_COMPARED = (
    ("ugf_loop_mhz", "ugf_beta_mhz", "ugf_beta_bare_mhz", "ugf_beta_mhz", 0.05, "relative"),
    ("pm_deg", "pm_beta_deg", "pm_beta_bare_deg", "pm_beta_deg", 2.0, "absolute"),
)

# Why the ac bench's loop at beta differs from the probed loop
AC_LOOP_CAUSE = ("the ac bench's loop is the open loop with 1.25 pF on each output times a beta that is real at every "
                 "frequency, where the probed loop holds the feedback network with its switches")

# What makes each kind of figure miss, told apart by whether the prediction without wiring holds on the schematic
CAUSES = {
    "gain_db": ("the tables' gm/gds against the kit model at the devices' drain voltages",
                "the extracted vss network, which returns the output loads' signal current past the first-stage loads "
                "(traced at tt, 27 C, 1.8 V, doc/design_review.rst)"),
    "ugf_beta_mhz": ("the half circuit against the schematic: its capacitances and gm from the tables",
                     "capacitance that extraction adds beyond the wiring of g2p, cp and outp that the sizer carries"),
    "pm_beta_deg": ("poles that the five-node half circuit does not hold, such as the tail and the CMFB's loading of "
                    "the outputs, already on the schematic",
                    "poles that extraction adds beyond the wiring that the sizer carries"),
    "idd_servo_ma": ("bias branches whose current the mirrors do not set exactly (the level shifters and the replicas)",
                     "the extracted netlist's operating point"),
}
CAUSES["ugf_loop_mhz"] = CAUSES["ugf_beta_mhz"]
CAUSES["pm_deg"] = CAUSES["pm_beta_deg"]


def cause(name, kind, tolerance, bare, schematic):
    """Return why a prediction missed its extracted run, by whether the prediction without wiring held on the schematic"""
    model_held = schematic is not None and not miss(kind, bare, schematic, tolerance)
    return CAUSES[name][1 if model_held else 0]


HDL_PYTHON = ".venv-hdl21/bin/python"
PYTHON = ".venv/bin/python"


class ReportError(RuntimeError):
    pass


def miss(kind, predicted, simulated, tolerance):
    """Tell whether a prediction misses a simulated figure by more than its tolerance"""
    for value in (predicted, simulated):
        if value is None or not math.isfinite(value):
            raise ReportError(f"no usable figure to compare: {value!r}")
    if kind == "relative":
        if simulated == 0:
            raise ReportError("a relative tolerance against a figure of zero")
        return abs(predicted - simulated) > tolerance * abs(simulated)
    return abs(predicted - simulated) > tolerance


def predicted_at(predictions, corner, temperature, vdd):
    for row in predictions["points"]:
        if (row["corner"], row["temperature"], row["vdd"]) == (corner, temperature, vdd):
            return row
    raise ReportError(f"the predictions hold no point {corner}, {temperature} C, {vdd:g} V")


def build(params, folder):
    """Build the schematic and the layout of a parameter file into their own folders"""
    for command in ([HDL_PYTHON, "-m", "skimdacsizer.netlist", "--params", str(params), "--out",
                     str(folder / "netlist" / "mdac_ota.spice")],
                    [PYTHON, "-m", "skimdacsizer.layout", "--params", str(params), "--out",
                     str(folder / "gds" / "mdac_ota.gds")]):
        print("report: " + " ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ReportError(f"{' '.join(command)} failed: {result.stdout[-1000:]}{result.stderr[-1000:]}")


def run_points(bench, folder, schematic, label):
    """Run a bench at the report's points, one call for each corner's temperatures and supplies"""
    found, commands = {}, []
    extra = ("-D", f"netlist={folder / 'netlist'}", "-D", f"gds={folder / 'gds'}")
    for corner in dict.fromkeys(point[0] for point in POINTS):
        temperatures = sorted({t for c, t, _ in POINTS if c == corner})
        supplies = sorted({v for c, _, v in POINTS if c == corner})
        runs, command = review.simulate(bench, (corner,), temperatures, supplies, extra=extra, schematic=schematic,
                                        out=str(folder / f"{bench}_{label}_{corner}"), rows_must_pass=False)
        commands.append(command)
        for run in runs:
            point = run["point"]
            found[(point["corner"], int(round(float(point["temp"]))), float(point["vdd"]))] = run
    return found, commands


def value(run, name):
    figure = run["figures"].get(name)
    return None if figure is None else float(figure)


def figure_at(runs, key, name):
    """A run's figure at one point of the report, or None where the point has no run or the run no figure"""
    return value(runs[key], name) if key in runs else None


def table_rows(predictions):
    """(point, its predictions, its label) for each point of the report"""
    for key in POINTS:
        corner, temperature, vdd = key
        yield key, predicted_at(predictions, *key), f"{corner}, {temperature} C, {vdd:g} V"


def number(figure, digits):
    return "-" if figure is None else f"{figure:.{digits}f}"


def sizes_table(first_cut, sized):
    lines = ["| size | first cut | sized |", "|---|---|---|"]
    for key in sized:
        def text(entry):
            if entry is None:
                return "-"
            if "nf" in entry:
                return f"{entry['w']:g} / {entry['l']:g} x {entry['nf']}"
            return f"{entry['w']:g} x {entry['l']:g}"
        lines.append(f"| {key} | {text(first_cut.get(key))} | {text(sized[key])} |")
    return lines


def loop_lines(predictions, ac, loop, misses):
    """The loop-gain table, adding each miss of the probed loop to misses"""
    lines = [
        "## Loop gain",
        "",
        "The loopgain bench probes the loop of the MDAC in its hold phase with Middlebrook's voltage and current "
        "injection between each summing node and its OTA input, with the stage's capacitors and the closed switches. "
        "Each cell holds four figures: the sizer's prediction with the extracted wiring, the ac bench's loop at beta "
        "on the extracted netlist, and loopgain on the schematic and on the extracted netlist. The gain margin is "
        "loopgain's on the extracted netlist.",
        "",
        "| point | loop crossover (MHz) | phase margin (deg) | gain margin (dB) |",
        "|---|---|---|---|",
    ]
    for key, row, label in table_rows(predictions):
        cells = []
        for name, ac_name, bare, wired, tolerance, kind in LOOP_COMPARED:
            beta = figure_at(ac["extracted"], key, ac_name)
            schematic = figure_at(loop["schematic"], key, name)
            extracted = figure_at(loop["extracted"], key, name)
            cells.append(f"{row[wired]:.2f} / {number(beta, 2)} / {number(schematic, 2)} / {number(extracted, 2)}")
            if extracted is None:
                misses.append((key, name, row[wired], None, "the extracted run printed no figure"))
                continue
            if miss(kind, row[wired], extracted, tolerance):
                misses.append((key, name, row[wired], extracted, cause(name, kind, tolerance, row[bare], schematic)))
            if beta is None:
                misses.append((key, ac_name, None, extracted, "the ac bench's extracted run printed no figure"))
            elif miss(kind, beta, extracted, tolerance):
                misses.append((key, f"{ac_name} (ac bench)", beta, extracted, AC_LOOP_CAUSE))
        margin = figure_at(loop["extracted"], key, "gain_margin_db")
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {number(margin, 1)} |")
    return lines + [""]


# Settling of the mdac bench against the sizer's prediction, which holds slewing and the half circuit's step response
SETTLING_TOLERANCE = 0.05


def settle_cause(row, loop_run, schematic):
    """Why the predicted settling misses the extracted run: the loop crossover that the prediction rests on, or the rest"""
    crossover = value(loop_run, "ugf_loop_mhz") if loop_run else None
    if schematic is not None and not miss("relative", row["settling_ns"], schematic, SETTLING_TOLERANCE):
        reason = "what extraction adds to the schematic, which the prediction meets within 5 %"
    else:
        reason = "the half circuit's step response against the schematic's"
    if crossover is not None:
        high = 100 * (row["loop_crossover_mhz"] / crossover - 1)
        reason += f"; the predicted loop crossover is {high:+.0f} % from the probed loop's on the extracted netlist"
    return reason


def settle_lines(predictions, mdac, loop, misses):
    """The settling table, adding each miss of the mdac bench to misses"""
    lines = [
        "## Settling",
        "",
        "The mdac bench steps the MDAC's output from -0.5 V to +0.5 V differential and reads settle_ns, the time from "
        "the hold edge until the output stays within 1 mV of its final value. The sizer predicts it as half the step "
        "slewed at the slower stage's rate and then the linear tail of the half circuit's step response. Each cell "
        "holds the prediction with the extracted wiring (its slewing in brackets), mdac on the schematic and on the "
        "extracted netlist, and the extracted run against the prediction.",
        "",
        "| point | predicted (ns) | schematic (ns) | extracted (ns) | extracted / predicted |",
        "|---|---|---|---|---|",
    ]
    for key, row, label in table_rows(predictions):
        schematic = figure_at(mdac["schematic"], key, "settle_ns")
        extracted = figure_at(mdac["extracted"], key, "settle_ns")
        ratio = "-" if extracted is None else f"{extracted / row['settling_ns']:.3f}"
        lines.append(f"| {label} | {row['settling_ns']:.2f} ({row['slewing_ns']:.2f}) | {number(schematic, 2)} | "
                     f"{number(extracted, 2)} | {ratio} |")
        if extracted is None:
            misses.append((key, "settle_ns", row["settling_ns"], None, "the extracted run printed no figure"))
        elif miss("relative", row["settling_ns"], extracted, SETTLING_TOLERANCE):
            misses.append((key, "settle_ns", row["settling_ns"], extracted,
                           settle_cause(row, loop["extracted"].get(key), schematic)))
    return lines + [""]


def write(out, params, first_cut, predictions, first_predictions, ac, cmfb, loop, mdac, commands):
    """Write the report"""
    sized, hand = load_params(params), load_params(first_cut)
    lines = [
        "Generated by `make size` (python -m skimdacsizer.sizing.report). Do not edit.",
        "",
        "# Sizing of mdac_ota",
        "",
        "The sizer turns the stage spec into the sizes of build/sizing/mdac_ota.params.json, and "
        "design/mdac_ota.params.json is its committed copy. It starts from the operating points of the hand first cut "
        "(design/mdac_ota.first_cut.json), predicts every figure from the gm/ID tables and the small-signal half "
        "circuit, and moves each level of the stack by the change of the gate-source voltages beneath it. Each round "
        "runs the levels bench on the schematic of the round's sizes and optimises again from those operating points, "
        "until the sizes on the grid stop changing. It minimises the supply current at tt, 27 C, 1.8 V and then the "
        "area, with the plan's aims (the gain that 11 bits need at the stage's beta, 70 degrees of loop phase margin, "
        "10 dB of gain margin) and the specification's limits (15 ns of settling, 2 mA) held at all 30 points, and "
        "with every biased device but MB11, the sink of the cascode level shifter, at half its flat gm/gds or more.",
        "",
        "## Currents and area",
        "",
        "| figure | first cut | sized |",
        "|---|---|---|",
        f"| supply current at tt, 27 C, 1.8 V, predicted (mA) | {first_predictions['supply_ma']:.3f} | "
        f"{predictions['supply_ma']:.3f} |",
        f"| drawn gate and plate area (um2) | {first_predictions['area_um2']:.0f} | {predictions['area_um2']:.0f} |",
        "",
        "The currents follow from the mirror ratios of the 10 uA reference. Widths are finger width / length x "
        "fingers in um, and capacitors are plate sides in um.",
        "",
        *sizes_table(hand, sized),
        "",
        "## Predictions beside simulations",
        "",
        "Each cell holds four figures: the prediction without wiring, `signoff sim` on the schematic, the prediction "
        "with the extracted wiring of design/mdac_ota.wiring.json, and `signoff sim` on the extracted netlist. "
        "The ac bench reads the loop at the stage's beta as its open-loop response times Cf / (Cs + Cf + Cin), with "
        "Cin from the input current at 1 MHz. Supply current is the bench's servoed figure, which the clocked "
        "supply_current row may exceed by the CMFB switches' injected charge. cm_error_mv comes from the cmfb bench "
        "and has no prediction.",
        "",
        "| point | gain (dB) | ugf at beta (MHz) | pm at beta (deg) | supply (mA) | cm_error on the extracted netlist (mV) |",
        "|---|---|---|---|---|---|",
    ]
    misses = []
    for key, row, label in table_rows(predictions):
        cells = []
        for name, bare, wired, tolerance, kind in COMPARED:
            schematic = figure_at(ac["schematic"], key, name)
            extracted = figure_at(ac["extracted"], key, name)
            predicted = row[wired]
            cells.append(f"{row[bare]:.2f} / {number(schematic, 2)} / {predicted:.2f} / {number(extracted, 2)}")
            if extracted is None:
                misses.append((key, name, predicted, None, "the extracted run printed no figure"))
            elif miss(kind, predicted, extracted, tolerance):
                misses.append((key, name, predicted, extracted, cause(name, kind, tolerance, row[bare], schematic)))
        error = figure_at(cmfb, key, "cm_error_mv")
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {number(error, 1)} |")
    lines += ["", *loop_lines(predictions, ac, loop, misses), *settle_lines(predictions, mdac, loop, misses),
              "## Misses", ""]
    if misses:
        lines += ["A prediction misses when it is more than 1 dB, 2 degrees or 5 % from the extracted run, and so "
                  "does the ac bench's loop at beta against the probed loop. A settling time misses by 5 %.", "",
                  "| point | figure | predicted | extracted | cause |", "|---|---|---|---|---|"]
        for (corner, temperature, vdd), name, predicted, extracted, reason in misses:
            lines.append(f"| {corner}, {temperature} C, {vdd:g} V | {name} | {number(predicted, 2)} | "
                         f"{number(extracted, 2)} | {reason} |")
    else:
        lines.append("Every prediction is within 1 dB, 2 degrees or 5 % of the extracted run, and so is the ac bench's "
                     "loop at beta against the probed loop, and every settling time within 5 %.")
    lines += ["", "## Runs", "", *[f"- `{command}`" for command in commands], ""]
    Path(out).write_text("\n".join(lines))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="put the sizer's predictions beside simulations of the sized OTA")
    parser.add_argument("--params", default="build/sizing/mdac_ota.params.json")
    parser.add_argument("--predictions", default="build/sizing/predictions.json")
    parser.add_argument("--first-cut", default="design/mdac_ota.first_cut.json")
    parser.add_argument("--first-predictions", default="build/sizing/first_cut_predictions.json")
    parser.add_argument("--work", default="build/sizing/report")
    parser.add_argument("--out", default="doc/sizing.md")
    parser.add_argument("-j", "--cores", type=int, default=4)
    args = parser.parse_args(argv)
    review.CORES = args.cores
    try:
        predictions = json.loads(Path(args.predictions).read_text())
        first_predictions = json.loads(Path(args.first_predictions).read_text())
        folder = Path(args.work)
        build(args.params, folder)
        ac, cmfb, commands = {}, {}, []
        for label, schematic in (("schematic", True), ("extracted", False)):
            ac[label], more = run_points("ac", folder, schematic, label)
            commands += more
        cmfb, more = run_points("cmfb", folder, False, "extracted")
        commands += more
        loop, mdac = {}, {}
        for label, schematic in (("schematic", True), ("extracted", False)):
            loop[label], more = run_points("loopgain", folder, schematic, label)
            commands += more
        for label, schematic in (("schematic", True), ("extracted", False)):
            mdac[label], more = run_points("mdac", folder, schematic, label)
            commands += more
        misses = write(args.out, args.params, args.first_cut, predictions, first_predictions, ac, cmfb, loop, mdac,
                       commands)
    except (OSError, ValueError, ReportError, review.ReviewError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"report: {len(misses)} predictions miss the extracted runs -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
