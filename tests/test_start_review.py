"""Start review reading and limits"""

import shutil
from pathlib import Path

import pytest

from skimdacsizer.review import start as start_review
from skimdacsizer.review import ReviewError

CASES = Path(__file__).parent / "cases" / "start_review"
FOLDER = "tt_start_{}.0_temp_27.0_vdd_1.62"
KEYS = [("tt", 27.0, 1.62, 0.0), ("tt", 27.0, 1.62, 1.0)]


def tree(out, cmfb_command="command_cmfb_start1.txt"):
    """Lay out the run folders of signoff sim at tt, 27 C, 1.62 V with and without the start"""
    for bench in ("ac", "cmfb"):
        for start in (0, 1):
            folder = out / "spec" / bench / FOLDER.format(start)
            folder.mkdir(parents=True)
            name = cmfb_command if (bench, start) == ("cmfb", 1) else f"command_{bench}_start{start}.txt"
            shutil.copy(CASES / name, folder / "command.log")
            if bench == "cmfb":
                shutil.copy(CASES / f"run_cmfb_start{start}.txt", folder / "run.log")
    return out


def load(out, sim="sim_tt.txt", bench="cmfb", **files):
    return start_review.load_runs((CASES / sim).read_text(), tree(out, **files), bench, KEYS)


def run(bench="cmfb", start=1.0, counts=(), **figures):
    return {"bench": bench, "point": {"corner": "tt", "temp": "27.0", "vdd": "1.62", "start": str(start)},
            "figures": figures, "counts": list(counts), "reasons": []}


def test_runs_are_read_with_their_counts(tmp_path):
    without, with_start = load(tmp_path)
    assert without["figures"]["cm_error_mv"] == pytest.approx(11.123)
    assert without["figures"]["e1"] == pytest.approx((0.0003354, 0.0075707))
    assert [iterations for _, _, iterations in without["counts"]] == [1271, 1271, 943, 943]
    assert with_start["counts"][2] == (3, "op of code -1", 8)
    ac = start_review.load_runs((CASES / "sim_tt.txt").read_text(), tmp_path, "ac", KEYS)
    assert [iterations for _, _, iterations in ac[1]["counts"]] == [10, 10]


def test_line_cut_short_is_read_from_command_log(tmp_path):
    with_start = load(tmp_path, "sim_cut_short.txt")[1]
    assert with_start["figures"]["cm_kick_mv"] == pytest.approx(32.3903)
    assert with_start["figures"]["op_iterations_max"] == 8


@pytest.mark.parametrize("sim", ["sim_missing_run.txt", "sim_garbled.txt", "sim_no_reason.txt"])
def test_missing_or_garbled_output_fails(tmp_path, sim):
    with pytest.raises(ReviewError):
        load(tmp_path, sim)


def test_no_output_fails():
    with pytest.raises(ReviewError):
        start_review.load_runs("Not a sign-off.\n", Path("."), "cmfb", KEYS)


def test_missing_command_log_fails(tmp_path):
    out = tree(tmp_path)
    (out / "spec" / "cmfb" / FOLDER.format(1) / "command.log").unlink()
    with pytest.raises(ReviewError):
        start_review.load_runs((CASES / "sim_tt.txt").read_text(), out, "cmfb", KEYS)


@pytest.mark.parametrize("command", ["command_cmfb_crash.txt", "command_cmfb_count_short.txt"])
def test_crash_or_disagreeing_counts_fail(tmp_path, command):
    with pytest.raises(ReviewError):
        load(tmp_path, cmfb_command=command)


def test_clean_runs_have_no_miss(tmp_path):
    rows, unread = start_review.compare(*load(tmp_path))
    verdicts = {row["name"]: row["verdict"] for row in rows}
    assert verdicts["cm_error_mv"] == "within"
    assert verdicts["cm_kick_mv"] == "within"
    assert verdicts["cm_ratio"] == "unjudged"
    assert "op_count" not in verdicts
    assert unread == []


