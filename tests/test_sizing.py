"""Sizer tests"""

import json
import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from skimdacsizer import budget, review, sizing
from skimdacsizer.circuits import load
from skimdacsizer.circuits.base import load_params
from skimdacsizer.sizing import __main__ as sizer
from skimdacsizer.sizing import report
from skimdacsizer.spec import load as load_spec
from skimdacsizer.tables import TableError, Tables
from skimdacsizer.tables.switches import SwitchTables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "mdac_stage.yaml"
FIRST_CUT = ROOT / "design" / "mdac_ota.first_cut.json"
WIRING = ROOT / "design" / "mdac_ota.wiring.json"
TYPICAL = budget.Point("tt", 27, 1.8)


def context(spec=None, tables=None):
    """Return a sizing context at the typical point, its operating point read from the levels fixture"""
    figures = review.log_figures((CASES / "budget" / "levels_tt_27_1.8.txt").read_text())
    hand = load_params(FIRST_CUT)
    wiring, wiring_sizes = sizing.read_wiring(WIRING)
    return sizing.Context(spec or load_spec(SPEC), budget.limits(ROOT / "signoff" / "mdac_ota.limits.toml"),
                          tables or Tables(CASES / "gmid"), SwitchTables(CASES / "switch"), load("mdac_ota", FIRST_CUT),
                          wiring, wiring_sizes, {TYPICAL: figures}, hand, hand)


SOLVED = {}


def solved(spec=None):
    """Size at the typical point alone and return the outcome, the sizes and the prediction there, once a spec"""
    key = repr(spec or load_spec(SPEC))
    if key not in SOLVED:
        SOLVED[key] = solve_once(spec)
    return SOLVED[key]


def solve_once(spec):
    found = context(spec)
    outcome = sizing.solve(found, sizing.choice_of(found, found.hand_sizes), [TYPICAL])
    assert math.isfinite(outcome.objective), outcome.worst
    sizes_now = sizing.sizes(found, outcome.choice, grid=False)
    return outcome, sizes_now, sizing.evaluate(found, sizes_now, TYPICAL)


def fake_prediction(gain=80.0, phase=72.0, gain_margin=12.0, settling=14e-9, headroom=0.8, supply=1e-3,
                    point=TYPICAL, beta=0.469):
    loop = SimpleNamespace(gain_db=gain, phase_margin_deg=phase, gain_margin_db=gain_margin)
    return SimpleNamespace(point=point, beta=beta, loop=loop, settling_s=settling, headroom=[("M1P", "operating point",
                           0.3, headroom)], supply_a=supply)


def margin_of(found, name):
    return next(item[1] for item in found if item[0] == name)


# Constraints just past each limit and aim

@pytest.mark.parametrize("field, passing, failing, name", [
    ("phase", 70.01, 69.99, "phase_margin"),
    ("gain_margin", 10.01, 9.99, "gain_margin"),
    ("settling", 14.99e-9, 15.01e-9, "settling"),
    ("headroom", 0.501, 0.499, "headroom M1P operating point"),
    ("supply", 1.999e-3, 2.001e-3, "supply_current"),
])
def test_constraint_just_past_its_limit_fails(field, passing, failing, name):
    print(f"checking {name} at {passing} and {failing}")
    found = context()
    assert margin_of(sizing.margins(found, fake_prediction(**{field: passing}), guard=False), name) > 0
    assert margin_of(sizing.margins(found, fake_prediction(**{field: failing}), guard=False), name) < 0


def test_gain_just_under_the_bits_budget_fails():
    found = context()
    needed = budget.required_gain_db(11, 0.469)
    assert margin_of(sizing.margins(found, fake_prediction(gain=needed + 0.01), guard=False), "gain") > 0
    assert margin_of(sizing.margins(found, fake_prediction(gain=needed - 0.01), guard=False), "gain") < 0


def test_guard_asks_more_than_the_aim():
    found = context()
    assert margin_of(sizing.margins(found, fake_prediction(phase=70.5), guard=True), "phase_margin") < 0


