"""Sign-off cost table"""

import time
import tomllib
from pathlib import Path

import pytest

from skimdacsizer.review import cost

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cost"
CI_CASE = CASES / "ci_two_cores.txt"
def hand_case():
    case = tomllib.loads((CASES / "hand.toml").read_text())
    rows = {row: (bench, runs) for row, (bench, runs) in case["rows"].items()}
    return case, case["figures"], case["counts"], rows


def by_label(steps, label):
    return next(item for item in steps if item["label"].startswith(label))


def by_fault(planted, name):
    return next(item for item in planted if item["label"].startswith(f"fault {name} "))


# Projection arithmetic

def test_projection_equals_the_hand_calculation():
    case, figures, counts, rows = hand_case()
    steps, planted, total = cost.project(figures, counts, rows)
    assert total == pytest.approx(case["total_min"], abs=1e-6)
    assert by_label(steps, "ac")["minutes"] == pytest.approx(case["ac_min"])
    assert by_label(steps, "ac_clocked")["per_run"] == pytest.approx(60.0)
    assert cost.by_group(steps, "bench") == pytest.approx(case["benches_min"])
    assert cost.by_group(steps, "faults") == pytest.approx(case["faults_min"])
    assert [item["core"] for item in planted] == case["fault_cores"]
    assert [item["end_min"] * 60 for item in planted] == pytest.approx(case["fault_ends_s"])


def test_benches_to_come_are_charged_as_their_stand_ins():
    _, figures, counts, rows = hand_case()
    steps, _, _ = cost.project(figures, counts, rows)
    assert by_label(steps, "swing (as ac)")["per_run"] == pytest.approx(30.0)
    assert by_label(steps, "offset (as ac)")["per_run"] == pytest.approx(30.0)
    assert by_label(steps, "mdac")["per_run"] == pytest.approx(25.0)

    # A dearer ac run makes the swing and offset runs dearer, and a dearer mdac run the settling fault
    dearer = {**figures, "ac.call_cpu_s": 86.0, "mdac.call_cpu_s": 76.0}
    steps, planted, _ = cost.project(dearer, counts, rows)
    assert by_label(steps, "swing (as ac)")["per_run"] == pytest.approx(40.0)
    assert by_label(steps, "mdac")["per_run"] == pytest.approx(35.0)
    assert by_fault(planted, "input_pair_quarter_width")["per_run"] == pytest.approx(35.0)


def test_bench_to_come_without_a_stand_in_fails():
    _, figures, counts, rows = hand_case()
    with pytest.raises(cost.CostError):
        cost.project(figures, {**counts, "noise": 5}, rows)


def test_stand_in_without_a_measured_run_fails():
    _, figures, counts, rows = hand_case()
    without = {key: value for key, value in figures.items() if not key.startswith("cmfb.")}
    with pytest.raises(cost.CostError):
        cost.project(without, {**counts, "cmfb": 0}, rows)


def test_settling_fault_is_listed_first():
    assert cost.FAULTS[0][:2] == ("input_pair_quarter_width", "spec:settling")


def test_a_measured_planted_fault_costs_its_own_runs():
    _, figures, counts, rows = hand_case()
    planted = {**figures, "fault_cmfb_sense_inverted.call_cpu_s": 26.0, "fault_cmfb_sense_inverted.wall_s": 20.0,
               "fault_cmfb_sense_inverted.runs": 2.0}
    clean = by_fault(cost.project(figures, counts, rows)[1], "cmfb_sense_inverted")
    measured = by_fault(cost.project(planted, counts, rows)[1], "cmfb_sense_inverted")
    assert clean["per_run"] == pytest.approx(cost.per_run(figures, "cmfb"))
    assert measured["per_run"] == pytest.approx((26.0 - 6.0) / 2)
    assert clean["seconds"] - measured["seconds"] == pytest.approx(30 * (40.0 - 10.0))


def test_a_planted_fault_past_its_limit_can_not_be_projected():
    _, figures, counts, rows = hand_case()
    with pytest.raises(cost.CostError):
        cost.project({**figures, "fault_cmfb_sense_inverted.over_s": 301.0}, counts, rows)


