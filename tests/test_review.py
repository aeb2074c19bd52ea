"""Design-review run parsing and limits"""

import dataclasses
import tomllib
from pathlib import Path

import pytest

from skimdacsizer import review, start
from skimdacsizer.circuits import load
from skimdacsizer.circuits.base import Transistor
from skimdacsizer.review import checks

CASES = Path(__file__).parent / "cases" / "review"
PARAMS = Path(__file__).resolve().parents[1] / "design" / "mdac_ota.params.json"


def run(corner="tt", **figures):
    return {"point": {"corner": corner, "temp": "27.0", "vdd": "1.8"}, "figures": figures}


def test_parse_reads_every_run_and_its_settings():
    runs = review.parse((CASES / "ac_two_points.txt").read_text(), "ac")
    assert len(runs) == 2
    assert runs[0]["point"] == {"corner": "ff", "temp": "27.0", "vdd": "1.8"}
    assert runs[1]["point"]["offset_uv"] == "100.0"
    assert runs[1]["figures"]["gain_db"] == pytest.approx(91.596)


@pytest.mark.parametrize("case", ["ac_fault.txt", "ac_garbled.txt", "ac_no_supply.txt"])
def test_parse_fails_on_a_broken_run(case):
    with pytest.raises(review.ReviewError):
        review.parse((CASES / case).read_text(), "ac")


def test_parse_fails_on_no_output():
    with pytest.raises(review.ReviewError):
        review.parse("", "ac")


def test_missing_figure_fails():
    with pytest.raises(review.ReviewError):
        review.figure(run(gain_db=90.0), "idd_ma")


def test_offset_shift_just_inside_and_just_past_the_limit():
    base = run(gain_db=90.0)
    assert checks.offset_shift(base, run(gain_db=90.0999))[1]
    assert not checks.offset_shift(base, run(gain_db=90.1001))[1]
    assert not checks.offset_shift(base, run(gain_db=89.8999))[1]


def test_current_agreement_in_both_senses():
    assert checks.current_agreement(run(idd_ma=1.0999, idd_servo_ma=1.0))[1]
    assert not checks.current_agreement(run(idd_ma=1.1001, idd_servo_ma=1.0))[1]
    assert not checks.current_agreement(run(idd_ma=0.8999, idd_servo_ma=1.0))[1]
    with pytest.raises(review.ReviewError):
        checks.current_agreement(run(idd_ma=1.0, idd_servo_ma=0.0))


def test_switch_rc_against_a_hand_calculation():
    # 1 kOhm for the 2 um test switch is 500 Ohm at 4 um, and 25 um2 at 2 fF/um2 is 50 fF, so RC is 25 ps
    assert checks.switch_rc_ns(run(ron1=1000.0), 1, 4.0, 25.0) == pytest.approx(0.025)

    # The same capacitor is 11.5 % larger at ss
    assert checks.switch_rc_ns(run("ss", ron1=1000.0), 1, 4.0, 25.0) == pytest.approx(0.025 * 2.23 / 2.00)


def test_switch_rc_limit_and_bad_resistance():
    # 80 kOhm over 1 um on 12.5 um2 at tt is exactly 2 ns
    assert checks.switch_rc_ns(run(ron1=40000.0), 1, 1.0, 12.5) == pytest.approx(2.0)
    assert checks.switch_rc_ns(run(ron1=40001.0), 1, 1.0, 12.5) > checks.SWITCH_RC_NS
    with pytest.raises(review.ReviewError):
        checks.switch_rc_ns(run(ron1=-5.0), 1, 1.0, 12.5)


def test_worst_picks_the_greatest_in_either_order():
    low, high = run(ron1=10.0), run("fs", ron1=30.0)
    key = lambda item: item["figures"]["ron1"]
    assert checks.worst([low, high], key) is high
    assert checks.worst([high, low], key) is high
    with pytest.raises(review.ReviewError):
        checks.worst([], key)


def test_second_measure_limit():
    assert checks.second_measure(run(ron5=1000.0, ron_iv5=1149.0))[1]
    assert not checks.second_measure(run(ron5=1000.0, ron_iv5=1151.0))[1]
    assert not checks.second_measure(run(ron5=1000.0, ron_iv5=849.0))[1]


def test_mim_capacitance_at_each_corner_and_an_unknown_one():
    assert review.mim_capacitance("ss", 25.0) == pytest.approx(55.75e-15)
    with pytest.raises(review.ReviewError):
        review.mim_capacitance("xx", 25.0)


def test_parallel_resistance_against_a_hand_calculation():
    # 3 kOhm and 6 kOhm conduct 1/3 + 1/6 = 1/2 mS together, which is 2 kOhm
    assert checks.parallel_ohms(3000.0, 6000.0) == pytest.approx(2000.0)
    assert checks.parallel_ohms(6000.0, 3000.0) == pytest.approx(2000.0)
    with pytest.raises(review.ReviewError):
        checks.parallel_ohms(3000.0, 0.0)
    with pytest.raises(review.ReviewError):
        checks.parallel_ohms(-3000.0, 6000.0)


