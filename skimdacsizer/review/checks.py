"""Design-review checks"""

import argparse
import sys

from skimdacsizer.circuits import load
from skimdacsizer.review import (OUTPUT_CAPACITOR, OUTPUT_NETS, OUTPUT_SWITCH_KEYS, ReviewError, describe, figure,
                                 find_run, mim_capacitance, output_switch_settings, simulate, write)

# Points of the runs at every corner
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.62, 1.98)

# Limits of the review runs
OFFSET_GAIN_SHIFT_DB = 0.1
SWITCH_RC_NS = 2.0
TRACK_ERROR_MV = 1.0
CURRENT_AGREEMENT = 0.10
SECOND_MEASURE_AGREEMENT = 0.15
PAIR_AGREEMENT = 0.01
LONG_CHECK_MV = 1.0

# Test switch width of benches/switches.sp, in um
TEST_SWITCH_W = 2.0

# Plain nfet switches of benches/switches.sp: index, node, nets they pass, switch size key, refresh capacitor size key
SWITCHED_NODES = (
    (1, "vrep (first-stage reference)", ("vrep",), "switch1", "refresh1"),
    (2, "vbp (tail bias reference)", ("vbp",), "switch1", "refresh1"),
    (3, "g2p and g2n common mode", ("g2p", "g2n"), "switch1", "refresh1"),
    (4, "cmfb1", ("cmfb1",), "switch1", "refresh1"),
    (5, "vocm", ("vocm",), "switch2", "refresh2"),
    (6, "vlr (load replica reference)", ("vlr",), "switch2", "refresh2"),
    (9, "cmfb2", ("cmfb2",), "switch2", "refresh2"),
)

# Levels of the complementary switch in benches/switches.sp: figure tag, level
OUTPUT_LEVELS = (
    ("7", "output high, vocm + 0.35 V"),
    ("8", "output low, vocm - 0.35 V"),
    ("_sweep", "worst level of the swing"),
)

# Cases of benches/switch_track.sp: figure, output level
TRACK_CASES = (("track_high_mv", "vocm + 0.35 V"), ("track_low_mv", "vocm - 0.35 V"))
TRACK_POINTS = (("ss", "-40.0", "1.62"), ("fs", "-40.0", "1.62"))

# Instants of the hold trace printed by benches/cmfb.sp
HOLD_STEPS = 10
HOLD_FIGURES = ("ns", "cm_mv", "cmfb2_vlr_mv", "cmfb2_ibias_mv", "tail_vsd_v", "icm_mv")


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
    return ohm_um / switch_width * mim_capacitance(run["point"]["corner"], capacitor_area) * 1e9


def parallel_ohms(first, second):
    """Return the resistance of two on-resistances in parallel"""
    if first <= 0 or second <= 0:
        raise ReviewError(f"on-resistances {first} and {second} Ohm are not both positive")
    return 1 / (1 / first + 1 / second)


def output_switch_ohms(run, tag):
    """Return the complementary switch's on-resistance from its two devices, checked against the bench's own figure"""
    ohms = parallel_ohms(figure(run, f"ron_nfet{tag}"), figure(run, f"ron_pfet{tag}"))
    printed = figure(run, f"ron_pair{tag}")
    if abs(printed - ohms) > PAIR_AGREEMENT * ohms:
        raise ReviewError(f"run at {describe(run)} printed ron_pair{tag} = {printed}, "
                          f"its devices in parallel give {ohms:.5g}")
    return ohms


def output_switch_rc_ns(run, tag, capacitor_area):
    """Return the complementary switch's on-resistance times the refresh capacitance, in ns"""
    return output_switch_ohms(run, tag) * mim_capacitance(run["point"]["corner"], capacitor_area) * 1e9


def track_error(run, name):
    """Return the distance of the plate from its output at the end of phase 2 in mV and whether it is inside the limit"""
    error = abs(figure(run, name))
    return error, error <= TRACK_ERROR_MV


def switch_devices(circuit, key, nets):
    """Return the names of the devices of one size key that connect to any of the nets"""
    names = sorted(item.name for item in circuit.transistors if item.size == key and ({item.d, item.s} & set(nets)))
    if not names:
        raise ReviewError(f"no {key} device of {circuit.name} connects to {', '.join(nets)}")
    return names


