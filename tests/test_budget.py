"""Budget relations, small-signal model and checks"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from skimdacsizer import budget, review
from skimdacsizer.budget import BudgetError, checks, design, model
from skimdacsizer.budget import __main__ as report
from skimdacsizer.circuits import load
from skimdacsizer.spec import load as load_spec
from skimdacsizer.tables import Tables
from skimdacsizer.tables.generate import kit_library, run_ngspice, section_lines
from skimdacsizer.tables.switches import SwitchTables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "budget"
SPEC = ROOT / "specs" / "mdac_stage.yaml"
PARAMS = ROOT / "design" / "mdac_ota.first_cut.json"
LIMITS = ROOT / "signoff" / "mdac_ota.limits.toml"

# Small-signal half circuit near the first cut at tt, 27 C, 1.62 V, in SI units
HALF = model.HalfCircuit(gm1=5.17e-4, gds1=1.87e-5, gm2=4.45e-4, gds2=9.29e-6, gm3=5.53e-4, gds3=1.20e-5, gds4=2.05e-5,
                         gm5=4.49e-3, gds5=7.90e-5, gds6=4.45e-5, c_pair=80e-15, c_first=440e-15, c_buffer=65e-15, c_bridge=10.6e-15,
                         c_out=680e-15, cc=305e-15, cin=66e-15)
CS = CF = 0.5e-12
CLOAD = 1.0e-12


@pytest.fixture(scope="module")
def tables():
    return Tables(ROOT / "tests" / "cases" / "gmid")


@pytest.fixture(scope="module")
def switch_tables():
    return SwitchTables(ROOT / "tests" / "cases" / "switch")


# Settling constants

@pytest.mark.parametrize("margin, planned", [(60, 8.35), (65, 7.39), (70, 5.29), (75, 4.00)])
def test_two_pole_loop_settles_in_the_plans_time_constants(margin, planned):
    found = budget.two_pole_constants(margin)
    print(f"budget: {margin} deg settles in {found:.3f} time constants, plan {planned}")
    assert found == pytest.approx(planned, rel=0.02)


def test_single_pole_loop_settles_in_6_91_time_constants():
    assert budget.single_pole_constants() == pytest.approx(6.91, rel=0.02)
    response = budget.step_response([[-1.0, 1.0], [0.0, 0.0]], [0.0, 1.0], [1.0, 0.0])
    assert response.settling == pytest.approx(math.log(1000), rel=1e-6)


def test_phase_margin_outside_0_to_90_degrees_fails():
    for margin in (0, 90, -5, 95):
        with pytest.raises(BudgetError):
            budget.two_pole_constants(margin)


def test_growing_system_fails_to_settle():
    with pytest.raises(BudgetError):
        budget.step_response([[0.1, 1.0], [0.0, 0.0]], [0.0, 1.0], [1.0, 0.0])


# Slewing ahead of the linear tail, against the closed form of one pole

@pytest.mark.parametrize("rate", [0.1, 0.5])
def test_slewing_then_one_pole_matches_its_closed_form(rate):
    response = budget.step_response([[-1.0, 1.0], [0.0, 0.0]], [0.0, 1.0], [1.0, 0.0])
    total, slewing = budget.slewed_settling(response, 1.0, rate)

    # Slew until the error is rate * tau, then settle from there on one pole with tau = 1
    expected = (1.0 - rate) / rate + math.log(rate / 1e-3)
    print(f"budget: slew rate {rate}: {total:.4f} against {expected:.4f}")
    assert total == pytest.approx(expected, rel=2e-3)
    assert slewing == pytest.approx((1.0 - rate) / rate, rel=2e-3)


def test_a_fast_slew_rate_leaves_the_linear_settling():
    response = budget.step_response([[-1.0, 1.0], [0.0, 0.0]], [0.0, 1.0], [1.0, 0.0])
    assert budget.slewed_settling(response, 1.0, 1.01) == (response.settling, 0.0)
    assert budget.slewed_settling(response, 1.0, 0.99)[1] > 0


def test_a_slew_rate_or_step_that_is_not_positive_fails():
    response = budget.step_response([[-1.0, 1.0], [0.0, 0.0]], [0.0, 1.0], [1.0, 0.0])
    for step, rate in ((1.0, 0.0), (0.0, 1.0), (1.0, -1.0)):
        with pytest.raises(BudgetError):
            budget.slewed_settling(response, step, rate)


# Unity-gain frequency of the plan's first cut

def test_required_unity_gain_frequency_of_the_first_cut_matches_a_hand_calculation():
    # 10.4 ns of linear settling at beta = 0.435: 2 pi x 0.435 x 10.4 ns = 28.425 ns, so
    # 5.29 / 28.425 ns = 186.1 MHz at 70 deg and 4.00 / 28.425 ns = 140.7 MHz at 75 deg
    at_70 = budget.required_unity_gain_hz(budget.two_pole_constants(70), 0.435, 10.4e-9)
    at_75 = budget.required_unity_gain_hz(budget.two_pole_constants(75), 0.435, 10.4e-9)
    print(f"budget: {at_75 / 1e6:.1f} to {at_70 / 1e6:.1f} MHz")
    assert at_70 == pytest.approx(186.1e6, rel=0.01)
    assert at_75 == pytest.approx(140.7e6, rel=0.01)


def test_no_time_left_for_linear_settling_fails():
    with pytest.raises(BudgetError):
        budget.required_unity_gain_hz(5.29, 0.435, 0.0)


def test_feedback_factor_and_load_of_the_first_cut():
    # Cin = 0.15 pF: beta = 0.5 / 1.15 = 0.4348, and Cf (Cs + Cin) / 1.15 = 0.2826 pF beside CL = 1 pF
    assert budget.feedback_factor(CS, CF, 0.15e-12) == pytest.approx(0.4348, rel=1e-3)
    assert budget.effective_load(CLOAD, CS, CF, 0.15e-12, 0.147e-12) == pytest.approx(1.43e-12, rel=2e-3)


# Gain

def test_gain_budget_of_the_paper_and_of_the_stage():
    assert budget.paper_gain_db() == pytest.approx(96.3, abs=0.05)
    assert budget.required_gain_db(11, 0.435) == pytest.approx(73.5, abs=0.05)
    assert budget.required_gain_db(15, 0.5) == pytest.approx(20 * math.log10(2 ** 16), abs=1e-9)


def test_gain_budget_refuses_a_feedback_factor_outside_0_to_1():
    for beta in (0.0, 1.2, -0.4):
        with pytest.raises(BudgetError):
            budget.required_gain_db(11, beta)


def test_single_pole_gm_of_the_appendix():
    # 1.43 pF / 0.435 x 6.908 / 15 ns = 1.514 mS
    assert budget.required_gm(1.43e-12, 0.435, 15e-9) == pytest.approx(1.514e-3, rel=2e-3)


# Specification, points and MIM

def test_limits_come_from_the_locked_specification():
    limits = budget.limits(LIMITS)
    assert (limits.settling_ns, limits.phase_margin_deg, limits.gain_db) == (15, 60, 70)
    assert limits.cap_corner == {"tt": "typ", "ss": "high", "ff": "low", "sf": "typ", "fs": "typ"}
    assert limits.typical == budget.Point("tt", 27, 1.8)


def test_a_missing_or_garbled_limits_file_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.limits(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 'settling'\n")
    with pytest.raises(BudgetError):
        budget.limits(garbled)
    no_row = tmp_path / "no_row.toml"
    no_row.write_text(LIMITS.read_text().replace('name = "settling"', 'name = "settle"'))
    with pytest.raises(BudgetError):
        budget.limits(no_row)


def test_thirty_points_from_the_spec():
    points = budget.points(load_spec(SPEC))
    assert len(points) == len(set(points)) == 30
    assert budget.Point("fs", -40, 1.62) in points and budget.Point("ff", 125, 1.98) in points


def test_a_spec_window_off_the_table_temperatures_fails(tmp_path):
    other = tmp_path / "stage.yaml"
    other.write_text(SPEC.read_text().replace("temperature: [-40, 125]", "temperature: [-20, 85]"))
    with pytest.raises(BudgetError):
        budget.points(load_spec(other))


def test_missing_and_garbled_spec_fail_before_any_run(tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text(SPEC.read_text().replace("bits: 11", "bits: eleven"))
    for path in (tmp_path / "absent.yaml", garbled):
        assert report.main(["--spec", str(path), "--out", str(tmp_path / "budget.md")]) == 1
        assert not (tmp_path / "budget.md").exists()


def one_capacitor(folder, corner, cap_corner, width, length):
    """Return the capacitance of one cap_mim_m3_1 from an ngspice AC run with the corner's passive models"""
    lines = section_lines(kit_library("sky130A"), corner)
    if cap_corner != "typ":
        resistor = {"high": "high", "low": "low"}[cap_corner]
        lines = [line.replace("res_nom", f"res_{resistor}").replace("cap_nom", f"cap_{cap_corner}")
                 .replace("res_typical__cap_typical", f"res_{resistor}__cap_{cap_corner}") for line in lines]
    deck = ["* one MIM capacitor", *lines, "vdrive top 0 dc 0 ac 1",
            f"xcap top 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}", ".control", "ac lin 1 1meg 1meg",
            "let farad = abs(imag(i(vdrive)))/(2*pi*1e6)", 'echo "capacitance = $&farad"', ".endc", ".end"]
    output = run_ngspice(folder, "\n".join(deck) + "\n", f"one MIM capacitor at {corner}")
    found = re.search(r"^capacitance = (\S+)", output, re.M)
    assert found, output[-2000:]
    return float(found[1])


