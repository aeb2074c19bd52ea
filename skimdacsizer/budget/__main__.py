"""Budget report of the MDAC stage"""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from skimdacsizer import budget, review
from skimdacsizer.budget import BudgetError, design, model
from skimdacsizer.circuits import CircuitError, load
from skimdacsizer.spec import SpecError
from skimdacsizer.spec import load as load_spec
from skimdacsizer.tables import CORNERS, TableError, Tables
from skimdacsizer.tables.switches import SwitchTables

# The plan's first cut, from the architecture plan, section Budget
FIRST_CUT = {
    "beta": "0.435",
    "ceff": "1.43 pF",
    "phase_margin": "70 to 75 deg",
    "unity_gain": "140 to 190 MHz",
    "slewing": "4.6 ns",
    "gain": "73.5 dB",
    "gain_margin": "10 dB",
}

# The paper's figure for its 15-bit ADC, section V-A
PAPER_GAIN_DB = 96.0
PAPER_BITS = 15
PAPER_BETA = 0.5

# Settling constants of the plan, by phase margin
PLAN_CONSTANTS = {60: 8.35, 65: 7.39, 70: 5.29, 75: 4.00}

# Output swing about vocm of the swing row, each side
SWING_SIDE_V = 0.35

# Load of the ac bench on each output, CL plus Cs in series with Cf
AC_LOAD = 1.25e-12


@dataclass
class Requirement:
    point: budget.Point
    cin: float
    beta: float
    ceff: float
    slewing_s: float
    gain_db: float
    gm: float
    unity_gain: dict


def requirement(evaluation, spec, limits):
    """Return what the OTA must reach at one point, with the plan's slewing taken ahead of linear settling"""
    stage = spec.stage
    cin = evaluation.half.cin
    beta = evaluation.beta
    time_limit = limits.settling_ns * 1e-9
    slewing = budget.slewing_time(budget.STEP_V / 2, min(evaluation.slew_first, evaluation.slew_second))
    unity_gain = {margin: budget.required_unity_gain_hz(budget.two_pole_constants(margin), beta, time_limit - slewing)
                  for margin in (limits.phase_margin_deg, *budget.PHASE_MARGIN_AIM)}
    return Requirement(evaluation.point, cin, beta, evaluation.ceff, slewing, budget.required_gain_db(stage.bits, beta),
                       budget.required_gm(evaluation.ceff, beta, time_limit), unity_gain)


def operating_points(points, typical):
    """Run the levels bench on the schematic at every point and at the typical point"""
    corners = sorted({point.corner for point in points}, key=CORNERS.index)
    temperatures = sorted({point.temperature for point in points})
    supplies = sorted({point.vdd for point in points})
    runs, command = review.simulate("levels", corners, temperatures, supplies, out="build/budget/levels")
    typical_runs, typical_command = review.simulate("levels", (typical.corner,), (typical.temperature,), (typical.vdd,),
                                                    out="build/budget/levels_typical")
    found = {}
    for run in runs + typical_runs:
        point = run["point"]
        key = budget.Point(point["corner"], int(round(float(point["temp"]))), float(point["vdd"]))
        found[key] = run["figures"]
    missing = [str(point) for point in [*points, typical] if point not in found]
    if missing:
        raise BudgetError(f"the levels run gave no operating point at {', '.join(missing)}")
    return found, [command, typical_command]


def ac_comparison(circuit, tables, typical, figures, cap_corner):
    """Return the model in the ac bench's set-up beside the ac bench on the schematic at the typical point"""
    runs, command = review.simulate("ac", (typical.corner,), (typical.temperature,), (typical.vdd,),
                                    out="build/budget/ac", rows_must_pass=False)
    run = review.find_run(runs, typical.corner, f"{float(typical.temperature):.1f}", f"{typical.vdd:g}")
    devices = {name: design.biased_device(circuit, tables, typical, figures, name) for name in design.BIASED}
    half = design.half_circuit(circuit, devices, typical, cap_corner, {net: 0.0 for net in design.WIRED.values()})
    predicted = model.open_loop(half, AC_LOAD)
    simulated = (review.figure(run, "gain_db"), review.figure(run, "ugf_mhz") * 1e6, review.figure(run, "pm_open_deg"))
    return predicted, simulated, command