def test_a_lone_fault_reruns_its_row_on_both_cores():
    _, figures, counts, rows = hand_case()
    lone = (("cmfb_sense_inverted", "spec:cm_error", ("netlist", "gds")),)
    steps, planted, _ = cost.project(figures, counts, rows, faults=lone)
    assert planted[0]["seconds"] == pytest.approx(6 + 6 + 30 * 40.0 / 2)
    assert cost.by_group(steps, "faults") * 60 == pytest.approx(612.0)


def test_only_patch_faults_on_a_spec_row_are_measured():
    config = {"fault": [{"name": "a", "patch": "a.patch", "fails": "spec:cm_error"},
                        {"name": "b", "patch": "b.patch", "fails": "lvs"},
                        {"name": "c", "command": "true", "fails": "spec:dc_gain"}]}
    assert cost.planted_faults(config) == [("a", "a.patch", "cm_error")]


def test_bench_without_a_row_costs_nothing():
    _, figures, counts, rows = hand_case()
    steps, _, _ = cost.project(figures, counts, rows)
    assert by_label(steps, "switches")["minutes"] == 0.0


# Fault chains

def test_longer_of_two_chains_in_both_orders():
    placed, ends = cost.chains([3.0, 5.0])
    assert placed == [(0, 3.0), (1, 5.0)] and ends == [3.0, 5.0]
    placed, ends = cost.chains([5.0, 3.0])
    assert placed == [(0, 5.0), (1, 3.0)] and ends == [5.0, 3.0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["long first", "short first"])
def test_fault_phase_is_the_longer_chain_in_both_orders(order):
    _, figures, counts, rows = hand_case()
    pair = (("cmfb_sense_inverted", "spec:cm_error", ("netlist", "gds")), ("guard_ring_deleted", "check-layout", ("gds",)))
    steps, planted, _ = cost.project(figures, counts, rows, faults=tuple(pair[index] for index in order))
    assert cost.by_group(steps, "faults") * 60 == pytest.approx(1212.0)
    assert sorted(item["core"] for item in planted) == [1, 2]


def test_chains_take_the_first_free_core_in_order():
    assert cost.chains([10.0, 1.0, 1.0])[1] == [10.0, 2.0]
    assert cost.chains([1.0, 1.0, 10.0])[1] == [11.0, 1.0]
    assert cost.chains([20.0, 2.0, 3.0, 4.0])[1] == [20.0, 9.0]


# Limits of the projection

@pytest.mark.parametrize("total, state", [
    (cost.AIM_MIN, "within the aim"),
    (cost.AIM_MIN + 0.01, "past the aim"),
    (cost.CI_LIMIT_MIN, "past the aim"),
    (cost.CI_LIMIT_MIN + 0.01, "past the limit"),
])
def test_projection_against_the_aim_and_the_limit(total, state):
    assert cost.standing(total) == state


def test_projection_past_the_limit_says_so():
    sentence = cost.standing_sentence(cost.CI_LIMIT_MIN + 0.04)
    assert "past the CI limit of 60 minutes by 0.0 minutes" in sentence and "does not fit" in sentence
    assert "past the aim of 50 by 0.1 minutes" in cost.standing_sentence(cost.AIM_MIN + 0.06)


# Today's configuration

def test_todays_work_leaves_out_what_is_not_built():
    config = cost.read_config(ROOT)
    counts, rows = cost.sign_off_runs(config)
    assert counts["loopgain"] == 30 and rows["phase_margin"] == ("loopgain", 30)
    assert cost.command_benches(config) == {"ac", "cmfb", "loopgain", "mdac"}
    fixed, today_counts, today_rows, faults = cost.todays_work(config, counts, rows, {"unbuilt:optimiser:sizing"})
    assert [label for label, _, _ in fixed] == ["venvs from the registry", "unit tests"]
    assert today_counts["ac"] == 30 and today_counts["cmfb"] == 30 and today_counts["ac_clocked"] == 5
    assert today_counts["loopgain"] == 30 and today_counts["mdac"] == 30
    assert "offset" not in today_counts and "swing" not in today_counts
    assert set(today_rows) == {"dc_gain", "supply_current", "cm_error", "phase_margin", "settling"}
    assert [fault[0] for fault in faults] == ["input_pair_quarter_width", "cmfb_sense_inverted", "miller_cap_tenth"]
    fixed, _, _, _ = cost.todays_work(config, counts, rows, set())
    assert len(fixed) == 3