def test_supply_is_held_at_the_typical_point_only():
    found = context()
    names = [item[0] for item in sizing.margins(found, fake_prediction(point=budget.Point("ss", 125, 1.62)))]
    assert "supply_current" not in names


def test_settling_scales_with_the_clock():
    slow = replace(load_spec(SPEC), stage=replace(load_spec(SPEC).stage, fs=12.5e6))
    assert sizing.settling_allowed(context(slow)) == pytest.approx(30e-9)
    assert sizing.settling_allowed(context()) == pytest.approx(15e-9)


# Worst point of each constraint

A, B = budget.Point("ff", -40, 1.62), budget.Point("ss", 125, 1.62)


def test_least_margin_is_picked_in_either_order():
    low, high = ("settling", -0.2, 16e-9, 15e-9), ("settling", 0.1, 14e-9, 15e-9)
    assert sizing.least_per_constraint([(A, low), (B, high)])["settling"][0] == A
    assert sizing.least_per_constraint([(B, high), (A, low)])["settling"][0] == A
    assert sizing.least_per_constraint([(B, low), (A, high)])["settling"][0] == B


def test_least_margin_keeps_each_constraint_apart():
    picked = sizing.least_per_constraint([(A, ("gain", 0.5, 80, 75)), (B, ("phase_margin", 0.1, 71, 70)),
                                          (B, ("gain", 0.2, 77, 75))])
    assert picked["gain"][0] == B and picked["phase_margin"][0] == B


def test_least_margin_refuses_nothing_and_a_missing_margin():
    with pytest.raises(sizing.SizingError, match="no constraint"):
        sizing.least_per_constraint([])
    with pytest.raises(sizing.SizingError, match="no usable margin"):
        sizing.least_per_constraint([(A, ("gain", math.nan, 80, 75))])


def test_worst_entry_is_the_least_margin():
    entries = [(A, ("gain", 0.3, 0, 0)), (B, ("settling", -0.1, 0, 0))]
    assert sizing.worst(entries)[1][0] == "settling"
    assert sizing.worst(list(reversed(entries)))[1][0] == "settling"


# Inputs that must stop the sizer

def test_missing_wiring_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read the wiring"):
        sizing.read_wiring(tmp_path / "absent.json")


def test_garbled_wiring_file_fails(tmp_path):
    path = tmp_path / "wiring.json"
    path.write_text("{not json")
    with pytest.raises(sizing.SizingError, match="not JSON"):
        sizing.read_wiring(path)
    path.write_text(json.dumps({"wiring_ff": {"g2p": 80.0, "cp": 29.0}, "sizes": {}}))
    with pytest.raises(sizing.SizingError, match="outp"):
        sizing.read_wiring(path)


def test_missing_spec_key_stops_the_sizer_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "mdac_ota.params.json"
    status = sizer.main(["--spec", str(CASES / "spec" / "bad" / "missing_key.yaml"), "--out", str(out),
                         "--predictions", str(tmp_path / "predictions.json"), "--work", str(tmp_path / "rounds")])
    assert status == 2
    assert "stage.cload" in capsys.readouterr().out
    assert not out.exists() and not (tmp_path / "rounds").exists()


def test_missing_table_folder_stops_the_sizer(tmp_path, capsys):
    out = tmp_path / "mdac_ota.params.json"
    status = sizer.main(["--tables", str(tmp_path / "absent"), "--out", str(out), "--work", str(tmp_path / "rounds"),
                         "--predictions", str(tmp_path / "predictions.json")])
    assert status == 2
    assert "no table folder" in capsys.readouterr().out
    assert not out.exists()


def test_garbled_table_fails_with_its_name(tmp_path):
    for path in (CASES / "gmid").glob("*.csv"):
        (tmp_path / path.name).write_text(path.read_text())
    name = "pfet_01v8_tt_27_l0.3.csv"
    text = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(text[:-3] + ["1.0,2.0,garbled"]) + "\n")
    found = context(tables=Tables(tmp_path))
    with pytest.raises((TableError, sizing.SizingError), match="l0.3|L 0.3|0.3 um"):
        sizing.evaluate(found, found.hand_sizes, TYPICAL)