def misses(evaluation, limits):
    """Tell which of the committed sizes' figures at one point miss the specification's limit or the gain margin's aim"""
    loop = evaluation.loop
    return {"gain": loop.gain_db < limits.gain_db,
            "phase_margin": loop.phase_margin_deg < limits.phase_margin_deg,
            "gain_margin": loop.gain_margin_db < budget.GAIN_MARGIN_AIM_DB,
            "settling": evaluation.settling_s > limits.settling_ns * 1e-9}


def number(value, digits=1):
    return "none" if value is None or math.isinf(value) else f"{value:.{digits}f}"


def span(values, digits=1, scale=1.0):
    values = [value * scale for value in values]
    return f"{min(values):.{digits}f} to {max(values):.{digits}f}"


def worst_of(items, key, sense="least"):
    """Return the item with the least key, the worst for a margin, or with the greatest, the worst for a time"""
    if not items:
        raise BudgetError("no items to pick the worst from")
    if sense not in ("least", "greatest"):
        raise BudgetError(f"sense {sense!r} is neither least nor greatest")
    return (min if sense == "least" else max)(items, key=key)


def report(spec, limits, evaluations, requirements, typical, comparison, commands, paths):
    stage = spec.stage
    lines = ["# Budget of the MDAC stage", "",
             f"Generated by `python -m skimdacsizer.budget` (make budget) from {paths['spec']}, {paths['params']}, the "
             "gm/ID tables in tests/cases/gmid, the switch tables in tests/cases/switch and the runs below. Do not edit.", ""]

    # Stage and relations
    lines += [
        "## How the budget is made", "",
        "The OTA works in the hold phase of a flip-around stage. Its feedback factor is beta = Cf / (Cs + Cf + Cin), and its "
        "load is Ceff = CL + Cf (Cs + Cin) / (Cs + Cf + Cin) + Cout. Cin is the input pair's gate capacitance from the gm/ID "
        "tables, and Cout holds the drain capacitance of the output devices, the second-stage CMFB capacitors and the "
        "wiring of the last extraction. Every MIM capacitor takes the density and edge of its corner's capacitor model.", "",
        "The DC gain must keep the gain error 1 / (A beta) below 2^-N. The single-pole relation of the paper's appendix "
        "gives the transconductance that settles Ceff within the error band in the settling time. A two-stage loop rings, so "
        "the budget takes linear settling from the step response of a two-pole loop at the aimed phase margin, after the "
        "output has slewed half the differential step at the slower of the two stages' slew rates (Itail / 2Cc for the "
        "first, I2 / (Ceff + Cc) for the second).", "",
        "The committed sizes of design/mdac_ota.params.json are then judged at each point from their schematic operating point. "
        "The levels run gives every biased device's current and drain voltage, and the gm/ID tables give its gm/ID, gm/gds "
        "and capacitances there. The small-signal model of the half circuit (pair, both cascodes, load, driver, output "
        "load and the current-buffer Miller capacitor into the nfet cascode's source) gives the DC gain, the OTA's "
        "unity-gain frequency, the loop crossover and margins with the MDAC's capacitors, and the step response. The "
        "pair's drain is a node of its own, because its pole costs the open loop about 12 degrees at its unity-gain "
        "frequency. The "
        "output slews until the linear response asks for less than the slew rate, and then follows it.", "",
        "| quantity | value |", "|---|---|",
        f"| Cs, Cf, CL | {stage.cs * 1e12:g} pF, {stage.cf * 1e12:g} pF, {stage.cload * 1e12:g} pF |",
        f"| clock | {stage.fs / 1e6:g} MHz, hold phase {budget.hold_time(stage.fs) * 1e9:g} ns |",
        f"| stage resolution | {stage.bits} bits |",
        f"| settling | {limits.settling_ns:g} ns to {budget.SETTLING_BAND * 100:g} % of a {budget.STEP_V:g} V "
        f"differential step |",
        f"| limits | DC gain {limits.gain_db:g} dB, phase margin {limits.phase_margin_deg:g} deg |",
        f"| points | {len(evaluations)}: tt, ss, ff, sf and fs at {spec.temperature[0]:g}, 27 and "
        f"{spec.temperature[1]:g} C and {spec.supply.vdd[0]:g} and {spec.supply.vdd[1]:g} V |", ""]

    # Paper's gain figure
    paper = budget.paper_gain_db(PAPER_BITS, PAPER_BETA)
    lines += [
        "## The paper's 96 dB", "",
        f"Section V-A of the paper asks for a DC gain above 2^16 for 15 bits, with beta = 1/2, and calls it 96 dB. The same "
        f"relation gives {paper:.2f} dB, {paper - PAPER_GAIN_DB:+.2f} dB from the paper's rounded figure. This is a "
        f"check of the relation, not a pass mark.", ""]

    # Settling constants
    lines += ["## Settling in time constants", "",
              "A time constant is 1 / (beta * 2 pi fu), the single-pole figure of the same loop.", "",
              "| loop | time constants to 0.1 % | plan |", "|---|---|---|",
              f"| single pole | {budget.single_pole_constants():.2f} | 6.91 |"]
    for margin, planned in PLAN_CONSTANTS.items():
        lines.append(f"| two poles, {margin} deg | {budget.two_pole_constants(margin):.2f} | {planned:.2f} |")
    lines.append("")

    # First cut beside the plan
    typical_evaluation, typical_requirement = typical
    aims = budget.PHASE_MARGIN_AIM
    unity_low, unity_high = (typical_requirement.unity_gain[aims[1]], typical_requirement.unity_gain[aims[0]])
    every_low = [item.unity_gain[aims[1]] for item in requirements]
    every_high = [item.unity_gain[aims[0]] for item in requirements]
    lines += [
        "## Budget beside the plan's first cut", "",
        f"The computed column is at {typical_evaluation.point}, the specification's typical point, and the last column "
        f"spans the {len(requirements)} points.", "",
        "| figure | plan's first cut | computed | over the points |", "|---|---|---|---|",
        f"| beta | {FIRST_CUT['beta']} | {typical_requirement.beta:.3f} | {span([r.beta for r in requirements], 3)} |",
        f"| Cin | 0.15 pF | {typical_requirement.cin * 1e12:.3f} pF | {span([r.cin for r in requirements], 3, 1e12)} pF |",
        f"| Ceff | {FIRST_CUT['ceff']} | {typical_requirement.ceff * 1e12:.2f} pF | "
        f"{span([r.ceff for r in requirements], 2, 1e12)} pF |",
        f"| slewing, half the step at the slower stage | {FIRST_CUT['slewing']} | {typical_requirement.slewing_s * 1e9:.2f} ns | "
        f"{span([r.slewing_s for r in requirements], 2, 1e9)} ns |",
        f"| phase margin aimed at | {FIRST_CUT['phase_margin']} | {aims[0]:g} to {aims[1]:g} deg | |",
        f"| unity-gain frequency needed | {FIRST_CUT['unity_gain']} | {unity_low / 1e6:.0f} to {unity_high / 1e6:.0f} MHz | "
        f"{min(every_low) / 1e6:.0f} to {max(every_high) / 1e6:.0f} MHz |",
        f"| DC gain aimed at | {FIRST_CUT['gain']} | {typical_requirement.gain_db:.1f} dB | "
        f"{span([r.gain_db for r in requirements])} dB |",
        f"| gain margin aimed at | {FIRST_CUT['gain_margin']} | {budget.GAIN_MARGIN_AIM_DB:g} dB | |",
        f"| single-pole Gm of the appendix | | {typical_requirement.gm * 1e3:.2f} mS | "
        f"{span([r.gm for r in requirements], 2, 1e3)} mS |", "",
        "The unity-gain frequency needed is the one whose loop settles in the time left after slewing, in the time "
        "constants of a two-pole loop at 75 deg (low end) and 70 deg (high end).", ""]

    # Requirements and the committed sizes at each point
    lines += ["## Requirements at each point", "",
              "| point | Cin (fF) | beta | Ceff (pF) | slewing (ns) | fu at 60 deg (MHz) | fu at 70 deg (MHz) | "
              "fu at 75 deg (MHz) | DC gain (dB) | appendix Gm (mS) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for item in requirements:
        lines.append(f"| {item.point} | {item.cin * 1e15:.1f} | {item.beta:.4f} | {item.ceff * 1e12:.3f} | "
                     f"{item.slewing_s * 1e9:.2f} | {item.unity_gain[limits.phase_margin_deg] / 1e6:.0f} | "
                     f"{item.unity_gain[aims[0]] / 1e6:.0f} | {item.unity_gain[aims[1]] / 1e6:.0f} | {item.gain_db:.2f} | "
                     f"{item.gm * 1e3:.3f} |")
    lines.append("")

    lines += ["## Committed sizes at each point", "",
              "The settling time is the slewing and the linear tail of the half circuit's step response. A figure that "
              "misses its limit or its aim is marked with an asterisk.", "",
              "| point | DC gain (dB) | fu (MHz) | loop crossover (MHz) | phase margin (deg) | gain margin (dB) | "
              "slew rates (V/us) | slewing (ns) | settling (ns) |", "|---|---|---|---|---|---|---|---|---|"]
    for item in [*evaluations, typical_evaluation]:
        loop = item.loop
        mark = {name: "*" if missed else "" for name, missed in misses(item, limits).items()}
        lines.append(f"| {item.point} | {loop.gain_db:.1f}{mark['gain']} | {loop.unity_gain_hz / 1e6:.0f} | "
                     f"{loop.crossover_hz / 1e6:.0f} | {loop.phase_margin_deg:.1f}{mark['phase_margin']} | "
                     f"{number(loop.gain_margin_db)}{mark['gain_margin']} | {item.slew_first / 1e6:.0f}, "
                     f"{item.slew_second / 1e6:.0f} | {item.slewing_s * 1e9:.2f} | "
                     f"{item.settling_s * 1e9:.2f}{mark['settling']} |")
    slowest = worst_of(evaluations, lambda item: item.settling_s, "greatest")
    least_margin = worst_of(evaluations, lambda item: item.loop.phase_margin_deg)
    least_gain = worst_of(evaluations, lambda item: item.loop.gain_db)
    lines += ["", f"The slowest settling is {slowest.settling_s * 1e9:.2f} ns at {slowest.point}, against "
              f"{limits.settling_ns:g} ns. The least phase margin is {least_margin.loop.phase_margin_deg:.1f} deg at "
              f"{least_margin.point}, and the least DC gain {least_gain.loop.gain_db:.1f} dB at {least_gain.point}. The model "
              "holds no pole beyond the half circuit's five nodes, so its gain margin is an upper bound. Cout leaves out the "
              "junctions of the output-side CMFB switches, so Ceff is low by about 44 fF (the device capacitance of outp "
              "in the parasitics review against the model's at tt, 27 C, 1.8 V).", ""]

    # Headroom
    lines += headroom_section(evaluations)

    # Switches
    lines += switch_section(evaluations)

    # Check against the schematic
    predicted, simulated, command = comparison
    lines += [
        "## Model against the ac bench", "",
        f"The ac bench on the schematic at {typical_evaluation.point} drives the OTA open-loop with {AC_LOAD * 1e12:g} pF "
        "on each output. The model is set up the same way, with no wiring.", "",
        f"Run: `{command}`", "",
        "| figure | model | ac bench | difference |", "|---|---|---|---|",
        f"| DC gain (dB) | {predicted.gain_db:.2f} | {simulated[0]:.2f} | {predicted.gain_db - simulated[0]:+.2f} dB |",
        f"| unity-gain frequency (MHz) | {predicted.unity_gain_hz / 1e6:.1f} | {simulated[1] / 1e6:.1f} | "
        f"{(predicted.unity_gain_hz / simulated[1] - 1) * 100:+.1f} % |",
        f"| open-loop phase margin (deg) | {predicted.phase_margin_deg:.1f} | {simulated[2]:.1f} | "
        f"{predicted.phase_margin_deg - simulated[2]:+.1f} deg |", ""]

    lines += ["## Runs", "", *[f"- `{command}`" for command in commands], ""]
    return "\n".join(lines)


def headroom_section(evaluations):
    lines = ["## Headroom", "",
             "A device passes when its gm/gds at its drain voltage is at least half its flat value. The flat value is "
             "gm/gds at the knee, the lowest drain voltage at which gm/gds rises no faster than the drain voltage itself. "
             "Each device is read at its current and drain voltage of the operating point, and the output devices also "
             f"with the output at vocm plus and minus {SWING_SIDE_V:g} V. A device below the tables' drain grid is in "
             "triode and fails. The level shifters MB5 and MB9 run in triode on purpose and are not judged.", "",
             "| device | where | worst point | VDS (V) | VDSsat (V) | gm/gds | flat | share of flat | points missed |",
             "|---|---|---|---|---|---|---|---|---|"]
    keys = []
    for evaluation in evaluations:
        for name, where, _ in evaluation.headroom:
            if (name, where) not in keys:
                keys.append((name, where))
    missed_devices = 0
    for name, where in keys:
        found = [(evaluation.point, result) for evaluation in evaluations for item, place, result in evaluation.headroom
                 if (item, place) == (name, where)]
        below = [point for point, result in found if result is None]
        misses = sum(1 for _, result in found if result is None or not result.passed)
        missed_devices += bool(misses)
        if below:
            lines.append(f"| {name} | {where} | {below[0]} | below 0.05 | | | | triode | {misses} of {len(found)} |")
            continue
        point, result = worst_of(found, lambda item: item[1].share)
        lines.append(f"| {name} | {where} | {point} | {result.vds:.3f} | {result.vdsat:.3f} | {result.gm_gds:.1f} | "
                     f"{result.flat:.1f} | {result.share:.2f} | {misses} of {len(found)} |")
    lines += ["", f"{missed_devices} of {len(keys)} rows miss at one point or more.", ""]
    return lines


def switch_section(evaluations):
    phase = evaluations[0].switches[0][2].phase if evaluations and evaluations[0].switches else None
    if phase is None:
        raise BudgetError("no switch was judged")
    lines = ["## Switches", "",
             f"A switch passes when its on-resistance times the capacitance it charges stays within {budget.SWITCH_SHARE:g} "
             f"of a {phase * 1e9:g} ns clock phase at every point. Each switch is read at its net's level of the operating "
             "point from the switch tables, and a complementary output switch at its worst level over the swing. The "
             "capacitance is the refresh capacitor at its corner.", "",
             "| net | devices | worst point | level (V) | on-resistance (kOhm) | capacitance (fF) | RC (ns) | points missed |",
             "|---|---|---|---|---|---|---|---|"]
    nets = [net for net, _, _ in evaluations[0].switches]
    for index, net in enumerate(nets):
        found = [(evaluation.point, evaluation.switches[index][2]) for evaluation in evaluations]
        names = evaluations[0].switches[index][1]
        point, result = worst_of(found, lambda item: item[1].time_constant, "greatest")
        misses = sum(1 for _, item in found if not item.passed)
        lines.append(f"| {net} | {', '.join(names)} | {point} | {result.level:.3f} | {result.resistance / 1e3:.2f} | "
                     f"{result.capacitance * 1e15:.1f} | {result.time_constant * 1e9:.3f} | {misses} of {len(found)} |")
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skimdacsizer.budget", description="Budget of the MDAC stage")
    parser.add_argument("--spec", default="specs/mdac_stage.yaml")
    parser.add_argument("--params", default="design/mdac_ota.params.json")
    parser.add_argument("--limits", default=budget.LIMITS)
    parser.add_argument("--out", default="doc/budget.md")
    arguments = parser.parse_args(argv)
    started = time.time()

    try:
        spec = load_spec(arguments.spec)
        limits = budget.limits(arguments.limits)
        circuit = load("mdac_ota", arguments.params)
        tables, switch_tables = Tables(), SwitchTables()
        wires = design.wiring()
        points = budget.points(spec)

        print(f"budget: operating points at {len(points) + 1} points", flush=True)
        found, commands = operating_points(points, limits.typical)

        evaluations = []
        for point in [*points, limits.typical]:
            judged = switch_tables if point in points else None
            evaluation = design.evaluate(circuit, spec, tables, judged, point, found[point], limits.cap_corner[point.corner],
                                         wires, SWING_SIDE_V)
            evaluations.append(evaluation)
            print(f"budget: {point}: gain {evaluation.loop.gain_db:.1f} dB, phase margin "
                  f"{evaluation.loop.phase_margin_deg:.1f} deg, settling {evaluation.settling_s * 1e9:.2f} ns", flush=True)
        typical_evaluation = evaluations.pop()
        requirements = [requirement(item, spec, limits) for item in evaluations]
        typical = (typical_evaluation, requirement(typical_evaluation, spec, limits))

        print("budget: ac bench on the schematic at the typical point", flush=True)
        comparison = ac_comparison(circuit, tables, limits.typical, found[limits.typical], limits.cap_corner["tt"])
        text = report(spec, limits, evaluations, requirements, typical, comparison, commands,
                      {"spec": arguments.spec, "params": arguments.params})
    except (BudgetError, SpecError, CircuitError, TableError, review.ReviewError) as error:
        print(f"budget error: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    _, first = typical
    print(f"budget: beta {first.beta:.3f}, Ceff {first.ceff * 1e12:.2f} pF, DC gain needed {first.gain_db:.1f} dB, "
          f"unity-gain frequency needed {first.unity_gain[budget.PHASE_MARGIN_AIM[1]] / 1e6:.0f} to "
          f"{first.unity_gain[budget.PHASE_MARGIN_AIM[0]] / 1e6:.0f} MHz at {limits.typical}")
    print(f"budget: wrote {arguments.out} in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
