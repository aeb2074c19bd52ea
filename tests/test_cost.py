"""Sign-off cost table"""

import time
import tomllib
from pathlib import Path

import pytest

from skimdacsizer import cost

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cost"
BEFORE = ROOT / cost.BEFORE


def hand_case():
    case = tomllib.loads((CASES / "hand.toml").read_text())
    rows = {row: (bench, runs) for row, (bench, runs) in case["rows"].items()}
    return case, case["figures"], case["counts"], rows, case["budgets"]


def by_label(steps, label):
    return next(item for item in steps if item["label"].startswith(label))


# Projection arithmetic

def test_projection_equals_the_hand_calculation():
    case, figures, counts, rows, budgets = hand_case()
    steps, total = cost.project(figures, counts, rows, budgets)
    assert total == pytest.approx(case["total_min"], abs=1e-6)
    assert by_label(steps, "ac")["minutes"] == pytest.approx(case["ac_min"])
    assert by_label(steps, "ac")["per_run"] == pytest.approx(30.0)
    assert by_label(steps, "ac_clocked")["per_run"] == pytest.approx(60.0)
    assert by_label(steps, "fault cmfb_sense_inverted")["cpu_min"] * 60 == pytest.approx(case["cmfb_fault_cpu_s"])
    faults = sum(item["minutes"] for item in steps if item["group"] == "fault")
    assert faults == pytest.approx(case["faults_min"], abs=1e-6)
    assert by_label(steps, "faults finishing unevenly")["minutes"] == pytest.approx(case["uneven_min"], abs=1e-6)


def test_a_measured_planted_fault_costs_its_own_runs():
    _, figures, counts, rows, budgets = hand_case()
    clean = by_label(cost.project(figures, counts, rows, budgets)[0], "fault cmfb_sense_inverted")
    planted = {**figures, "fault_cmfb_sense_inverted.call_cpu_s": 26.0, "fault_cmfb_sense_inverted.wall_s": 20.0,
               "fault_cmfb_sense_inverted.runs": 2.0}
    measured = by_label(cost.project(planted, counts, rows, budgets)[0], "fault cmfb_sense_inverted")
    assert clean["per_run"] == pytest.approx(cost.per_run(figures, "cmfb"))
    assert measured["per_run"] == pytest.approx((26.0 - 6.0) / 2)
    assert clean["cpu_min"] - measured["cpu_min"] == pytest.approx(30 * (40.0 - 10.0) / 60)


def test_a_planted_fault_charged_by_budget_where_it_was_not_measured():
    _, figures, counts, rows, budgets = hand_case()
    steps, _ = cost.project(figures, counts, rows, {**budgets, "fault_cmfb_sense_inverted": 7.0})
    assert by_label(steps, "fault cmfb_sense_inverted")["per_run"] == pytest.approx(7.0)


def test_a_planted_fault_past_its_limit_can_not_be_projected():
    _, figures, counts, rows, budgets = hand_case()
    with pytest.raises(cost.CostError):
        cost.project({**figures, "fault_cmfb_sense_inverted.over_s": 301.0}, counts, rows, budgets)


def test_only_patch_faults_on_a_spec_row_are_measured():
    config = {"fault": [{"name": "a", "patch": "a.patch", "fails": "spec:cm_error"},
                        {"name": "b", "patch": "b.patch", "fails": "lvs"},
                        {"name": "c", "command": "true", "fails": "spec:dc_gain"}]}
    assert cost.planted_faults(config) == [("a", "a.patch", "cm_error")]


def test_bench_without_a_row_costs_nothing():
    _, figures, counts, rows, budgets = hand_case()
    steps, _ = cost.project(figures, counts, rows, budgets)
    assert by_label(steps, "switches")["minutes"] == 0.0


def test_budgets_stay_within_the_aim_and_one_second_more_passes_it():
    _, figures, counts, rows, _ = hand_case()
    budgets = cost.solve_budgets(figures, counts, rows, aim=70.0)
    assert set(budgets) == {"loopgain", "mdac", "swing", "offset"}
    assert cost.project(figures, counts, rows, budgets)[1] <= 70.0
    more = {kind: value + 1 for kind, value in budgets.items()}
    assert cost.project(figures, counts, rows, more)[1] > 70.0