# Sizes on the grid

def test_emitted_sizes_are_on_the_grid():
    found = context()
    choice = sizing.choice_of(found, found.hand_sizes)
    emitted = sizing.sizes(found, choice)
    circuit = load("mdac_ota", FIRST_CUT).with_sizes(emitted)
    for key, entry in emitted.items():
        if "nf" in entry:
            assert entry["nf"] == int(entry["nf"]) and entry["l"] in sizing.LENGTHS + (0.15,)
            assert round(entry["w"] / 0.005, 6) == round(entry["w"] / 0.005)
        else:
            assert round(entry["w"] / 0.1, 6) == round(entry["w"] / 0.1)
    assert circuit.sizes is emitted


def test_mirror_ratios_give_the_branch_currents():
    found = context()
    choice = sizing.choice_of(found, found.hand_sizes)
    choice = replace(choice, first_a=52.5e-6, second_a=330e-6)
    design_currents = sizing.currents(sizing.sizes(found, choice))
    assert design_currents["M4P"] == pytest.approx(52.5e-6)
    assert design_currents["M5P"] == pytest.approx(330e-6)
    assert design_currents["M6R"] == pytest.approx(20e-6)


def test_plate_side_gives_the_capacitance_at_typical():
    side = sizing.plate_side(500e-15)
    assert budget.mim(side, side, "typ") == pytest.approx(500e-15, rel=0.01)


# Prediction of each kind against the schematic at tt, 27 C, 1.8 V
# The hand calculation of each figure is the ac bench on the schematic of the first cut (tests/cases/sizing).

def test_predictions_at_typical_against_the_schematic():
    found = context()
    prediction = sizing.evaluate(found, found.hand_sizes, TYPICAL)
    simulated = review.log_figures((CASES / "sizing" / "ac_tt_27_1.8.txt").read_text())
    print(f"gain {prediction.loop.gain_db:.2f} against {simulated['gain_db']:.2f} dB")
    assert prediction.loop.gain_db == pytest.approx(simulated["gain_db"], abs=1.5)
    assert prediction.bare_loop[0] / 1e6 == pytest.approx(simulated["ugf_beta_mhz"], rel=0.1)
    assert prediction.bare_loop[1] == pytest.approx(simulated["pm_beta_deg"], abs=5)
    assert prediction.supply_a * 1e3 == pytest.approx(simulated["idd_servo_ma"], rel=0.05)


# Narrow level shifter, whose gm/gds the tables of 4 um fingers do not give
NARROW = ("MB13",)


def device_ratios():
    found = context()
    prediction = sizing.evaluate(found, found.hand_sizes, TYPICAL)
    figures = found.anchors[TYPICAL]
    ratios = {}
    for name, device in prediction.devices.items():
        if name in ("MB5", "MB9"):
            continue
        simulated = figures[f"{name.lower()}_gm_gds"]
        print(f"{name}: table gm/gds {device.values['gm_gds']:.1f}, simulated {simulated:.1f}")
        ratios[name] = device.values["gm_gds"] / simulated
    return ratios


def test_device_headroom_at_typical_against_the_schematic():
    for name, ratio in device_ratios().items():
        if name not in NARROW:
            assert ratio == pytest.approx(1.0, abs=0.2), name


@pytest.mark.xfail(strict=True, reason="listed miss: the tables hold 4 um fingers, and the 0.5 um casn_diode reads "
                                       "1.8 times the kit model's gm/gds")
def test_narrow_level_shifter_against_the_schematic():
    ratios = device_ratios()
    for name in NARROW:
        assert ratios[name] == pytest.approx(1.0, abs=0.2), name


# Sizing at the typical point

def test_two_runs_give_the_same_sizes():
    first = json.dumps(sizing.sizes(context(), solved()[0].choice), sort_keys=True)
    second = json.dumps(sizing.sizes(context(), solve_once(None)[0].choice), sort_keys=True)
    assert first == second


