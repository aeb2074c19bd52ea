"""MDAC settling bench: its measurement against hand calculations, its no-figure limits and its transient start"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from skimdacsizer import start

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "mdac"
SCHEMATIC = ROOT / "build" / "netlist" / "mdac_ota.spice"

# The band of the settling row: 1 mV of the 1 V step
BAND = 1e-3


def measure(tmp_path, **params):
    """Run benches/settling.inc on the made-up step of tests/cases/mdac/step.inc; {figure: value} and the output"""
    lines = ["* settling measurement of a made-up step", f'.include "{CASES / "step.inc"}"',
             f'.include "{ROOT / "benches" / "start.inc"}"', f'.include "{ROOT / "benches" / "settling.inc"}"']
    lines += [f".param {name}={value!r}" for name, value in params.items()]
    deck = tmp_path / "step.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = {}
    for line in done.stdout.split("\n"):
        if match := re.match(r"^(settle_ns|final_error_pct|step_low_v|step_high_v) = (\S+)$", line.strip()):
            figures[match[1]] = float(match[2])
    return figures, done.stdout


# Hand calculations

def test_single_pole_step_settles_in_tau_ln_1000(tmp_path):
    tau = 1.5e-9
    figures, _ = measure(tmp_path, tau=tau)
    # The step starts 1 ps after the hold edge
    expected = (tau * math.log(1 / BAND) + 1e-12) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.01)


def series_rlc_step(t, r, l, c):
    """Unit step response of the capacitor voltage of a series R L C, underdamped"""
    wn = 1 / math.sqrt(l * c)
    zeta = r / 2 * math.sqrt(c / l)
    wd = wn * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))


def test_ringing_step_gives_its_last_exit_from_the_band(tmp_path):
    # R = 1 kOhm, C = 1 pF and L = 1 uH ring with zeta = 0.5 and a period of 7.3 ns in a 2 ns envelope, so that the
    # error's peaks fall by 0.16 every half period (163, 27, 4.3 and 0.7 mV) and the last one above the band is clear
    tau, inductance = 1e-9, 1e-6
    figures, _ = measure(tmp_path, tau=tau, ind=inductance)
    times = np.linspace(0, 40e-9, 400001)
    # The differential step is 1 V, from -0.5 V to +0.5 V
    error = np.abs(series_rlc_step(times, 1e3, inductance, tau / 1e3) - 1)
    outside = np.nonzero(error > BAND)[0]
    last_exit = times[outside[-1]] * 1e9
    first_entry = times[np.argmax(error < BAND)] * 1e9
    assert last_exit - first_entry > 5
    # The trapezoidal rule at 0.5 ns slows a ring of 7.3 ns by about 1.5 %
    assert figures["settle_ns"] == pytest.approx(last_exit + 1e-3, rel=0.02)


# No-figure limits, each just inside and just past, in both directions

@pytest.mark.parametrize("name, inside, past", [
    ("drift", 0.09e-3, 0.11e-3),
    ("drift", -0.09e-3, -0.11e-3),
    ("cm_shift", 0.099, 0.101),
    ("cm_shift", -0.099, -0.101),
    ("pre_shift", 4.9e-3, 5.1e-3),
    ("pre_shift", -4.9e-3, -5.1e-3),
    ("final_shift", 19e-3, 21e-3),
    ("final_shift", -19e-3, -21e-3),
])
def test_limit_just_inside_gives_a_figure_and_just_past_gives_none(tmp_path, name, inside, past):
    figures, _ = measure(tmp_path, **{name: inside})
    assert "settle_ns" in figures
    (tmp_path / "past").mkdir()
    figures, output = measure(tmp_path / "past", **{name: past})
    assert "settle_ns" not in figures
    assert "no figure" in output


def test_precharge_shift_that_keeps_the_step_still_fails_on_the_precharge(tmp_path):
    # Both ends 5.1 mV low: the step is 1 V, and only the precharge is off
    figures, output = measure(tmp_path, pre_shift=-5.1e-3, final_shift=-5.1e-3)
    assert "settle_ns" not in figures
    assert "precharges to" in output
    assert "steps by" not in output


def test_opposite_step_is_measured_like_the_step(tmp_path):
    figures, _ = measure(tmp_path, step=-1)
    assert figures["step_low_v"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["step_high_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(1.5 * math.log(1 / BAND) + 1e-3, rel=0.01)


def test_step_and_offset_of_the_deck_set_the_short_form(tmp_path):
    # The opposite step by --at step=-1, and an offset of 2 mV that moves the precharge by 4 mV, within its limit
    figures, output = measure(tmp_path, step=-1, offset_uv=2000, offset_gain=2)
    assert "run 0, step -1, offset 2000 uV" in output
    assert figures["step_low_v"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["step_high_v"] == pytest.approx(0.5 + 4e-3, abs=1e-6)


def test_long_form_prints_each_run(tmp_path):
    figures, output = measure(tmp_path, long=1)
    assert "settle_worst_ns" in output and "settle_ns" in figures
    for run in (1, 2, 3):
        assert f"settle_run{run}_ns = " in output


def test_long_form_run_with_a_wrong_set_up_prints_no_figure_of_its_own(tmp_path):
    # The offset of 3 mV moves the precharge by 6 mV in the runs with offset, and only the others print their figure
    figures, output = measure(tmp_path, long=1, offset_gain=2)
    assert "settle_run1_ns = " in output
    assert "settle_run2_ns" not in output and "settle_run3_ns" not in output
    assert "settle_ns" not in figures and "settle_worst_ns" not in output


# Transient start

def tran_block(step, folder, at=1.6e-7, net_value=0.5):
    raw = folder / f"start_tran_{step}.raw"
    raw.write_text(raw_text(at, {"outp": net_value, "outn": 1 - net_value, "xdut.cmfb2": 0.66}))
    return f"start: state step={step} offset_uv=0\nstart: transient {raw.name} at={at!r}\n"


def raw_text(at, volts, points=2):
    names = ["time"] + [f"v({net})" for net in volts]
    lines = ["Title: * made-up transient", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}" for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        time = at - (points - 1 - point) * 1e-11
        lines.append(f" {point}\t{time!r}")
        lines += [f"\t{value!r}" for value in volts.values()]
        lines.append("")
    return "\n".join(lines) + "\n"


def mdac_point(**changes):
    values = {"bench": "mdac", "corner": "tt", "process": "tt", "temp": 27.0, "vdd": 1.62, "seed": 0} | changes
    return start.Point(**values)


NETS = ["outn", "outp", "xdut.cmfb2"]


def test_transient_state_reads_back_from_its_start_file(tmp_path):
    blocks = start.read_ops(tran_block(1, tmp_path) + tran_block(-1, tmp_path, net_value=0.4), tmp_path)
    assert [block.kind for block in blocks] == ["tran", "tran"]
    built = start.start_from_ops(mdac_point(), blocks, NETS)
    written = start.write_start(built)
    assert ".ic v(outp)={start_tran_state == 1 ? 0.5 : start_tran_state == 2 ? 0.4 : 0}" in written
    assert ".nodeset" not in written
    back = start.read_start(written)
    assert back.tran_states == [{"step": 1.0, "offset_uv": 0.0}, {"step": -1.0, "offset_uv": 0.0}]
    assert back.tran_values[1]["outn"] == pytest.approx(0.6)
    start.check_start(back, mdac_point(), NETS, blocks)


def test_start_of_the_opposite_step_is_an_error(tmp_path):
    built = start.start_from_ops(mdac_point(), start.read_ops(tran_block(-1, tmp_path), tmp_path), NETS)
    wanted = start.read_ops(tran_block(1, tmp_path), tmp_path)
    with pytest.raises(start.StartError, match="no transient state step=1"):
        start.check_start(start.read_start(start.write_start(built)), mdac_point(), NETS, wanted)


def test_operating_point_does_not_stand_for_a_transient_state(tmp_path):
    ops = "start: state step=1 offset_uv=0\noutp = 0.5\noutn = 0.5\nxdut.cmfb2 = 0.66\n"
    built = start.start_from_ops(mdac_point(), start.read_ops(ops, tmp_path), NETS)
    wanted = start.read_ops(tran_block(1, tmp_path), tmp_path)
    with pytest.raises(start.StartError, match="no transient state"):
        start.check_start(start.read_start(start.write_start(built)), mdac_point(), NETS, wanted)


def test_transient_that_ends_elsewhere_is_an_error(tmp_path):
    text = tran_block(1, tmp_path, at=1.6e-7).replace("at=1.6e-07", "at=1.2e-07")
    with pytest.raises(start.StartError, match="ends at"):
        start.read_ops(text, tmp_path)


def test_missing_raw_file_is_an_error(tmp_path):
    with pytest.raises(start.StartError, match="does not exist"):
        start.read_ops("start: state step=1 offset_uv=0\nstart: transient start_tran_9.raw at=1.6e-07\n", tmp_path)


@pytest.mark.parametrize("old, new", [("No. Points: 2", "No. Points: 3"), ("\tv(outp)\tvoltage", "\tv(outp)"),
                                      ("\t0.5\n", "\thalf\n"), ("Values:", "Numbers:"),
                                      ("No. Variables: 3", "No. Variables: 0")])
def test_garbled_raw_file_is_an_error(tmp_path, old, new):
    raw = tmp_path / "start_tran_1.raw"
    text = raw_text(1.6e-7, {"outp": 0.5, "outn": 0.5})
    assert old in text
    raw.write_text(text.replace(old, new, 1))
    with pytest.raises(start.StartError):
        start.read_raw(raw)


def test_raw_file_gives_the_last_point(tmp_path):
    raw = tmp_path / "start_tran_1.raw"
    raw.write_text(raw_text(1.6e-7, {"outp": 0.25, "xdut.cmfb2": 0.7}, points=3))
    at, volts = start.read_raw(raw)
    assert at == pytest.approx(1.6e-7)
    assert volts == {"outp": 0.25, "xdut.cmfb2": 0.7}


def test_values_after_a_transient_state_are_an_error(tmp_path):
    with pytest.raises(start.StartError, match="after a transient state"):
        start.read_ops(tran_block(1, tmp_path) + "outp = 0.5\n", tmp_path)


# Runs of the bench on the schematic

def signoff_sim(folder, *arguments):
    assert SCHEMATIC.is_file(), "build the netlist with make first"
    done = subprocess.run(["signoff", "sim", "signoff/mdac_ota.toml", "mdac", "--schematic", "--out", str(folder),
                           *arguments], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return sorted(Path(folder, "spec", "mdac").glob("*/command.log"))


def figures_of(log):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def test_cold_slow_corners_step_by_one_volt(tmp_path):
    # Finding 27: with the precharge switches at VGS = vdd the step is 1 V within 20 mV at fs and ss, -40 C, 1.62 V
    logs = signoff_sim(tmp_path / "cold", "--corner", "fs,ss", "--at", "temp=-40", "--at", "vdd=1.62", "-j", "2")
    assert len(logs) == 2
    for log in logs:
        figures = figures_of(log)
        assert abs(figures["step_high_v"] - figures["step_low_v"] - 1) <= 0.02, log
        assert "settle_ns" in figures, log


def test_run_from_its_start_matches_the_run_without_one(tmp_path):
    started = figures_of(signoff_sim(tmp_path / "started", "--corner", "tt", "--at", "temp=27", "--at", "vdd=1.8")[0])
    whole = figures_of(signoff_sim(tmp_path / "whole", "--corner", "tt", "--at", "temp=27", "--at", "vdd=1.8",
                                   "--at", "start=0")[0])
    assert started["settle_ns"] == pytest.approx(whole["settle_ns"], abs=0.02)
    assert started["step_low_v"] == pytest.approx(whole["step_low_v"], abs=1e-4)
    assert started["op_iterations_max"] <= 20 < whole["op_iterations_max"]