def test_budgets_keep_the_plan_proportions():
    _, figures, counts, rows, _ = hand_case()
    budgets = cost.solve_budgets(figures, counts, rows, aim=80.0)
    assert budgets["swing"] >= budgets["mdac"] == budgets["loopgain"] > budgets["offset"]


def test_no_budget_where_the_measured_part_alone_passes_the_aim():
    _, figures, counts, rows, _ = hand_case()
    assert cost.solve_budgets(figures, counts, rows, aim=40.0) is None


def test_bench_to_come_without_proportion_fails():
    _, figures, counts, rows, _ = hand_case()
    with pytest.raises(cost.CostError):
        cost.solve_budgets(figures, {**counts, "noise": 5}, rows, aim=70.0)


# Measured runs

def test_per_run_subtracts_one_extraction_and_divides_by_the_runs():
    _, figures, _, _, _ = hand_case()
    assert cost.per_run(figures, "cmfb") == pytest.approx((86.0 - 6.0) / 2)


def test_schematic_run_has_no_extraction_to_subtract():
    _, figures, _, _, _ = hand_case()
    schematic = {**figures, "switches.schematic": 1.0}
    assert cost.per_run(schematic, "switches") == pytest.approx(16.0 / 2)
    assert cost.wall_ratio(schematic, "switches") == pytest.approx(8.0 / 11.0)


def test_bench_with_no_measured_run_fails():
    _, figures, counts, rows, budgets = hand_case()
    with pytest.raises(cost.CostError):
        cost.per_run({**figures, "cmfb.runs": 0.0}, "cmfb")
    with pytest.raises(cost.CostError):
        cost.per_run({**figures, "cmfb.call_cpu_s": 5.0}, "cmfb")
    without = {key: value for key, value in figures.items() if not key.startswith("cmfb.")}
    with pytest.raises(cost.CostError):
        cost.project(without, counts, rows, budgets)


def test_two_printed_runs_are_read():
    runs = cost.measured_runs((CASES / "sim_two_runs.txt").read_text(), "ac", 1.62)
    assert [run["point"]["corner"] for run in runs] == ["tt", "ss"]
    cost.check_kind("ac", 1.62, runs)


@pytest.mark.parametrize("case", ["sim_one_run.txt", "sim_no_run.txt"])
def test_missing_run_fails(case):
    with pytest.raises(cost.CostError):
        cost.measured_runs((CASES / case).read_text(), "ac", 1.62)


def test_run_at_another_supply_fails():
    with pytest.raises(cost.CostError):
        cost.measured_runs((CASES / "sim_two_runs.txt").read_text(), "ac", 1.8)


def test_clocked_kind_needs_its_transient():
    runs = cost.measured_runs((CASES / "sim_clocked_without_transient.txt").read_text(), "ac", 1.8)
    with pytest.raises(cost.CostError):
        cost.check_kind("ac", 1.8, runs)
    runs[0]["figures"]["idd_ma"] = 0.98
    runs[1]["figures"]["idd_ma"] = 0.97
    cost.check_kind("ac", 1.8, runs)
    with pytest.raises(cost.CostError):
        cost.check_kind("ac", 1.62, runs)


def test_wall_ratio_just_inside_and_just_past_its_maximum():
    _, figures, _, _, _ = hand_case()

    # Set the wall so that one run of 30 CPU s sits at 1.249 and at 1.251 CPU s per wall second
    inside = {**figures, "ac.wall_s": 5.0 + 30.0 / 1.249}
    past = {**figures, "ac.wall_s": 5.0 + 30.0 / 1.251}
    assert cost.wall_ratio(inside, "ac") == pytest.approx(1.249)
    with pytest.raises(cost.CostError):
        cost.wall_ratio(past, "ac")


def test_call_past_its_limit_is_stopped_with_its_children(tmp_path):
    marker = tmp_path / "child.pid"
    result, _, wall = cost.timed(["bash", "-c", f"sleep 30 & echo $! > {marker}; wait"], tmp_path, limit=1.0)
    assert result is None
    assert 1.0 <= wall < 10.0
    assert not running(int(marker.read_text()))