def test_twice_the_load_asks_for_more_gm_and_current():
    base_spec = load_spec(SPEC)
    heavy = replace(base_spec, stage=replace(base_spec.stage, cload=2 * base_spec.stage.cload))
    _, _, base = solved(base_spec)
    _, _, loaded = solved(heavy)
    hand = (budget.effective_load(2e-12, 0.5e-12, 0.5e-12, base.devices["M1P"].total("cgg"), 0.4e-12)
            / budget.effective_load(1e-12, 0.5e-12, 0.5e-12, base.devices["M1P"].total("cgg"), 0.4e-12))
    gm_ratio = loaded.devices["M1P"].gm / base.devices["M1P"].gm
    current_ratio = loaded.supply_a / base.supply_a
    print(f"twice the load: Gm x {gm_ratio:.2f}, supply x {current_ratio:.2f}, hand scaling x {hand:.2f}")
    assert gm_ratio > 1 and current_ratio > 1
    assert gm_ratio == pytest.approx(hand, rel=0.3)


def half_clock():
    base_spec = load_spec(SPEC)
    slow = replace(base_spec, stage=replace(base_spec.stage, fs=base_spec.stage.fs / 2))
    _, _, base = solved(base_spec)
    _, _, relaxed = solved(slow)
    gm_ratio = relaxed.devices["M1P"].gm / base.devices["M1P"].gm
    current_ratio = relaxed.supply_a / base.supply_a
    print(f"half the clock: Gm x {gm_ratio:.2f}, supply x {current_ratio:.2f}, hand scaling x 0.50")
    return gm_ratio, current_ratio


def test_half_the_clock_asks_for_less_gm_and_current():
    gm_ratio, current_ratio = half_clock()
    assert gm_ratio < 1 and current_ratio < 1


@pytest.mark.xfail(strict=True, reason="listed miss: sized at the typical point alone, half the clock rate cut the "
                                       "pair's Gm to 0.18 of the 25 MS/s figure against the hand scaling of 0.5")
def test_half_the_clock_scales_gm_near_the_hand_figure():
    gm_ratio, _ = half_clock()
    assert gm_ratio == pytest.approx(0.5, rel=0.3)


def test_a_clock_of_250_megasamples_is_infeasible_and_names_settling():
    base_spec = load_spec(SPEC)
    fast = replace(base_spec, stage=replace(base_spec.stage, fs=250e6))
    found = context(fast)
    outcome = sizing.solve(found, sizing.choice_of(found, found.hand_sizes), [TYPICAL])
    point, item = outcome.worst
    print(f"250 MS/s: {item[0]} at {point}, margin {item[1]:+.3f}")
    assert math.isinf(outcome.objective)
    assert item[0] == "settling" and point == TYPICAL


# Report

@pytest.mark.parametrize("kind, tolerance, predicted, simulated, missed", [
    ("absolute", 1.0, 80.0, 81.01, True),
    ("absolute", 1.0, 81.01, 80.0, True),
    ("absolute", 1.0, 80.0, 80.99, False),
    ("relative", 0.05, 100.0, 105.3, True),
    ("relative", 0.05, 105.3, 100.0, True),
    ("relative", 0.05, 100.0, 104.9, False),
])
def test_report_miss_just_past_each_tolerance(kind, tolerance, predicted, simulated, missed):
    assert report.miss(kind, predicted, simulated, tolerance) is missed


@pytest.mark.parametrize("predicted, simulated", [(None, 1.0), (1.0, math.nan), (1.0, 0.0)])
def test_report_refuses_a_missing_figure(predicted, simulated):
    with pytest.raises(report.ReportError):
        report.miss("relative", predicted, simulated, 0.05)


def test_report_refuses_a_point_that_the_predictions_lack():
    with pytest.raises(report.ReportError, match="no point"):
        report.predicted_at({"points": []}, "tt", 27, 1.8)


def test_report_cause_tells_the_model_from_the_extraction():
    held = report.cause("gain_db", "absolute", 1.0, 90.0, 90.5)
    missed = report.cause("gain_db", "absolute", 1.0, 90.0, 91.5)
    assert "extracted vss" in held and "tables" in missed
    assert report.cause("gain_db", "absolute", 1.0, 90.0, None) == missed


# The sizer's Cc at the capacitor corners