def output_pairs(circuit):
    """Return each complementary output switch as its nfet and pfet, matched by the plate and output they join"""
    nfet_key, pfet_key = OUTPUT_SWITCH_KEYS
    nfets = [circuit.device(name) for name in switch_devices(circuit, nfet_key, OUTPUT_NETS)]
    pairs = []
    for name in switch_devices(circuit, pfet_key, OUTPUT_NETS):
        pfet = circuit.device(name)
        matches = [nfet for nfet in nfets if {nfet.d, nfet.s} == {pfet.d, pfet.s}]
        if len(matches) != 1:
            raise ReviewError(f"{name} has {len(matches)} nfets in parallel, not one")
        pairs.append((matches[0], pfet))
    if len(pairs) != len(nfets):
        raise ReviewError(f"{len(nfets)} output nfets but {len(pairs)} complementary pairs")
    return pairs


def uncovered_switches(circuit):
    """Return the switch devices of the circuit that no row of the review names"""
    covered = set()
    for _, _, nets, key, _ in SWITCHED_NODES:
        covered.update(switch_devices(circuit, key, nets))
    for key in OUTPUT_SWITCH_KEYS:
        covered.update(switch_devices(circuit, key, OUTPUT_NETS))
    return sorted(item.name for item in circuit.transistors if item.size.startswith("switch") and item.name not in covered)


def second_measure(run):
    """Return the relative difference of the two on-resistance measures and whether it is inside the limit"""
    small_signal, secant = figure(run, "ron5"), figure(run, "ron_iv5")
    difference = abs(secant - small_signal) / small_signal
    return difference, difference <= SECOND_MEASURE_AGREEMENT


def tail_headroom(run):
    """Return the tail's VSD less its VDSsat, with the input common mode raised by half the largest output excursion,
    in mV, and whether the tail stays in saturation there"""
    margin = figure(run, "tail_vsd_v") - 0.5 * figure(run, "cm_excursion_v") - figure(run, "tail_vdsat_v")
    return 1000 * margin, margin > 0


def long_check(run):
    """Return how far the 4 us run ended from the three-period extrapolation in mV and whether it is inside the limit"""
    distance = figure(run, "cm_long_check_mv")
    if distance < 0:
        raise ReviewError(f"run at {describe(run)} printed a negative distance {distance}")
    return distance, distance <= LONG_CHECK_MV


def header(title, command, netlist="the schematic netlist"):
    return [f"# {title}", "", "Generated by `python -m skimdacsizer.review` from the run below. Do not edit.", "",
            f"Run: `{command}` on {netlist} of design/mdac_ota.params.json.", ""]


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