def test_output_switch_must_agree_with_its_printed_pair():
    # The devices give 2 kOhm, so the printed figure may lie within 20 Ohm of it
    pair = run(ron_nfet7=3000.0, ron_pfet7=6000.0, ron_pair7=2019.0)
    assert checks.output_switch_ohms(pair, "7") == pytest.approx(2000.0)
    with pytest.raises(review.ReviewError):
        checks.output_switch_ohms(run(ron_nfet7=3000.0, ron_pfet7=6000.0, ron_pair7=2021.0), "7")
    with pytest.raises(review.ReviewError):
        checks.output_switch_ohms(run(ron_nfet7=3000.0, ron_pfet7=6000.0, ron_pair7=1979.0), "7")
    with pytest.raises(review.ReviewError):
        checks.output_switch_ohms(run(ron_nfet7=3000.0, ron_pair7=2000.0), "7")


def test_output_switch_rc_against_a_hand_calculation_and_its_limit():
    # 80 kOhm in parallel with 80 kOhm is 40 kOhm, and 25 um2 at 2 fF/um2 is 50 fF, so RC is exactly 2 ns
    exact = run(ron_nfet_sweep=80000.0, ron_pfet_sweep=80000.0, ron_pair_sweep=40000.0)
    assert checks.output_switch_rc_ns(exact, "_sweep", 25.0) == pytest.approx(2.0)
    past = run(ron_nfet_sweep=80002.0, ron_pfet_sweep=80002.0, ron_pair_sweep=40001.0)
    assert checks.output_switch_rc_ns(past, "_sweep", 25.0) > checks.SWITCH_RC_NS


def test_track_error_just_inside_and_just_past_the_limit():
    assert checks.track_error(run(track_high_mv=-0.9999), "track_high_mv")[1]
    assert not checks.track_error(run(track_high_mv=-1.0001), "track_high_mv")[1]
    assert not checks.track_error(run(track_low_mv=1.0001), "track_low_mv")[1]
    assert checks.track_error(run(track_low_mv=1.0001), "track_low_mv")[0] == pytest.approx(1.0001)
    with pytest.raises(review.ReviewError):
        checks.track_error(run(track_high_mv=0.5), "track_low_mv")


def test_worst_output_switch_and_tracking_in_either_order():
    low = run(ron_nfet8=1000.0, ron_pfet8=1000.0, ron_pair8=500.0, track_low_mv=-0.2)
    high = run("ss", ron_nfet8=3000.0, ron_pfet8=6000.0, ron_pair8=2000.0, track_low_mv=0.1)
    rc = lambda item: checks.output_switch_rc_ns(item, "8", 25.0)
    error = lambda item: checks.track_error(item, "track_low_mv")[0]
    assert checks.worst([low, high], rc) is high
    assert checks.worst([high, low], rc) is high
    assert checks.worst([low, high], error) is low
    assert checks.worst([high, low], error) is low


def test_output_switch_settings_give_total_widths():
    sizes = {"switch2": {"w": 4.0, "l": 0.15, "nf": 1}, "switch2_p": {"w": 4.0, "l": 0.15, "nf": 2}}
    settings = review.output_switch_settings(sizes)
    assert settings[1::2] == ["switch2_w=4", "switch2_l=0.15", "switch2_nf=1",
                              "switch2_p_w=8", "switch2_p_l=0.15", "switch2_p_nf=2"]
    with pytest.raises(review.ReviewError):
        review.output_switch_settings({"switch2": sizes["switch2"]})
    with pytest.raises(review.ReviewError):
        review.output_switch_settings({"switch2": sizes["switch2"], "switch2_p": {"w": "8", "l": 0.15, "nf": 1}})


def test_every_switch_of_the_circuit_has_a_row():
    circuit = load("mdac_ota", PARAMS)
    assert checks.uncovered_switches(circuit) == []
    assert all(nfet.kind == "nfet" and pfet.kind == "pfet" for nfet, pfet in checks.output_pairs(circuit))

    # A switch on a net that no row names is reported
    extra = Transistor("SX1", "nfet", "r2pt", "phi1", "vcmi", "vss", "switch2")
    assert checks.uncovered_switches(dataclasses.replace(circuit, transistors=circuit.transistors + [extra])) == ["SX1"]


def test_output_pairs_fail_on_a_lone_pfet_and_rows_on_a_missing_switch():
    circuit = load("mdac_ota", PARAMS)
    lone = Transistor("SX5", "pfet", "r9pt", "phi2b", "outp", "outp", "switch2_p")
    with pytest.raises(review.ReviewError):
        checks.output_pairs(dataclasses.replace(circuit, transistors=circuit.transistors + [lone]))
    without = [item for item in circuit.transistors if item.size != "switch1"]
    with pytest.raises(review.ReviewError):
        checks.uncovered_switches(dataclasses.replace(circuit, transistors=without))