@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_committed_cc_matches_a_one_capacitor_ngspice_run(corner, tmp_path):
    from test_budget import one_capacitor

    plate = load_params(ROOT / "design" / "mdac_ota.params.json")["cc"]
    cap_corner = budget.limits(ROOT / "signoff" / "mdac_ota.limits.toml").cap_corner[corner]
    simulated = one_capacitor(tmp_path, corner, cap_corner, plate["w"], plate["l"])
    computed = budget.mim(plate["w"], plate["l"], cap_corner)
    print(f"sizer's Cc {plate['w']:g} x {plate['l']:g} um at {corner}: {computed * 1e15:.2f} fF, ngspice "
          f"{simulated * 1e15:.2f} fF")
    assert computed == pytest.approx(simulated, rel=1e-3)


PREDICTED = {"gain_db": 90.0, "ugf_beta_mhz": 150.0, "ugf_beta_bare_mhz": 150.0, "pm_beta_deg": 72.0,
             "pm_beta_bare_deg": 72.0, "supply_ma": 1.0, "settling_ns": 10.0, "slewing_ns": 3.0,
             "loop_crossover_mhz": 150.0}


def everywhere(figures):
    """Runs that print the same figures at every point of the report"""
    return {point: {"figures": figures} for point in report.POINTS}


def write_report(out, row, ac, loop, settled):
    """Write the report of a design with the same predictions at every point, and return its misses"""
    predictions = {"supply_ma": 1.0, "area_um2": 2000.0,
                   "points": [dict(row, corner=c, temperature=t, vdd=v) for c, t, v in report.POINTS]}
    cmfb = everywhere({"cm_error_mv": 5.0})
    return report.write(out, ROOT / "design" / "mdac_ota.params.json", FIRST_CUT, predictions, predictions, ac, cmfb,
                        loop, settled, ["signoff sim"])


def test_report_lists_a_miss_with_its_cause(tmp_path):
    row = dict(PREDICTED, ugf_beta_bare_mhz=148.0, pm_beta_bare_deg=78.0)
    figures = {"gain_db": 90.2, "ugf_beta_mhz": 149.0, "pm_beta_deg": 77.0, "idd_servo_ma": 1.0}
    ac = {"schematic": everywhere(figures), "extracted": everywhere(dict(figures, gain_db=84.0, pm_beta_deg=73.0))}
    probed = everywhere({"ugf_loop_mhz": 149.5, "pm_deg": 72.5, "gain_margin_db": 12.0})
    settled = {"schematic": everywhere({"settle_ns": 10.1}), "extracted": everywhere({"settle_ns": 10.2})}
    out = tmp_path / "sizing.md"
    misses = write_report(out, row, ac, {"schematic": probed, "extracted": probed}, settled)
    assert len(misses) == len(report.POINTS)
    assert all(item[1] == "gain_db" and "vss" in item[4] for item in misses)
    assert "| tt, 27 C, 1.8 V | gain_db | 90.00 | 84.00 |" in out.read_text()
    assert "| tt, 27 C, 1.8 V | 150.00 / 149.00 / 149.50 / 149.50 | 72.00 / 73.00 / 72.50 / 72.50 | 12.0 |" in out.read_text()
    assert "| tt, 27 C, 1.8 V | 10.00 (3.00) | 10.10 | 10.20 | 1.020 |" in out.read_text()


def loop_report(tmp_path, schematic, extracted, settled=(10.0, 10.0)):
    """Write the report of a design whose probed loops and settling times are given, and return its misses"""
    figures = everywhere({"gain_db": 90.0, "ugf_beta_mhz": 150.0, "pm_beta_deg": 72.0, "idd_servo_ma": 1.0})
    loop = {"schematic": everywhere(schematic) if schematic else {}, "extracted": everywhere(extracted)}
    mdac = {label: everywhere({"settle_ns": figure}) if figure is not None else {}
            for label, figure in zip(("schematic", "extracted"), settled)}
    return write_report(tmp_path / "sizing.md", PREDICTED, {"schematic": figures, "extracted": figures}, loop, mdac)