def review_switches(out, circuit):
    sizes = circuit.sizes
    uncovered = uncovered_switches(circuit)
    if uncovered:
        raise ReviewError(f"no review row for the switches {', '.join(uncovered)}")
    settings = output_switch_settings(sizes)
    runs, command = simulate("switches", CORNERS, TEMPERATURES, SUPPLIES, settings)
    lines = header("CMFB switch levels, on-resistance and tracking at 30 points", command) + [
        "A switch passes when its on-resistance times the refresh capacitance that it charges stays within "
        f"{SWITCH_RC_NS:g} ns, a tenth of a clock phase, at every point. The capacitance is the refresh capacitor's plate area "
        "at the corner's MIM density.", "",
        "## Plain nfet switches", "",
        f"The on-resistance of each comes from a {TEST_SWITCH_W:g} um test switch with its gate at vdd and both ends at the "
        "node's level, scaled to the switch's width.", "",
        "| node | devices | switch | level at worst point (V) | worst point | on-resistance (kOhm) | RC (ns) | within 2 ns |",
        "|---|---|---|---|---|---|---|---|"]
    misses = []
    for index, node, nets, switch_key, capacitor_key in SWITCHED_NODES:
        width = sizes[switch_key]["w"] * sizes[switch_key]["nf"]
        area = sizes[capacitor_key]["w"] * sizes[capacitor_key]["l"]
        run = worst(runs, lambda item: switch_rc_ns(item, index, width, area))
        rc = switch_rc_ns(run, index, width, area)
        ohms = figure(run, f"ron{index}") * TEST_SWITCH_W / width
        passed = rc <= SWITCH_RC_NS
        if not passed:
            misses.append(node)
        lines.append(f"| {node} | {', '.join(switch_devices(circuit, switch_key, nets))} | {switch_key}, {width:g} um | "
                     f"{figure(run, f'level{index}'):.3f} | {describe(run)} | {ohms / 1e3:.4g} | {rc:.3g} | "
                     f"{'yes' if passed else 'MISS'} |")

    # Complementary output switch at both ends of the swing and at its worst level
    nfet_key, pfet_key = OUTPUT_SWITCH_KEYS
    nfet_width = sizes[nfet_key]["w"] * sizes[nfet_key]["nf"]
    pfet_width = sizes[pfet_key]["w"] * sizes[pfet_key]["nf"]
    area = sizes[OUTPUT_CAPACITOR]["w"] * sizes[OUTPUT_CAPACITOR]["l"]
    pairs = "; ".join(f"{nfet.name} ({nfet.g}) with {pfet.name} ({pfet.g})" for nfet, pfet in output_pairs(circuit))
    lines += ["", "## Complementary output switches", "",
              f"Each output switch is a {nfet_key} nfet ({nfet_width:g}/{sizes[nfet_key]['l']:g} um) in parallel with a "
              f"{pfet_key} pfet ({pfet_width:g}/{sizes[pfet_key]['l']:g} um) whose body is the output: {pairs}. "
              "The bench holds both devices at these sizes with both ends at one output level, the nfet's gate at vdd and "
              "the pfet's at 0, and reads 1/(gds_n + gds_p). The last row is the highest on-resistance over vocm plus or "
              "minus 0.35 V, found with 25 mV steps and then 2.5 mV steps about the highest.", "",
              "| output level | level at worst point (V) | worst point | nfet alone (kOhm) | pfet alone (kOhm) | "
              "in parallel (kOhm) | RC (ns) | within 2 ns |", "|---|---|---|---|---|---|---|---|"]
    for tag, level in OUTPUT_LEVELS:
        run = worst(runs, lambda item: output_switch_rc_ns(item, tag, area))
        rc = output_switch_rc_ns(run, tag, area)
        passed = rc <= SWITCH_RC_NS
        if not passed:
            misses.append(f"complementary switch, {level}")
        level_name = "level_sweep" if tag == "_sweep" else f"level{tag}"
        lines.append(f"| {level} | {figure(run, level_name):.3f} | {describe(run)} | "
                     f"{figure(run, f'ron_nfet{tag}') / 1e3:.4g} | {figure(run, f'ron_pfet{tag}') / 1e3:.4g} | "
                     f"{output_switch_ohms(run, tag) / 1e3:.4g} | {rc:.3g} | {'yes' if passed else 'MISS'} |")

    # Compare the small-signal on-resistance with the secant over 10 mV at one point
    typical = [run for run in runs if run["point"]["corner"] == "tt" and run["point"]["temp"].startswith("27")][0]
    difference, agreed = second_measure(typical)
    lines += ["", f"At {describe(typical)} the on-resistance at vocm is {figure(typical, 'ron5'):.4g} Ohm from gds and "
              f"{figure(typical, 'ron_iv5'):.4g} Ohm from 10 mV across the switch, {difference * 100:.1f} % apart "
              f"(limit {SECOND_MEASURE_AGREEMENT * 100:.0f} %): {'pass' if agreed else 'MISS'}.", ""]

    # Track a refresh plate through the complementary switch to a late output at every corner
    lines += ["## Refresh plate tracking", "",
              "benches/switch_track.sp resets a refresh plate to vocm in phase 1 through an nfet of the "
              f"{nfet_key} size, then joins it in phase 2 through the complementary switch to an output that ramps "
              "linearly from vocm to its level over the first 10 ns of the 17.5 ns phase. The plate starts at the "
              "opposite level, and it is a bench capacitor of the refresh capacitor's value at the corner's MIM density. "
              "The bench includes the cell in its hold-phase harness, and the reset level and both outputs follow the "
              "cell's vocm port. "
              "The pair that joins its outputs in phase 1 sees the same run with the phases swapped. Bench clocks drive "
              "both gates, so the delay of the cell's clock inverters is not included. "
              f"A plate that ends more than {TRACK_ERROR_MV:g} mV from its output at the end of phase 2 is a miss. The error "
              "is the plate's voltage less the output's, so a negative error at vocm + 0.35 V means that the plate is still "
              "short of it.", ""]
    try:
        track_runs, track_commands = [], []
        for corner in CORNERS:
            refresh = f"refresh_c={mim_capacitance(corner, area):.6g}"
            corner_runs, corner_command = simulate("switch_track", (corner,), TEMPERATURES, SUPPLIES,
                                                   settings + ["--at", refresh], f"build/review/switch_track/{corner}")
            track_runs += corner_runs
            track_commands.append(corner_command)
    except ReviewError as error:
        lines += [f"The tracking run could not be made, so this review fails: {error}", ""]
        write(out, lines)
        raise
    lines += [f"Runs: `{track_commands[0]}`, and the same for each corner with its own refresh_c and folder.", "",
              "| output level | worst point | plate error (mV) | within 1 mV |", "|---|---|---|---|"]
    for name, level in TRACK_CASES:
        run = worst(track_runs, lambda item: track_error(item, name)[0])
        error, passed = track_error(run, name)
        if not passed:
            misses.append(f"tracking to {level} at {describe(run)}")
        lines.append(f"| {level} | {describe(run)} | {figure(run, name):.4f} | {'yes' if passed else 'MISS'} |")
    lines += ["", "| point | plate error at vocm + 0.35 V (mV) | plate error at vocm - 0.35 V (mV) |", "|---|---|---|"]
    for corner, temperature, supply in TRACK_POINTS:
        run = find_run(track_runs, corner, temperature, supply)
        lines.append(f"| {describe(run)} | {figure(run, 'track_high_mv'):.4f} | {figure(run, 'track_low_mv'):.4f} |")

    lines += ["", "Listed misses: " + ("; ".join(misses) if misses else "none") + ".", ""]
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
        "| idd_ma (clocked, first 40 ns period) | idd_servo_ma (operating point) | difference |", "|---|---|---|",
        f"| {figure(runs[0], 'idd_ma'):.4f} | {figure(runs[0], 'idd_servo_ma'):.4f} | {difference * 100:.1f} % |", "",
        f"Limit {CURRENT_AGREEMENT * 100:.0f} %: {'pass' if passed else 'MISS'}.", ""]
    write(out, lines)
    return passed