def test_a_fault_outside_the_plan_is_charged_as_the_configuration_plants_it():
    config = cost.read_config(ROOT)
    config["fault"] = config["fault"] + [{"name": "other", "patch": "x.patch", "build": "make gds", "fails": "lvs"}]
    assert cost.config_faults(config)[-1] == ("other", "lvs", ("gds",))
    faults = cost.all_faults(config)
    assert faults[:len(cost.FAULTS)] == cost.FAULTS and faults[-1][0] == "other"


def test_a_fault_that_runs_a_command_can_not_be_charged():
    config = {"fault": [{"name": "dropped", "build": "true", "command": "make check", "says": "missing"}]}
    with pytest.raises(cost.CostError):
        cost.config_faults(config)


# A bench that the configuration gains

def with_loopgain(figures):
    # Two loopgain runs of 10 CPU s each after an extraction of 6 CPU s
    return {**figures, "loopgain.call_cpu_s": 26.0, "loopgain.wall_s": 16.0, "loopgain.runs": 2.0}


def test_every_planted_spec_fault_of_the_configuration_fails_a_row_run_today():
    config = cost.read_config(ROOT)
    counts, rows = cost.sign_off_runs(config)
    _, _, today_rows, faults = cost.todays_work(config, counts, rows, set())
    for name, fails, _ in faults:
        print(f"fault {name} fails {fails}")
        assert not fails.startswith("spec:") or fails.split(":", 1)[1] in today_rows


def test_a_measured_bench_is_charged_at_its_own_cost():
    _, figures, counts, rows = hand_case()
    steps, planted, _ = cost.project(with_loopgain(figures), counts, rows)
    assert [item["label"] for item in steps if item["label"].startswith("loopgain")] == ["loopgain"]
    assert by_label(steps, "loopgain")["per_run"] == pytest.approx(10.0)
    assert by_label(steps, "swing (as ac)")["per_run"] == pytest.approx(30.0)

    # The fault on the phase margin reruns the loopgain runs at their own cost
    assert by_fault(planted, "miller_cap_tenth")["per_run"] == pytest.approx(10.0)
    assert by_fault(planted, "miller_cap_tenth")["seconds"] == pytest.approx(6 + 6 + 30 * 10.0)


def test_a_configured_bench_past_its_limit_can_not_be_projected():
    _, figures, counts, rows = hand_case()
    with pytest.raises(cost.CostError):
        cost.project({**figures, "loopgain.over_s": 301.0}, counts, rows)


# Measured runs

def test_per_run_subtracts_one_extraction_and_divides_by_the_runs():
    _, figures, _, _ = hand_case()
    assert cost.per_run(figures, "cmfb") == pytest.approx((86.0 - 6.0) / 2)


def test_schematic_run_has_no_extraction_to_subtract():
    _, figures, _, _ = hand_case()
    schematic = {**figures, "switches.schematic": 1.0}
    assert cost.per_run(schematic, "switches") == pytest.approx(16.0 / 2)
    assert cost.wall_ratio(schematic, "switches") == pytest.approx(8.0 / 11.0)


def test_bench_with_no_measured_run_fails():
    _, figures, counts, rows = hand_case()
    with pytest.raises(cost.CostError):
        cost.per_run({**figures, "cmfb.runs": 0.0}, "cmfb")
    with pytest.raises(cost.CostError):
        cost.per_run({**figures, "cmfb.call_cpu_s": 5.0}, "cmfb")
    without = {key: value for key, value in figures.items() if not key.startswith("cmfb.")}
    with pytest.raises(cost.CostError):
        cost.project(without, counts, rows)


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
    _, figures, _, _ = hand_case()

    # Set the wall so that one run of 30 CPU s sits at 1.249 and at 1.251 CPU s per wall second
    inside = {**figures, "ac.wall_s": 5.0 + 30.0 / 1.249}
    past = {**figures, "ac.wall_s": 5.0 + 30.0 / 1.251}
    assert cost.wall_ratio(inside, "ac") == pytest.approx(1.249)
    with pytest.raises(cost.CostError):
        cost.wall_ratio(past, "ac")


# Control script of a run