def running(pid):
    """Return whether a process is alive after up to 2 s, a zombie counting as ended"""
    for _ in range(20):
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except OSError:
            return False
        if state == "Z":
            return False
        time.sleep(0.1)
    return True


def test_call_within_its_limit_is_measured(tmp_path):
    result, cpu, wall = cost.timed(["bash", "-c", "echo done"], tmp_path, limit=10.0)
    assert result.returncode == 0 and result.stdout.strip() == "done"
    assert cpu >= 0.0 and wall < 10.0


def test_stopped_bench_shows_as_over_and_can_not_be_projected():
    _, figures, counts, rows, _ = hand_case()
    stopped = {key: value for key, value in figures.items() if not key.startswith("cmfb.")}
    stopped["cmfb.over_s"] = 305.0
    assert cost.optional_run(stopped, "cmfb") == "over 300 (stopped)"
    assert cost.ratio(cost.optional_run(figures, "cmfb"), cost.optional_run(stopped, "cmfb")) is None
    with pytest.raises(cost.CostError):
        cost.solve_budgets(stopped, counts, rows, aim=70.0)


def test_netlist_counts():
    assert cost.netlist_counts(CASES / "extracted.spice") == {"R": 3, "C": 2, "X": 2}
    with pytest.raises(cost.CostError):
        cost.netlist_counts(CASES / "missing.spice")


# Ratio and picks

def test_ratio_is_after_over_before_in_both_orders():
    assert cost.ratio(2.0, 3.0) == pytest.approx(1.5)
    assert cost.ratio(3.0, 2.0) == pytest.approx(2.0 / 3.0)
    assert cost.ratio(0.0, 3.0) is None
    assert cost.ratio(None, 3.0) is None


def test_greatest_in_both_orders():
    first, second = {"minutes": 2.0}, {"minutes": 7.0}
    assert cost.greatest([first, second], lambda item: item["minutes"]) is second
    assert cost.greatest([second, first], lambda item: item["minutes"]) is second
    with pytest.raises(cost.CostError):
        cost.greatest([], lambda item: item)


def test_schedule_ends_with_the_later_core_in_both_orders():
    assert cost.schedule([5.0, 3.0]) == 5.0
    assert cost.schedule([3.0, 5.0]) == 5.0
    assert cost.schedule([10.0, 1.0, 1.0]) == 10.0
    assert cost.schedule([1.0, 1.0, 10.0]) == 11.0


# Configuration

def test_sign_off_runs_of_the_configuration():
    counts, rows = cost.sign_off_runs(cost.read_config(ROOT))
    assert counts["ac"] == 30
    assert counts["ac_clocked"] == 5
    assert counts["cmfb"] == 30
    assert counts["switches"] == counts["switch_track"] == counts["headroom"] == 0
    assert counts["offset"] == 40
    assert rows["cm_error"] == ("cmfb", 30)
    assert "noise" not in counts


def test_row_sweeping_another_parameter_fails():
    corners = [{"name": "tt", "temp": 27, "vdd": 1.8}]
    with pytest.raises(cost.CostError):
        cost.row_points({"name": "gain", "at": {"cload": ["1p", "4p"]}}, corners)


# Before file

def test_before_file_reads():
    figures, commit = cost.read_before(BEFORE)
    assert commit == "193b1a1"
    assert cost.per_run(figures, "ac") > 0


def before_copy(tmp_path, change):
    lines = change(BEFORE.read_text().splitlines())
    path = tmp_path / "before.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: [line.replace("checks.cpu_s,", "checks.cpu_s,six") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("checks.cpu_s,")],
    lambda lines: [line if not line.startswith("ac.runs,") else "ac.runs,0" for line in lines],
    lambda lines: lines + ["ac.runs,2"],
    lambda lines: lines + ["no comma here"],
], ids=["no first line", "no number", "figure missing", "no run", "repeated", "unparsed"])
def test_garbled_before_file_fails(tmp_path, change):
    with pytest.raises(cost.CostError):
        cost.read_before(before_copy(tmp_path, change))


def test_missing_before_file_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.read_before(tmp_path / "none.csv")