@pytest.mark.parametrize("corner", ["ss", "ff", "tt"])
def test_mim_scaling_matches_a_one_capacitor_ngspice_run(corner, tmp_path):
    cap_corner = budget.limits(LIMITS).cap_corner[corner]
    simulated = one_capacitor(tmp_path, corner, cap_corner, 12.2, 12.2)
    computed = budget.mim(12.2, 12.2, cap_corner)
    print(f"budget: 12.2 x 12.2 um at {corner} ({cap_corner}): {computed * 1e15:.2f} fF, ngspice {simulated * 1e15:.2f} fF")
    assert computed == pytest.approx(simulated, rel=1e-3)


def test_mim_refuses_an_unknown_corner_or_plate():
    with pytest.raises(BudgetError):
        budget.mim(10, 10, "nokit")
    with pytest.raises(BudgetError):
        budget.mim(0, 10, "typ")


# Headroom

def test_headroom_rejects_a_device_just_past_saturation_and_accepts_one_well_inside(tables):
    for device, corner, temperature, length, gm_id in (("pfet_01v8", "ff", 125, 0.3, 15), ("nfet_01v8", "ss", -40, 1.0, 13),
                                                       ("pfet_01v8", "sf", -40, 0.3, 10)):
        table = tables.table(device, corner, temperature, length)
        vdsat = table.value("vdsat", gm_id, 0.9)
        squeezed = checks.headroom(table, gm_id, vdsat + 0.02)
        inside = checks.headroom(table, gm_id, 0.6)
        print(f"budget: {table} gm/ID {gm_id}: {squeezed.gm_gds:.1f} at {vdsat + 0.02:.3f} V, {inside.gm_gds:.1f} at 0.6 V, "
              f"flat {inside.flat:.1f} at {inside.knee_v:.3f} V")
        assert not squeezed.passed
        assert inside.passed