def test_control_script_figures_are_read():
    found = cost.start_figures(CASES / "command_start.txt", "case")
    assert found == {"cpu_start_s": 2.914, "cpu_run_s": 66.873, "cpu_script_s": 0.052, "op_count": 2.0,
                     "op_iterations_max": 10.0}


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("cpu_start_s")],
    lambda lines: [line.replace("cpu_start_s = 2.914", "cpu_start_s = 0") for line in lines],
    lambda lines: lines + ["cpu_run_s = 12.0"],
    lambda lines: [line for line in lines if not line.startswith("op_count")],
], ids=["no start figure", "run without the start", "printed twice", "no operating point count"])
def test_garbled_control_script_figures_fail(tmp_path, change):
    log = tmp_path / "command.log"
    log.write_text("\n".join(change((CASES / "command_start.txt").read_text().splitlines())) + "\n")
    with pytest.raises(cost.CostError):
        cost.start_figures(log, "case")


def test_missing_command_log_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.start_figures(tmp_path / "command.log", "case")


def scripted_figures(start_cpu_s):
    _, figures, _, _ = hand_case()
    return {**figures, "ac.start_cpu_s": start_cpu_s, "ac.script_cpu_s": 0.0, "ac.ngspice_cpu_s": 0.0}


def test_control_script_parts_just_inside_and_just_past_the_run():
    # Two runs of 30 CPU s each; printed parts at 1.099 and at 1.101 of that
    script, extracted, share = cost.script_parts(scripted_figures(2 * 30.0 * 1.099), "ac")
    assert share == pytest.approx(1.099) and extracted == 0.0
    with pytest.raises(cost.CostError):
        cost.script_parts(scripted_figures(2 * 30.0 * 1.101), "ac")


# Sparse deck

def test_sparse_deck_loses_only_the_solver_word():
    deck = cost.sparse_deck((CASES / "composed_klu.sp").read_text(), "case")
    assert ".option method=gear reltol=1e-4" in deck.split("\n")
    assert "klu" not in deck.lower()


@pytest.mark.parametrize("text", [
    "* deck\n.option method=gear reltol=1e-4\n.end\n",
    "* deck\n.option klu\n.options reltol=1e-4 klu\n.end\n",
    "* deck\n.option klu method=gear KLU\n.end\n",
], ids=["no solver word", "two option lines", "word twice"])
def test_sparse_deck_without_exactly_one_solver_word_fails(text):
    with pytest.raises(cost.CostError):
        cost.sparse_deck(text, "case")


def test_sparse_deck_of_a_lone_solver_word_keeps_no_option():
    deck = cost.sparse_deck("* deck\n.option klu\n.end\n", "case")
    assert deck.split("\n")[1] == "* .option klu"


def test_included_file_that_selects_the_solver_fails(tmp_path):
    (tmp_path / "plain.inc").write_text(".param a=1\n")
    (tmp_path / "solver.inc").write_text(".options klu\n")
    cost.included_solver('* deck\n.include "plain.inc"\n', tmp_path, "case")
    with pytest.raises(cost.CostError):
        cost.included_solver('* deck\n.include "solver.inc"\n', tmp_path, "case")
    with pytest.raises(cost.CostError):
        cost.included_solver(f'* deck\n.include "{tmp_path / "none.inc"}"\n', tmp_path, "case")


# Runs at once

def test_runs_at_once_give_each_its_own_cpu(tmp_path):
    busy = ["bash", "-c", "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done"]
    ended, wall = cost.at_once([(busy, tmp_path, tmp_path / "a.out"), (["true"], tmp_path, tmp_path / "b.out")], 60)
    assert [code for code, _ in ended] == [0, 0]
    assert ended[0][1] > ended[1][1] and wall < 60


def test_runs_at_once_past_their_limit_are_stopped(tmp_path):
    ended, wall = cost.at_once([(["sleep", "30"], tmp_path, tmp_path / "a.out"),
                                (["sleep", "30"], tmp_path, tmp_path / "b.out")], 1.0)
    assert ended is None and 1.0 <= wall < 10.0


# Calls past their limit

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
    _, figures, counts, rows = hand_case()
    stopped = {key: value for key, value in figures.items() if not key.startswith("cmfb.")}
    stopped["cmfb.over_s"] = 305.0
    assert cost.optional_run(stopped, "cmfb") == "over 300 (stopped)"
    with pytest.raises(cost.CostError):
        cost.project(stopped, counts, rows)