def review_hold(out):
    runs, command = simulate("cmfb", CORNERS, TEMPERATURES, SUPPLIES, ("--at", "trace=1"), rows_must_pass=False)
    lines = header("Common mode through the hold and tail headroom", command) + [
        "The cmfb bench holds a +0.7 V residue in the clocked flip-around MDAC. In the hold the summing nodes float, so the "
        "input common mode follows half of any output common-mode change through Cf. The table traces the last hold at "
        "the two hot points at 1.98 V. V(cmfb2) - V(vlr) is the error of the second-stage control against the load "
        "replica, and V(cmfb2) - V(ibias) is its distance from the bias reference that the first cut used.", ""]
    for corner, temperature, supply in (("ff", "125.0", "1.98"), ("fs", "125.0", "1.98")):
        run = find_run(runs, corner, temperature, supply)
        lines += [f"### {describe(run)}", "",
                  "| time in the hold (ns) | output common mode - vocm (mV) | V(cmfb2) - V(vlr) (mV) | "
                  "V(cmfb2) - V(ibias) (mV) | tail VSD (V) | input common mode - vcmi (mV) |", "|---|---|---|---|---|---|"]
        for index in range(HOLD_STEPS):
            values = [figure(run, f"hold_{name}_{index:02d}") for name in HOLD_FIGURES]
            lines.append("| {:.1f} | {:.2f} | {:.2f} | {:.1f} | {:.4f} | {:.2f} |".format(*values))
        lines.append("")

    # Tail headroom at every point with the input common mode raised by half the largest output excursion
    lines += ["## Tail saturation at 30 points", "",
              "The tail must stay in saturation with the input common mode at vcmi plus half the largest output "
              "common-mode excursion of the last period. The margin is the tail's VSD at the start of the run, less that "
              "half excursion, less the tail's VDSsat.", "",
              "| point | tail VSD (V) | tail VDSsat (V) | largest excursion (mV) | margin (mV) | in saturation |",
              "|---|---|---|---|---|---|"]
    misses = []
    for run in runs:
        margin, passed = tail_headroom(run)
        if not passed:
            misses.append(describe(run))
        lines.append(f"| {describe(run)} | {figure(run, 'tail_vsd_v'):.4f} | {figure(run, 'tail_vdsat_v'):.4f} | "
                     f"{1000 * figure(run, 'cm_excursion_v'):.1f} | {margin:.1f} | {'yes' if passed else 'MISS'} |")
    least = worst(runs, lambda item: -tail_headroom(item)[0])
    lines += ["", f"The least margin is {tail_headroom(least)[0]:.1f} mV at {describe(least)}.", "",
              "Listed misses: " + ("; ".join(misses) if misses else "none") + ".", ""]
    write(out, lines)
    return not misses


