"""cmfb bench: the alternating run against a longer run of itself, its rerun of a slow run and its no-figure limits"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "netlist" / "mdac_ota.spice"
SEQUENCE = re.compile(r"^bench: code 0, alternate 1, phase (\d), sequence (\d): end (\S+) mV", re.M)


def cmfb(folder, *arguments):
    """One schematic run of the cmfb bench at tt, 27 C, 1.8 V; (figures, run.log text)"""
    assert SCHEMATIC.is_file(), "build the netlist with make first"
    done = subprocess.run(["signoff", "sim", "signoff/mdac_ota.toml", "cmfb", "--schematic", "--out", str(folder),
                           "--corner", "tt", "--at", "temp=27", "--at", "vdd=1.8", *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    logs = sorted(Path(folder, "spec", "cmfb").glob("*/command.log"))
    assert len(logs) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    text = logs[0].read_text()
    figures = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}
    return figures, (logs[0].parent / "run.log").read_text()


def ends(log):
    return {(int(match[1]), int(match[2])): float(match[3]) for match in SEQUENCE.finditer(log)}


def test_alternating_run_extrapolates_to_the_end_of_a_run_four_times_as_long(tmp_path):
    # The second simulation: forty periods read the alternating common mode after the slow mode has gone, and the
    # extrapolation of the ten-period run lands within 1 mV of it at each phase and residue
    short_figures, short_log = cmfb(tmp_path / "short")
    long_figures, long_log = cmfb(tmp_path / "long", "--at", "alt_periods=40")
    short, long = ends(short_log), ends(long_log)
    assert sorted(short) == sorted(long) == [(1, 0), (1, 1), (2, 0), (2, 1)]
    for place in short:
        assert short[place] == pytest.approx(long[place], abs=1.0), place
    assert "cm_error_mv" in short_figures and "cm_error_mv" in long_figures


def test_odd_number_of_periods_ends_on_the_other_residue_and_still_gives_a_figure(tmp_path):
    # The last hold of nine periods holds -residue; a sign taken the wrong way fails the residue check
    figures, log = cmfb(tmp_path / "odd", "--at", "alt_periods=9")
    assert "cm_error_mv" in figures, log[-2000:]
    assert "not -0.7 V" not in log and "not 0.7 V" not in log


def test_odd_warm_up_gives_no_figure(tmp_path):
    # The start form would measure the alternating run's shifts late in a hold of the other residue
    figures, log = cmfb(tmp_path / "warm", "--at", "alt_warm=7")
    assert "cm_error_mv" not in figures
    assert "alt_warm is odd" in log


def test_a_run_is_run_again_longer_just_past_the_slow_ratio_and_not_just_under_it(tmp_path):
    # settled_v=0 gives every step a ratio; the worst ratio of a first run sets the limit on either side of it
    figures, _ = cmfb(tmp_path / "ratios", "--at", "settled_v=0", "--at", "slow_ratio=1000")
    worst = figures["cm_ratio"]
    assert worst > 0
    under, under_log = cmfb(tmp_path / "under", "--at", "settled_v=0", "--at", f"slow_ratio={worst * 1.01:.6g}")
    assert "was slow" not in under_log
    assert under["cm_error_mv"] == pytest.approx(figures["cm_error_mv"], rel=1e-6)
    _, past_log = cmfb(tmp_path / "past", "--at", "settled_v=0", "--at", f"slow_ratio={worst * 0.99:.6g}")
    # The worst ratio may fall in a constant run (3 periods) or in the alternating one (10)
    assert re.search(r"run \d was slow, run again with (12|40) periods", past_log)


def test_a_run_still_slow_after_the_longer_run_gives_no_figure(tmp_path):
    # slow_ratio=0 makes every run slow, the longer one too
    figures, log = cmfb(tmp_path / "slow", "--at", "slow_ratio=0", "--at", "settled_v=0")
    assert "run 0 was slow, run again with 12 periods" in log
    assert "run 0 is still slow after 12 periods" in log
    assert "cm_error_mv" not in figures