def test_headroom_limit_is_half_the_flat_value():
    assert checks.Headroom(0.3, 0.1, 50.0, 100.0, 0.2).passed
    assert not checks.Headroom(0.3, 0.1, 49.999, 100.0, 0.2).passed


def test_headroom_of_a_point_outside_the_table_fails(tables):
    table = tables.table("pfet_01v8", "ff", 125, 0.3)
    with pytest.raises(BudgetError):
        checks.headroom(table, 40, 0.3)
    with pytest.raises(BudgetError):
        checks.headroom(table, 15, 2.5)


def test_gm_id_from_current_density_returns_the_tables_point(tables):
    table = tables.table("nfet_01v8", "tt", 27, 0.5)
    density = table.value("id_w", 12.3, 0.4)
    assert checks.gm_id_at(table, density, 0.4) == pytest.approx(12.3, abs=1e-6)
    for garbled in (0.0, -1.0, 1e6, float("nan")):
        with pytest.raises(BudgetError):
            checks.gm_id_at(table, garbled, 0.4)


# Switches

def test_switch_check_passes_0_70_v_and_fails_0_95_v_at_fs_cold_low_supply(switch_tables):
    capacitance = budget.mim(3.0, 3.0, "typ")
    results = {}
    for level in (0.70, 0.95):
        resistance = switch_tables.resistance("nfet", "fs", -40, 1.62, level, 2.0)
        results[level] = checks.switch(resistance, capacitance, 20e-9, level)
        print(f"budget: 2 um switch at {level} V: {resistance / 1e3:.1f} kOhm, RC {results[level].time_constant * 1e9:.3g} ns")
    assert results[0.70].passed
    assert not results[0.95].passed