def optional(run, name, form):
    """Return a figure formatted, or 'no figure' where the bench printed none"""
    value = run["figures"].get(name)
    return "no figure" if value is None else form.format(value)


def review_cmfb_long(out):
    point = (("tt",), (27,), (1.8,))
    runs, command = simulate("cmfb", *point, ("--at", "long=1"), schematic=False, rows_must_pass=False)
    run = runs[0]
    distance, passed = long_check(run)
    lines = header("Long form of the cmfb bench at tt, 27 C, 1.8 V", command, "the extracted netlist") + [
        "The long form adds zero residue, the size of the clock-edge kicks, a 100 mV step on vocm and a run of 100 "
        "periods (4 us). The run must end within 1 mV of what the three-period extrapolation of the short form predicts. "
        "The short-form figures stand only where the bench settled.",
        "", "| figure | value |", "|---|---|",
        f"| cm_error_mv (largest of +0.7 V, -0.7 V and zero residue) | {optional(run, 'cm_error_mv', '{:.2f}')} |",
        f"| cm_ratio (largest per-period ratio) | {optional(run, 'cm_ratio', '{:.3f}')} |",
        f"| cm_kick_mv (largest step over the first 4 ns of a phase) | {optional(run, 'cm_kick_mv', '{:.1f}')} |",
        f"| cm_step_ratio (per-period ratio after a 100 mV vocm step) | {figure(run, 'cm_step_ratio'):.3f} |",
        f"| cm_long_end_mv (common mode less vocm at the end of the 4 us run, larger phase) | "
        f"{figure(run, 'cm_long_end_mv'):.1f} |",
        f"| cm_long_check_mv (end of the 4 us run against the extrapolation) | {distance:.3f} |", "",
        f"Limit {LONG_CHECK_MV:g} mV: {'pass' if passed else 'MISS'}.", ""]
    write(out, lines)
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skimdacsizer.review",
                                     description="run a design-review check on the schematic and write its report")
    parser.add_argument("run", choices=("offset", "switches", "headroom", "idd", "hold", "cmfb-long"))
    parser.add_argument("--params", default="design/mdac_ota.params.json")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.run == "offset":
            passed = review_offset(args.out)
        elif args.run == "switches":
            passed = review_switches(args.out, load("mdac_ota", args.params))
        elif args.run == "headroom":
            passed = review_headroom(args.out)
        elif args.run == "hold":
            passed = review_hold(args.out)
        elif args.run == "cmfb-long":
            passed = review_cmfb_long(args.out)
        else:
            passed = review_idd(args.out)
    except ReviewError as error:
        print(f"review: {error}", file=sys.stderr)
        return 2
    print(f"review {args.run}: {'pass' if passed else 'listed miss'}")
    return 0