def test_find_run_by_point():
    runs = [run("ss"), run("fs")]
    assert review.find_run(runs, "fs", "27.0", "1.8") is runs[1]
    with pytest.raises(review.ReviewError):
        review.find_run(runs, "fs", "-40.0", "1.62")


def test_every_bench_of_the_configuration_instantiates_the_cell():
    root = PARAMS.parents[1]
    benches = tomllib.loads((root / review.CONFIG).read_text())["bench"]
    names = [bench["name"] for bench in benches]
    assert names.index("switch_track") == names.index("switches") + 1

    # Read each deck with its includes, as the start reads it, and find exactly one instance of the cell
    for bench in benches:
        if "command" in bench:
            assert bench["command"] == f"python3 -m skimdacsizer.start {bench['name']}"
            assert bench["cell"] == "mdac_ota"
        lines = start.with_includes(root / bench.get("deck", f"benches/{bench['name']}.sp"), root)
        name, nodes = start.cell_instance(lines, "mdac_ota")
        assert name == "xdut" and len(nodes) == 11, bench["name"]


# Common mode through the hold and the long form of the cmfb bench

def test_parse_marks_a_figure_printed_twice():
    text = "cmfb tt temp=27.0 vdd=1.8: e1=-0.001..0.002, cm_error_mv=8.4\n"
    runs = review.parse(text, "cmfb")
    assert review.figure(runs[0], "cm_error_mv") == pytest.approx(8.4)
    with pytest.raises(review.ReviewError, match="more than once"):
        review.figure(runs[0], "e1")


def test_tail_headroom_just_inside_and_just_past_saturation():
    # 0.2 V of VSD less half of a 20 mV excursion leaves 190 mV against a VDSsat of 189.9 or 190.1 mV
    inside = run(tail_vsd_v=0.2, cm_excursion_v=0.02, tail_vdsat_v=0.1899)
    past = run(tail_vsd_v=0.2, cm_excursion_v=0.02, tail_vdsat_v=0.1901)
    assert checks.tail_headroom(inside)[0] == pytest.approx(0.1)
    assert checks.tail_headroom(inside)[1]
    assert not checks.tail_headroom(past)[1]
    with pytest.raises(review.ReviewError):
        checks.tail_headroom(run(tail_vsd_v=0.2, tail_vdsat_v=0.1))


def test_least_tail_margin_in_either_order():
    narrow = run("ff", tail_vsd_v=0.2, cm_excursion_v=0.0, tail_vdsat_v=0.19)
    wide = run("ss", tail_vsd_v=0.3, cm_excursion_v=0.0, tail_vdsat_v=0.1)
    key = lambda item: -checks.tail_headroom(item)[0]
    assert checks.worst([narrow, wide], key) is narrow
    assert checks.worst([wide, narrow], key) is narrow


def test_long_check_limit_and_bad_input():
    assert checks.long_check(run(cm_long_check_mv=0.999))[1]
    assert not checks.long_check(run(cm_long_check_mv=1.001))[1]
    with pytest.raises(review.ReviewError):
        checks.long_check(run(cm_long_check_mv=-0.5))
    with pytest.raises(review.ReviewError):
        checks.long_check(run(cm_error_mv=8.0))


def test_log_figures_reads_each_name_once():
    text = "bench: 2 runs\ncm_error_mv = 8.4\ne1 = 1e-3\ne1 = 2e-3\nnot a figure = x\n"
    figures = review.log_figures(text)
    assert figures["cm_error_mv"] == pytest.approx(8.4)
    assert figures["e1"] is None
    assert "not" not in figures


def test_cut_line_is_read_from_its_log(tmp_path):
    text = "cmfb ff temp=125.0 trace=1.0 vdd=1.98: tail_vsd_v=0.2125, x=1 and 52 more\n"
    runs = review.parse(text, "cmfb")
    folder = review.run_folder(tmp_path, "cmfb", runs[0]["point"])
    assert folder.name == "ff_temp_125.0_trace_1.0_vdd_1.98"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("tail_vsd_v = 0.2125\nhold_cm_mv_00 = -21.09\n")
    run = review.complete(runs, tmp_path, "cmfb")[0]
    assert review.figure(run, "hold_cm_mv_00") == pytest.approx(-21.09)


def test_cut_line_without_its_log_fails(tmp_path):
    runs = review.parse("cmfb tt temp=27.0 vdd=1.8: e1=1 and 3 more\n", "cmfb")
    with pytest.raises(review.ReviewError, match="no log"):
        review.complete(runs, tmp_path, "cmfb")


def test_optional_figure_reads_a_missing_one_plainly():
    assert checks.optional(run(cm_error_mv=8.4), "cm_error_mv", "{:.1f}") == "8.4"
    assert checks.optional(run(cm_ratio=0.5), "cm_error_mv", "{:.1f}") == "no figure"