def test_switch_limit_is_a_tenth_of_the_phase():
    assert checks.switch(1000.0, 2e-12, 20e-9, 0.7).passed
    assert not checks.switch(1000.0, 2.0001e-12, 20e-9, 0.7).passed


def test_switch_with_a_garbled_value_fails():
    for resistance, capacitance in ((0.0, 1e-12), (1e3, -1e-12), (float("nan"), 1e-12), (float("inf"), 1e-12)):
        with pytest.raises(BudgetError):
            checks.switch(resistance, capacitance, 20e-9, 0.7)


def test_every_clocked_switch_of_the_circuit_is_judged():
    circuit = load("mdac_ota", PARAMS)
    groups = design.switch_groups(circuit)
    judged = {name for *_, names in groups for name in names}
    clocked = {item.name for item in circuit.transistors if item.g in design.CLOCKS and item.d.startswith("r")}
    assert len(clocked) == 36
    assert judged == clocked
    complementary = [group for group in groups if group[2]]
    assert {group[0] for group in complementary} == {"outp", "outn"}


# Worst pick

def test_worst_pick_takes_the_least_or_greatest_in_either_order():
    low, high = ("a", 0.2), ("b", 0.7)
    for items in ([low, high], [high, low]):
        assert report.worst_of(items, lambda item: item[1]) == low
        assert report.worst_of(items, lambda item: item[1], "greatest") == high
    with pytest.raises(BudgetError):
        report.worst_of([], lambda item: item)
    with pytest.raises(BudgetError):
        report.worst_of([low], lambda item: item[1], "worst")


def test_output_switch_is_judged_at_its_worst_level_of_the_swing(switch_tables):
    circuit = load("mdac_ota", PARAMS)
    point = budget.Point("ss", -40, 1.62)
    levels = {net: 0.6 for net in ("vrep", "vbp", "g2p", "g2n", "cmfb1", "vocm", "vlr", "cmfb2", "outp", "outn")}
    results = {net: result for net, _, result in design.judge_switches(circuit, switch_tables, point, levels, "high", 20e-9, 0.35)}
    worst = results["outp"]
    for level in (0.25, 0.6, 0.95):
        resistance = design.switch_resistance(circuit, switch_tables, point, level, ("switch2",), ("switch2_p",))
        assert resistance <= worst.resistance
    assert 0.25 < worst.level < 0.95


def test_first_cut_misses_just_past_each_limit():
    limits = budget.limits(LIMITS)

    class Figures:
        def __init__(self, gain, margin, gain_margin, settling):
            self.loop = model.Loop(gain, 1e8, 1e8, margin, gain_margin, None)
            self.settling_s = settling

    inside = report.misses(Figures(70.0, 60.0, 10.0, 15e-9), limits)
    assert not any(inside.values())
    past = report.misses(Figures(69.99, 59.99, 9.99, 15.01e-9), limits)
    assert all(past.values())


# Wiring of the last extraction

def test_wiring_is_read_from_the_parasitics_review():
    found = design.wiring(ROOT / "doc" / "review" / "parasitics.md")
    assert found["outp"] == pytest.approx(221.2e-15)