def test_netlist_counts():
    assert cost.netlist_counts(CASES / "extracted.spice") == {"R": 3, "C": 2, "X": 2}
    with pytest.raises(cost.CostError):
        cost.netlist_counts(CASES / "missing.spice")


# Two-core CI run

def test_ci_log_is_read():
    ci = cost.read_ci_log(CI_CASE)
    assert ci["total_s"] == 1746.0
    assert ci["verdict"] == "OPEN"
    assert ci["checks"]["faults"] == ("PASS", 96.0)
    assert ci["checks"]["spec"] == ("OPEN", 1402.0)
    assert ci["signoff_step"] == "unit tests and sign-off (make test)"
    assert dict(ci["steps"])["virtual environments"] == 141.0
    assert ci["not_applicable"] == ["rebuilt", "lef", "goals"]


def ci_copy(tmp_path, change):
    path = tmp_path / "ci.txt"
    path.write_text("\n".join(change(CI_CASE.read_text().split("\n"))))
    return path


def replaced(old, new):
    return lambda lines: [line.replace(old, new) for line in lines]


@pytest.mark.parametrize("change", [
    replaced("== main flow (make) done in 6 s", "== main flow (make) took 6 s"),
    lambda lines: [line for line in lines if not line.startswith("== main flow (make) done")],
    replaced("== unit tests and sign-off (make test) done in", "== unit tests and sign-off (make test) failed with exit 2 in"),
    lambda lines: [line for line in lines if not line.startswith("ci: passed")],
    replaced("ci: passed in 1746 s", "ci: make test failed with exit 1 after 1746 s"),
    lambda lines: [line for line in lines if not line.startswith("PASS  faults")],
    lambda lines: [line for line in lines if not line.startswith("OPEN  spec")],
    replaced("PASS  faults       1 of 1 items passed, 96 s", "PASS  faults       1 of 1 items passed, ninety s"),
    replaced("SIGNOFF OPEN", "SIGNOFF FAIL"),
    replaced("SIGNOFF OPEN", "SIGNOFF PARTIAL"),
    lambda lines: [line for line in lines if not line.startswith("SIGNOFF")],
    replaced("items passed, 96 s", "items passed, 1699 s"),
    replaced("ci: passed in 1746 s", "ci: passed in 1500 s"),
    lambda lines: lines + ["PASS  faults       1 of 1 items passed, 96 s"],
], ids=["unparsed step", "step without end", "failed step", "no total", "failed run", "no faults check",
        "no spec check", "unparsed check", "failed sign-off", "partial sign-off", "no verdict",
        "faults longer than its step", "steps longer than the run", "check outside its step"])
def test_garbled_ci_log_fails(tmp_path, change):
    with pytest.raises(cost.CostError):
        cost.read_ci_log(ci_copy(tmp_path, change))


def test_missing_ci_log_fails_where_it_was_given(tmp_path):
    with pytest.raises(cost.CostError):
        cost.read_ci_log(tmp_path / "none.txt")
    with pytest.raises(cost.CostError):
        cost.find_ci_log(tmp_path / "none.txt", given=True)
    assert cost.find_ci_log(tmp_path / "none.txt", given=False) is None
    assert cost.find_ci_log(CI_CASE, given=False)["total_s"] == 1746.0


# Report

def report_figures():
    _, figures, _, _ = hand_case()
    figures = {**figures, "checks.drc_s": 2.0, "checks.lvs_s": 1.0, "checks.pex_s": 3.0, "build.netlist_wall_s": 2.0,
               "build.gds_wall_s": 2.0, "netlist.resistors": 3.0, "netlist.capacitors": 2.0, "netlist.devices": 2.0,
               "machine.load": 1.0}
    for kind, ngspice in (("ac", 52.0), ("ac_clocked", 110.0), ("cmfb", 70.0), ("loopgain", 34.0)):
        figures.update({f"{kind}.start_cpu_s": 4.0, f"{kind}.script_cpu_s": 0.2, f"{kind}.ngspice_cpu_s": ngspice,
                        f"{kind}.op_count": 2.0, f"{kind}.op_iterations_max": 10.0})
    for corner, klu, sparse in (("tt", 35.0, 120.0), ("ss", 36.0, 130.0)):
        figures.update({f"cmfb_klu.{corner}.cpu_s": klu, f"cmfb_klu.{corner}.cm_error_mv": 14.5601,
                        f"cmfb_sparse.{corner}.cpu_s": sparse, f"cmfb_sparse.{corner}.cm_error_mv": 14.5602})
    figures["cmfb_sparse.wall_s"] = 131.0
    return figures


