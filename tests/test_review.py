"""Design-review run parsing and limits"""

from pathlib import Path

import pytest

from skimdacsizer import review

CASES = Path(__file__).parent / "cases" / "review"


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
    assert review.offset_shift(base, run(gain_db=90.0999))[1]
    assert not review.offset_shift(base, run(gain_db=90.1001))[1]
    assert not review.offset_shift(base, run(gain_db=89.8999))[1]


def test_current_agreement_in_both_senses():
    assert review.current_agreement(run(idd_ma=1.0999, idd_servo_ma=1.0))[1]
    assert not review.current_agreement(run(idd_ma=1.1001, idd_servo_ma=1.0))[1]
    assert not review.current_agreement(run(idd_ma=0.8999, idd_servo_ma=1.0))[1]
    with pytest.raises(review.ReviewError):
        review.current_agreement(run(idd_ma=1.0, idd_servo_ma=0.0))


def test_switch_rc_against_a_hand_calculation():
    # 1 kOhm for the 2 um test switch is 500 Ohm at 4 um, and 25 um2 at 2 fF/um2 is 50 fF, so RC is 25 ps
    assert review.switch_rc_ns(run(ron1=1000.0), 1, 4.0, 25.0) == pytest.approx(0.025)

    # The same capacitor is 11.5 % larger at ss
    assert review.switch_rc_ns(run("ss", ron1=1000.0), 1, 4.0, 25.0) == pytest.approx(0.025 * 2.23 / 2.00)


def test_switch_rc_limit_and_bad_resistance():
    # 80 kOhm over 1 um on 12.5 um2 at tt is exactly 2 ns
    assert review.switch_rc_ns(run(ron1=40000.0), 1, 1.0, 12.5) == pytest.approx(2.0)
    assert review.switch_rc_ns(run(ron1=40001.0), 1, 1.0, 12.5) > review.SWITCH_RC_NS
    with pytest.raises(review.ReviewError):
        review.switch_rc_ns(run(ron1=-5.0), 1, 1.0, 12.5)


def test_worst_picks_the_greatest_in_either_order():
    low, high = run(ron1=10.0), run("fs", ron1=30.0)
    key = lambda item: item["figures"]["ron1"]
    assert review.worst([low, high], key) is high
    assert review.worst([high, low], key) is high
    with pytest.raises(review.ReviewError):
        review.worst([], key)


def test_second_measure_limit():
    assert review.second_measure(run(ron5=1000.0, ron_iv5=1149.0))[1]
    assert not review.second_measure(run(ron5=1000.0, ron_iv5=1151.0))[1]
    assert not review.second_measure(run(ron5=1000.0, ron_iv5=849.0))[1]