def test_a_missing_or_garbled_wiring_table_fails(tmp_path):
    with pytest.raises(BudgetError):
        design.wiring(tmp_path / "absent.md")
    text = (ROOT / "doc" / "review" / "parasitics.md").read_text()
    for name, change in (("no_column", text.replace("| wiring (fF) |", "| wire |")),
                         ("garbled", re.sub(r"(\| outp \|(?: [^|]+ \|){3}) 221.2 \|", r"\1 many |", text)),
                         ("no_net", re.sub(r"^\| outp \|.*\n", "", text, flags=re.M))):
        path = tmp_path / f"{name}.md"
        path.write_text(change)
        with pytest.raises(BudgetError):
            design.wiring(path)


# Small-signal model

def test_dc_gain_matches_the_hand_calculation():
    h = HALF
    up = h.gds1 * h.gds2 / (h.gm2 + h.gds1 + h.gds2)
    down = h.gds3 * h.gds4 / (h.gm3 + h.gds3 + h.gds4)
    delivered = h.gm1 * (h.gm2 + h.gds2) / (h.gm2 + h.gds2 + h.gds1)
    hand = delivered / (up + down) * h.gm5 / (h.gds5 + h.gds6)
    assert model.dc_gain(HALF) == pytest.approx(hand, rel=1e-9)


def spice_half(closed):
    """Return a deck of the half circuit built from linear elements, with the loop closed or broken at the pair"""
    h = HALF
    control = "sum" if closed else "test"
    lines = ["* half circuit of the budget's small-signal model",
             "vstep u 0 dc 0 pwl(0 0 1p 1)" if closed else "vstep u 0 dc 0",
             "vtest test 0 dc 0 ac 1",
             f"gpair 0 pair {control} 0 {h.gm1!r}", f"rpair pair 0 {1 / h.gds1!r}",
             f"gcascodep pair first pair 0 {h.gm2!r}", f"rcascodep pair first {1 / h.gds2!r}", f"cpair pair 0 {h.c_pair!r}",
             f"gcascode first buffer 0 buffer {h.gm3!r}", f"rcascode first buffer {1 / h.gds3!r}",
             f"rload buffer 0 {1 / h.gds4!r}", f"gdriver out 0 first 0 {h.gm5!r}", f"rout out 0 {1 / (h.gds5 + h.gds6)!r}",
             f"cfirst first 0 {h.c_first!r}", f"cbridge first out {h.c_bridge!r}", f"cbuffer buffer 0 {h.c_buffer!r}",
             f"ccomp buffer out {h.cc!r}", f"cout out 0 {h.c_out + CLOAD!r}", f"cin sum 0 {h.cin!r}",
             f"cs sum u {CS!r}", f"cf sum out {CF!r}", "rleak sum 0 1e18", ".control"]
    if closed:
        lines += ["tran 1p 60n 0 1p", "wrdata half.txt v(out)"]
    else:
        lines += ["ac dec 400 1k 10g", "wrdata half.txt v(sum)"]
    return lines + [".endc", ".end"]


def run_spice(lines, folder):
    run_ngspice(folder, "\n".join(lines) + "\n", "the half circuit")
    data = folder / "half.txt"
    assert data.is_file()
    return np.loadtxt(data)


def test_loop_crossover_and_phase_margin_match_a_spice_run_of_the_same_circuit(tmp_path):
    data = run_spice(spice_half(False), tmp_path)
    frequency, ratio = data[:, 0], -(data[:, 1] + 1j * data[:, 2])
    magnitude = np.abs(ratio)
    index = np.nonzero(magnitude < 1)[0][0]
    fraction = math.log(magnitude[index - 1]) / math.log(magnitude[index - 1] / magnitude[index])
    crossover = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction
    phases = np.degrees(np.unwrap(np.angle(ratio)))
    margin = 180 + phases[index - 1] + fraction * (phases[index] - phases[index - 1])

    loop = model.loop(HALF, CS, CF, CLOAD)
    print(f"budget: crossover {loop.crossover_hz / 1e6:.2f} MHz against {crossover / 1e6:.2f}, phase margin "
          f"{loop.phase_margin_deg:.2f} against {margin:.2f} deg")
    assert loop.crossover_hz == pytest.approx(crossover, rel=0.005)
    assert loop.phase_margin_deg == pytest.approx(margin, abs=0.3)