def test_largest_change_in_both_orders():
    assert start_review.difference(1.0, 1.5) == pytest.approx(0.5)
    assert start_review.difference(1.5, 1.0) == pytest.approx(-0.5)
    assert start_review.difference((0.0, 1.0), (0.2, 0.7)) == pytest.approx(-0.3)
    assert start_review.difference((0.2, 0.7), (0.0, 1.0)) == pytest.approx(0.3)
    changes = [("tt", 0.3), ("ss", -0.5), ("ff", 0.4)]
    assert start_review.largest(changes) == ("ss", -0.5)
    assert start_review.largest(list(reversed(changes))) == ("ss", -0.5)
    with pytest.raises(ReviewError):
        start_review.largest([])


@pytest.mark.parametrize("name, limit", [("gain_db", 0.01), ("ugf_mhz", 0.1), ("pm_open_deg", 0.1), ("leak_ua", 0.1),
                                         ("idd_ma", 1e-4), ("cm_error_mv", 0.1), ("op_vcmi_v", 1e-4)])
def test_change_just_past_each_limit_is_a_miss(name, limit):
    base = 10.0
    assert start_review.judge(name, base, base + 1.01 * limit)["verdict"] == "miss"
    assert start_review.judge(name, base + 1.01 * limit, base)["verdict"] == "miss"
    assert start_review.judge(name, base, base + 0.99 * limit)["verdict"] == "within"
    assert start_review.judge(name, base + 0.99 * limit, base)["verdict"] == "within"


def test_figure_without_a_unit_is_not_judged():
    assert start_review.judge("cm_ratio", 0.03, 0.5)["verdict"] == "unjudged"


def test_figure_missing_on_one_side_is_a_miss():
    assert start_review.judge("cm_error_mv", None, 11.1)["verdict"] == "one side"
    assert start_review.judge("cm_ratio", 0.03, None)["verdict"] == "one side"
    with pytest.raises(ReviewError):
        start_review.judge("cm_error_mv", None, None)
    rows, unread = start_review.compare(run(start=0.0, cm_error_mv=11.1, cm_ratio=0.03, cm_kick_mv=32.0),
                                        run(cm_ratio=0.03, cm_kick_mv=32.0))
    assert [row["verdict"] for row in rows if row["name"] == "cm_error_mv"] == ["one side"]
    assert unread == []


def test_figure_that_neither_run_printed_is_unread():
    _, unread = start_review.compare(run(start=0.0, cm_ratio=0.03), run(cm_ratio=0.03))
    assert unread == ["cm_error_mv", "cm_kick_mv"]


def test_iteration_limit():
    assert start_review.iteration_failures(run(counts=[(1, "op", 50), (2, "ac", 3)])) == []
    assert len(start_review.iteration_failures(run(counts=[(1, "op", 51), (2, "ac", 3)]))) == 1
    assert len(start_review.iteration_failures(run(counts=[]))) == 1
    assert not start_review.other_code_caught(run(op_iterations_max=50.0))
    assert start_review.other_code_caught(run(op_iterations_max=51.0))


def test_inverted_sense_is_caught_with_its_reason(tmp_path):
    folder = tmp_path / "spec" / "ac" / "tt_temp_27.0_vdd_1.62"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "command_ac_fault.txt", folder / "command.log")
    fault = start_review.load_runs((CASES / "sim_fault.txt").read_text(), tmp_path, "ac", [("tt", 27.0, 1.62, 1.0)])[0]
    assert start_review.sense_caught(fault)
    assert fault["reasons"] == ["bench: output common mode is over 10 mV from vocm, no figure"]
    assert not start_review.sense_caught({**fault, "figures": {**fault["figures"], "gain_db": 80.0}})
    assert not start_review.sense_caught({**fault, "reasons": []})


def test_cause_names_the_phase_of_the_figure(tmp_path):
    without, with_start = load(tmp_path)
    text = start_review.phase_cause("cm_error_mv", without, with_start)
    assert text.startswith("Both runs take it from code -1, phase 1")
    assert "11.12 to 10.96 mV" in text
    assert "code +1, phase 1" in start_review.phase_cause("cm_kick_mv", without, with_start)