@pytest.mark.parametrize("probed_pm, listed", [(69.9, ["pm_deg", "pm_beta_deg (ac bench)"]), (70.1, [])])
def test_report_lists_a_probed_phase_margin_just_past_2_degrees(tmp_path, probed_pm, listed):
    misses = loop_report(tmp_path, {"ugf_loop_mhz": 150.0, "pm_deg": 72.0}, {"ugf_loop_mhz": 150.0, "pm_deg": probed_pm})
    assert sorted({item[1] for item in misses}) == sorted(listed)
    assert all("extraction" in item[4] or "feedback network" in item[4] for item in misses)


@pytest.mark.parametrize("probed_ugf, listed", [(142.8, ["ugf_loop_mhz", "ugf_beta_mhz (ac bench)"]), (143.0, [])])
def test_report_lists_a_probed_crossover_just_past_5_percent(tmp_path, probed_ugf, listed):
    misses = loop_report(tmp_path, {"ugf_loop_mhz": 150.0, "pm_deg": 72.0}, {"ugf_loop_mhz": probed_ugf, "pm_deg": 72.0})
    assert sorted({item[1] for item in misses}) == sorted(listed)


def test_report_lists_a_missing_probed_figure(tmp_path):
    misses = loop_report(tmp_path, {}, {"ugf_loop_mhz": 150.0})
    assert {(item[1], item[4]) for item in misses} == {("pm_deg", "the extracted run printed no figure")}


def test_a_failed_levels_run_stops_the_sizer_and_writes_nothing(tmp_path, monkeypatch, capsys):
    def failed(*arguments):
        raise review.ReviewError("signoff sim failed: no figure")

    monkeypatch.setattr(sizer, "anchor", failed)
    out = tmp_path / "mdac_ota.params.json"
    status = sizer.main(["--out", str(out), "--predictions", str(tmp_path / "predictions.json"),
                         "--work", str(tmp_path / "rounds")])
    assert status == 2
    assert "signoff sim failed" in capsys.readouterr().out
    assert list(tmp_path.glob("*.json")) == []


@pytest.mark.parametrize("extracted, listed", [(10.52, []), (10.53, ["settle_ns"]), (9.53, []), (9.52, ["settle_ns"])])
def test_report_lists_a_settling_time_just_past_5_percent(tmp_path, extracted, listed):
    # 5 % of the extracted figure, as for the other relative figures: past 10.526 and below 9.524 ns
    probed = {"ugf_loop_mhz": 150.0, "pm_deg": 72.0}
    misses = loop_report(tmp_path, probed, probed, (10.0, extracted))
    assert [item[1] for item in misses] == listed * len(report.POINTS)


def test_settling_cause_tells_the_model_from_the_extraction(tmp_path):
    probed = {"ugf_loop_mhz": 150.0, "pm_deg": 72.0}
    held = loop_report(tmp_path, probed, {"ugf_loop_mhz": 125.0, "pm_deg": 72.0}, (10.2, 11.0))
    assert "what extraction adds" in held[-1][4] and "+20 %" in held[-1][4]
    missed = loop_report(tmp_path, probed, probed, (11.0, 11.0))
    assert "half circuit's step response" in missed[-1][4] and "+0 %" in missed[-1][4]


def test_report_lists_a_missing_settling_time(tmp_path):
    probed = {"ugf_loop_mhz": 150.0, "pm_deg": 72.0}
    misses = loop_report(tmp_path, probed, probed, (10.0, None))
    assert [(item[1], item[4]) for item in misses] == [("settle_ns", "the extracted run printed no figure")] * 7


# The first-stage equalizer, which the last extraction did not hold