def hand_report(ci, figures=None, config=None):
    _, _, counts, rows = hand_case()
    today = cost.todays_work(config or cost.read_config(ROOT), counts, rows, {"unbuilt:optimiser:sizing"})
    return cost.report(figures or report_figures(), "abcdef0", True, counts, rows, ["signoff sim"], today, ci,
                       cost.CI_LOG)


def test_report_without_a_ci_log_says_so():
    lines, total = hand_report(None)
    text = "\n".join(lines)
    assert total == pytest.approx(83.85)
    assert "No two-core CI run was read" in text
    assert "past the CI limit of 60 minutes" in text
    assert "Budgets" not in text
    assert "| ac, of which the control script (schematic start and Python) | s | 2.1 |" in text
    assert "| cmfb at 1.62 V, CPU per run | s | 40.0 |" in text
    assert "| total | | | | 83.8 |" in text
    assert "working tree at commit abcdef0 with its uncommitted changes" in text
    assert "before," not in text and "after / before" not in text
    assert "| tt | 35.0 | 120.0 | 3.43 | 14.5601 | 14.5602 |" in text


def test_report_sets_the_ci_run_beside_the_projection():
    lines, _ = hand_report(cost.read_ci_log(CI_CASE))
    text = "\n".join(lines)
    assert "No two-core CI run was read" not in text
    assert "| total wall time, minutes | 83.8 |" in text
    assert "| 29.1 |" in text
    assert "| fault phase (faults check), minutes | 22.9 |" in text and "| 1.6 |" in text


def test_report_leaves_a_measured_bench_out_of_those_still_to_come():
    lines, _ = hand_report(None)
    text = "\n".join(lines)
    assert "| loopgain | 30 | ac at 1.62 V |" not in text
    assert "| swing | 30 | ac at 1.62 V | an operating point and a sweep |" in text
    assert "| loopgain at 1.62 V, operating point and two AC sweeps, CPU per run | s | 20.0 |" in text
    assert "| loopgain | 30 | 20.0 | 10.0 | 5.0 |" in text
    assert "| fault miller_cap_tenth (spec:phase_margin) | 30 | 20.0 |" in text
    assert "The ac, cmfb and loopgain benches run through their control script" in text


@pytest.mark.parametrize("call_cpu_s, within", [(29.8, "yes"), (30.2, "no")])
def test_run_just_either_side_of_the_plans_cpu_time(call_cpu_s, within):
    # Two loopgain runs after an extraction of 6 CPU s against the plan's 12 s a run
    _, figures, _, _ = hand_case()
    lines = cost.plan_lines({**figures, "loopgain.call_cpu_s": call_cpu_s})
    text = "\n".join(lines)
    assert f"| loopgain | {(call_cpu_s - 6) / 2:.1f} | 12 | {within} |" in text
    assert ("Over the plan:" in text and "loopgain" in text.split("Over the plan:")[1]) == (within == "no")
    assert "| switches |" not in text


def test_runs_against_the_plan_list_every_bench_over_it():
    _, figures, _, _ = hand_case()
    text = "\n".join(cost.plan_lines(figures))
    assert "| ac | 30.0 | 12 | no |" in text and "| cmfb | 40.0 | 40 | yes |" in text
    assert "Over the plan: ac, ac_clocked, loopgain and mdac." in text


# Picks

def test_greatest_in_both_orders():
    first, second = {"minutes": 2.0}, {"minutes": 7.0}
    assert cost.greatest([first, second], lambda item: item["minutes"]) is second
    assert cost.greatest([second, first], lambda item: item["minutes"]) is second
    with pytest.raises(cost.CostError):
        cost.greatest([], lambda item: item)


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


def test_command_benches_of_the_configuration():
    assert cost.command_benches(cost.read_config(ROOT)) == {"ac", "cmfb", "loopgain", "mdac"}


def test_row_sweeping_another_parameter_fails():
    corners = [{"name": "tt", "temp": 27, "vdd": 1.8}]
    with pytest.raises(cost.CostError):
        cost.row_points({"name": "gain", "at": {"cload": ["1p", "4p"]}}, corners)