def test_step_settling_matches_a_spice_transient_of_the_same_circuit(tmp_path):
    data = run_spice(spice_half(True), tmp_path)
    times, output = data[:, 0], data[:, 1]
    start, final = output[np.searchsorted(times, 1e-12)], output[-1]
    outside = np.nonzero(np.abs(output - final) > 1e-3 * abs(final - start))[0]
    settled = times[outside[-1] + 1]

    loop = model.loop(HALF, CS, CF, CLOAD)
    print(f"budget: settling {loop.settling_s * 1e9:.3f} ns against {settled * 1e9:.3f} ns")
    assert loop.settling_s == pytest.approx(settled, rel=0.01)


def test_a_loop_with_positive_feedback_fails():
    with pytest.raises(BudgetError, match="not negative"):
        model.loop(HALF, CS, -CF, CLOAD)


def test_an_unusable_small_signal_value_fails():
    values = vars(HALF).copy()
    for name, garbled in (("gm1", 0.0), ("cc", -1e-15), ("gds5", float("nan"))):
        with pytest.raises(BudgetError):
            model.HalfCircuit(**{**values, name: garbled}).check()


# First cut at one point

def test_first_cut_at_the_typical_point_from_a_committed_levels_run(tables):
    figures = review.log_figures((CASES / "levels_tt_27_1.8.txt").read_text())
    circuit = load("mdac_ota", PARAMS)
    spec = load_spec(SPEC)
    point = budget.Point("tt", 27, 1.8)
    evaluation = design.evaluate(circuit, spec, tables, None, point, figures, "typ",
                                 design.wiring(ROOT / "doc" / "review" / "parasitics.md"), 0.35)
    loop = evaluation.loop
    print(f"budget: {point}: gain {loop.gain_db:.1f} dB, fu {loop.unity_gain_hz / 1e6:.0f} MHz, phase margin "
          f"{loop.phase_margin_deg:.1f} deg, settling {evaluation.settling_s * 1e9:.2f} ns")
    assert 70 < loop.gain_db < 110
    assert 60 < loop.phase_margin_deg < 90
    assert evaluation.switches == []

    # Node capacitance against the operating point's device capacitance of the parasitics review at the same point
    half = evaluation.half

    def mim(key):
        return budget.mim(circuit.sizes[key]["w"], circuit.sizes[key]["l"], "typ")

    wires = design.wiring(ROOT / "doc" / "review" / "parasitics.md")
    first = half.c_first + half.c_bridge - mim("sense1") - mim("refresh1") - wires["g2p"]
    out = half.c_out + half.c_bridge - mim("sense2") - mim("refresh2") - wires["outp"]
    print(f"budget: Cin {half.cin * 1e15:.1f} fF, g2p {first * 1e15:.1f} fF, outp {out * 1e15:.1f} fF")
    assert half.cin == pytest.approx(65.8e-15, rel=0.05)
    assert first == pytest.approx(298.5e-15, rel=0.05)

    # The output switches' junctions are left out of the model, so outp comes out short of the review's 270.7 fF
    assert 0.8 < out / 270.7e-15 < 1.0
    assert evaluation.beta == pytest.approx(0.5 / (1.0 + half.cin * 1e12), rel=1e-9)

    # The tables' gm/gds of each signal device against the operating point's own
    for name in ("M1P", "M2P", "M3P", "M5P", "M6P"):
        device = evaluation.devices[name]
        print(f"budget: {name} gm/gds {device.values['gm_gds']:.1f}, ngspice {device.spice_gm_gds:.1f}")
        assert device.values["gm_gds"] == pytest.approx(device.spice_gm_gds, rel=0.15)


def test_a_levels_run_without_a_device_fails(tables):
    figures = review.log_figures((CASES / "levels_tt_27_1.8.txt").read_text())
    del figures["m1p_vds"]
    with pytest.raises(BudgetError):
        design.evaluate(load("mdac_ota", PARAMS), load_spec(SPEC), tables, None, budget.Point("tt", 27, 1.8),
                        figures, "typ", design.wiring(ROOT / "doc" / "review" / "parasitics.md"), 0.35)