def test_a_device_that_the_wiring_file_has_no_size_for_scales_no_wiring():
    circuit = load("mdac_ota", FIRST_CUT)
    sizes_now = load_params(FIRST_CUT)
    held = {key: value for key, value in sizes_now.items() if not key.startswith("equalizer")}
    context = SimpleNamespace(circuit=circuit, wiring={"g2p": 100.0, "outp": 200.0}, wiring_sizes=held)
    assert sizing.scaled_wiring(context, sizes_now) == pytest.approx({"g2p": 100.0, "outp": 200.0})
    wider = dict(sizes_now, equalizer_n=dict(sizes_now["equalizer_n"], nf=20))
    assert sizing.scaled_wiring(context, wider)["g2p"] == pytest.approx(100.0)
    driver = dict(sizes_now, driver=dict(sizes_now["driver"], nf=2 * sizes_now["driver"]["nf"]))
    assert sizing.scaled_wiring(context, driver)["g2p"] > 100.0


def test_the_objective_leaves_out_the_equalizer_and_the_reported_area_counts_it():
    context = SimpleNamespace(circuit=load("mdac_ota", FIRST_CUT))
    sizes_now = load_params(FIRST_CUT)
    equalizer = sum(sizes_now[key]["w"] * sizes_now[key]["nf"] * sizes_now[key]["l"] for key in sizing.OUTSIDE_MODEL)
    assert equalizer == pytest.approx(4.0 * 2 * 0.15 + 4.0 * 1 * 0.15)
    assert sizing.area(context, sizes_now) - sizing.area(context, sizes_now, sizing.OUTSIDE_MODEL) == \
        pytest.approx(equalizer)


# Numerical paths of the sizer

PINNED_LINE = "numpy paths X86_V3; libscipy_openblas64_ Haswell, libscipy_openblas Haswell"


def paths_in_a_process(first):
    """Run first and then the sizer's numerical_paths in a fresh process that asks for the baseline and Sandybridge"""
    import os
    import subprocess
    import sys

    environment = dict(os.environ, NPY_DISABLE_CPU_FEATURES="X86_V3 X86_V4 AVX512_ICL AVX512_SPR",
                       OPENBLAS_CORETYPE="Sandybridge")
    code = f"{first}; from skimdacsizer import sizing; print(sizing.numerical_paths())"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def test_the_sizer_replaces_the_paths_asked_for_outside_with_the_pinned_ones():
    line = paths_in_a_process("import sys")
    assert line == PINNED_LINE
    sizing.check_pinned(line)


def test_numpy_loaded_before_the_sizer_runs_other_paths_and_stops_it():
    line = paths_in_a_process("import numpy, scipy.linalg")
    assert line == "numpy paths baseline; libscipy_openblas64_ Sandybridge, libscipy_openblas Sandybridge"
    with pytest.raises(sizing.SizingError, match="numpy runs its baseline paths where X86_V3 is pinned"):
        sizing.check_pinned(line)


@pytest.mark.parametrize("line, message", [
    ("numpy paths X86_V3 X86_V4; libscipy_openblas64_ Haswell", "numpy runs its X86_V3 X86_V4 paths"),
    ("numpy paths X86_V4; libscipy_openblas64_ Haswell", "numpy runs its X86_V4 paths"),
    ("numpy paths X86_V3; libscipy_openblas64_ Haswell, libscipy_openblas SkylakeX", "OpenBLAS runs"),
    ("numpy paths X86_V3; libscipy_openblas64_ Zen, libscipy_openblas Haswell", "OpenBLAS runs"),
    ("numpy paths X86_V3; libscipy_openblas64_ unknown", "OpenBLAS runs"),
    ("numpy paths X86_V3; no OpenBLAS", "OpenBLAS runs no OpenBLAS"),
    ("numpy paths X86_V3", "cannot read"),
    ("X86_V3; libscipy_openblas64_ Haswell", "cannot read"),
    ("", "cannot read"),
])
def test_paths_other_than_the_pinned_ones_stop_the_sizer(line, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_pinned(line)


def test_a_sizer_run_on_unpinned_paths_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "numerical_paths", lambda: "numpy paths X86_V4; libscipy_openblas64_ SkylakeX")
    out = tmp_path / "params.json"
    status = sizer.main(["--out", str(out), "--predictions", str(tmp_path / "predictions.json"),
                         "--work", str(tmp_path / "rounds")])
    assert status == 2
    assert not out.exists()
    assert "stopped, nothing written: numpy runs its X86_V4 paths" in capsys.readouterr().out
