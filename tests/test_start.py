"""Start of the extracted runs from the schematic's operating point"""

import os
import re
import shutil
from pathlib import Path

import pytest

from skimdacsizer import start

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "start"
SCHEMATIC = ROOT / "build" / "netlist" / "mdac_ota.spice"
NETS = ["outn", "outp", "xdut.tail"]


def point(**changes):
    values = {"bench": "cmfb", "corner": "tt", "process": "tt", "temp": 27.0, "vdd": 1.62, "seed": 0} | changes
    return start.Point(**values)


def good_start():
    return start.start_from_ops(point(), start.read_ops((CASES / "ops_good.txt").read_text()), NETS)


# Operating points of the start form

def test_read_ops_reads_every_state_and_value():
    blocks = start.read_ops((CASES / "ops_good.txt").read_text())
    assert [block.state for block in blocks] == [{"code": 1.0, "vocm_step": 0.0}, {"code": -1.0, "vocm_step": 0.0}]
    assert blocks[1].volts["outn"] == pytest.approx(0.95)
    assert all(block.solved and block.kind == "op" for block in blocks)


@pytest.mark.parametrize("case", ["ops_garbled.txt", "ops_value_first.txt", "ops_bad_state.txt"])
def test_read_ops_fails_on_a_garbled_file(case):
    with pytest.raises(start.StartError):
        start.read_ops((CASES / case).read_text())


def test_read_ops_fails_on_an_empty_file():
    with pytest.raises(start.StartError):
        start.read_ops("")


def test_failed_schematic_solve_gives_no_solution():
    blocks = start.read_ops((CASES / "ops_failed.txt").read_text())
    with pytest.raises(start.NoSolution, match="code=-1"):
        start.start_from_ops(point(), blocks, NETS)


def test_operating_point_without_a_net_fails():
    blocks = start.read_ops((CASES / "ops_missing_net.txt").read_text())
    with pytest.raises(start.StartError, match="outn"):
        start.start_from_ops(point(), blocks, NETS)


# Start file

def test_start_file_reads_back_as_written():
    written = good_start()
    read = start.read_start(start.write_start(written))
    assert read.key == written.key
    assert read.states == written.states
    assert read.values == written.values


def test_start_file_keeps_each_state_to_its_own_values():
    text = start.write_start(good_start())
    assert "v(outp)={start_state == 1 ? 0.95 : start_state == 2 ? 0.25 : 0}" in text


@pytest.mark.parametrize("old, new", [
    ("start_state == 2 ? 0.25 :", "start_state == 2 ? 0.2x5 :"),
    ("* key: bench=cmfb", "* kee: bench=cmfb"),
    ("* state 2: code=-1", "* state 3: code=-1"),
    (".param start_given=1", ".param start_given=1\n.nodeset v(extra)=0.6"),
])
def test_garbled_start_file_fails(old, new):
    text = start.write_start(good_start())
    assert old in text
    with pytest.raises(start.StartError):
        start.read_start(text.replace(old, new, 1))


# Parameters that the start form measured for the run from each operating point

def settings_start():
    return start.start_from_ops(point(), start.read_ops((CASES / "ops_settings.txt").read_text()), NETS)


def test_parameters_follow_their_operating_point_through_the_start_file():
    blocks = start.read_ops((CASES / "ops_settings.txt").read_text())
    assert blocks[1].settings == {"cmfb1_shift": pytest.approx(0.00125796), "cmfb2_shift": pytest.approx(0.000465617)}
    assert blocks[1].volts["outn"] == pytest.approx(0.95) and "cmfb1_shift" not in blocks[1].volts
    text = start.write_start(settings_start())
    assert ".param cmfb2_shift={start_state == 1 ? -0.000621984 : start_state == 2 ? 0.000465617 : 0}" in text
    read = start.read_start(text)
    assert read.settings == settings_start().settings
    start.check_start(read, point(), NETS, blocks)


def test_parameters_in_reverse_order_stay_with_their_state():
    blocks = list(reversed(start.read_ops((CASES / "ops_settings.txt").read_text())))
    read = start.read_start(start.write_start(start.start_from_ops(point(), blocks, NETS)))
    number = read.state_number({"code": 1.0, "vocm_step": 0.0})
    assert read.settings[number - 1]["cmfb1_shift"] == pytest.approx(0.00126409)


@pytest.mark.parametrize("old, new", [
    ("cmfb2_shift = 0.000465617\n", ""),
    ("cmfb2_shift = 0.000465617", "cmfb3_shift = 0.000465617"),
    ("xdut.tail = 1.3400000000e+00\nstart: parameters\n", "xdut.tail = 1.3400000000e+00\nstart: parameters\nstart: parameters\n"),
])
def test_operating_points_with_other_parameters_fail(old, new):
    text = (CASES / "ops_settings.txt").read_text()
    assert old in text
    with pytest.raises(start.StartError):
        start.start_from_ops(point(), start.read_ops(text.replace(old, new, 1)), NETS)


def test_parameters_before_any_value_fail():
    with pytest.raises(start.StartError, match="follow no operating point"):
        start.read_ops("start: state code=1 vocm_step=0\nstart: parameters\ncmfb1_shift = 0.001\n")


@pytest.mark.parametrize("old, new", [
    ("start_state == 2 ? 0.000465617 :", "start_state == 2 ? 0.0004x65617 :"),
    ("start_state == 2 ? 0.000465617 : 0}", "0}"),
    ("start_state == 2 ? 0.000465617 :", "start_tran_state == 2 ? 0.000465617 :"),
])
def test_garbled_parameter_of_the_start_file_fails(old, new):
    text = start.write_start(settings_start())
    assert old in text
    with pytest.raises(start.StartError):
        start.read_start(text.replace(old, new, 1))


def test_start_with_other_parameters_than_the_schematic_fails():
    blocks = start.read_ops((CASES / "ops_settings.txt").read_text())
    text = start.write_start(settings_start()).replace("? 0.00126409 :", "? 0.00226409 :")
    with pytest.raises(start.StartError, match="parameters"):
        start.check_start(start.read_start(text), point(), NETS, blocks)


def test_start_of_another_point_fails_with_the_differing_key():
    with pytest.raises(start.StartError, match="temp=27.*temp=125"):
        start.check_start(good_start(), point(temp=125.0), NETS, [])
    with pytest.raises(start.StartError, match="corner"):
        start.check_start(good_start(), point(corner="ss", process="ss"), NETS, [])
    with pytest.raises(start.StartError, match="seed"):
        start.check_start(good_start(), point(seed=3), NETS, [])


def test_start_without_a_residue_of_the_run_fails():
    with pytest.raises(start.StartError, match="code=0"):
        start.check_start(good_start(), point(), NETS, [start.Block({"code": 1.0, "vocm_step": 0.0}, {}),
                                                        start.Block({"code": 0.0, "vocm_step": 0.0}, {})])


def test_start_without_a_net_of_the_run_fails():
    with pytest.raises(start.StartError, match="xdut.vlr"):
        start.check_start(good_start(), point(), NETS + ["xdut.vlr"], [])


def test_state_of_many_digits_reads_back_exactly():
    blocks = start.read_ops((CASES / "ops_good.txt").read_text().replace("code=-1 ", "code=-123.4567891 "))
    written = start.start_from_ops(point(), blocks, NETS)
    read = start.read_start(start.write_start(written))
    assert read.state_number({"code": -123.4567891, "vocm_step": 0.0}) == 2
    assert read.state_number({"code": -123.457, "vocm_step": 0.0}) == 0


def test_start_of_this_run_passes():
    start.check_start(good_start(), point(), NETS, [start.Block({"code": -1.0, "vocm_step": 0.0}, {}),
                                                    start.Block({"code": 1.0, "vocm_step": 0.0}, {})])


def test_state_match_just_inside_and_just_past_its_tolerance():
    known = good_start()
    assert known.state_number({"code": 1.0 + 0.9e-6, "vocm_step": 0.0}) == 1
    assert known.state_number({"code": 1.0 + 1.1e-6, "vocm_step": 0.0}) == 0
    assert known.state_number({"code": -1.0, "vocm_step": 0.0}) == 2
    assert known.state_number({"code": -1.0}) == 0


def test_state_order_does_not_move_the_values():
    blocks = start.read_ops((CASES / "ops_good.txt").read_text())
    reverse = start.start_from_ops(point(), list(reversed(blocks)), NETS)
    forward = good_start()
    for state in forward.states:
        assert reverse.values[reverse.state_number(state) - 1] == forward.values[forward.state_number(state) - 1]
    assert reverse.values[0] != reverse.values[1]


# Nets of the start

def test_bench_nets_leave_out_nets_of_sources_and_inductors_only():
    lines = start.logical_lines((CASES / "deck_nets.sp").read_text())
    assert start.bench_nets(lines) == {"held", "inpdrive", "inp", "outp", "out_load", "vdd", "inn", "outn", "vcm"}


def test_missing_include_fails():
    with pytest.raises(start.StartError, match="header.inc"):
        start.with_includes(CASES / "deck_nets.sp", ROOT)


def test_cell_instance_must_be_single():
    lines = start.logical_lines((CASES / "deck_nets.sp").read_text())
    assert start.cell_instance(lines, "amp")[0] == "xdut"
    with pytest.raises(start.StartError):
        start.cell_instance(lines, "mdac_ota")
    with pytest.raises(start.StartError):
        start.cell_instance(lines + ["xtwo vdd 0 inp inn outp outn vcm amp"], "amp")


def test_unknown_element_fails():
    with pytest.raises(start.StartError):
        start.element_nodes("tline a 0 b 0 z0=50 td=1n")


# Iteration counts

def test_iteration_counts_of_each_operating_point():
    counts = start.iteration_counts((CASES / "counts.txt").read_text())
    assert counts == [("op of code 1", 10), ("tran of code 1", 20), ("op of code -1", 14)]


def test_cut_iteration_counts_fail():
    with pytest.raises(start.StartError):
        start.iteration_counts((CASES / "counts_cut.txt").read_text())


def test_largest_count_is_reported_in_both_orders():
    for text in ("counts.txt",):
        report = start.report_counts((CASES / text).read_text(), "run")
        assert "op_iterations_max = 20" in report
        assert "op_count = 3" in report
    swapped = (CASES / "counts.txt").read_text().replace("= 2408", "= 2398").replace("= 14", "= 24")
    assert "op_iterations_max = 24" in start.report_counts(swapped, "run")


# Parameters of a run

@pytest.mark.parametrize("text, wanted", [("1", True), ("1.0", True), ("0", False), ("0.0", False)])
def test_start_parameter(text, wanted):
    assert start.start_wanted({"SIGNOFF_START": text}) is wanted
    assert start.start_wanted({}) is True


@pytest.mark.parametrize("text", ["2", "x", ""])
def test_garbled_start_parameter_fails(text):
    with pytest.raises(start.StartError):
        start.start_wanted({"SIGNOFF_START": text})


def test_point_needs_every_variable():
    with pytest.raises(start.StartError, match="SIGNOFF_VDD"):
        start.Point.from_environment("ac", {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"})


# Runs with ngspice on the schematic

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    """A run of the ac bench on the schematic at tt, 27 C, 1.62 V, with the variables that signoff gives it"""
    assert SCHEMATIC.is_file(), "build the netlist with make first"
    base = tmp_path_factory.mktemp("start")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    init = base / "init"
    init.mkdir()
    (init / ".spiceinit").write_text((kit / "ngspice" / "spinit").read_text() + "\nset num_threads=1\n")
    saved = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    header = base / "header.spice"
    header.write_text(f'.lib "{kit / "combined" / "sky130.lib.spice"}" tt\n.temp 27\n.param vdd=1.62\n')
    folder = base / "run"
    folder.mkdir()
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27.0", "SIGNOFF_VDD": "1.62",
                   "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(SCHEMATIC),
                   "SIGNOFF_DIR": str(folder)}
    print("running the ac bench on the schematic from its own start")
    output = start.run_bench("ac", environment, ROOT, "mdac_ota")
    yield folder, header, environment, output
    if saved is None:
        os.environ.pop("SPICE_USERINIT_DIR")
    else:
        os.environ["SPICE_USERINIT_DIR"] = saved


def direct_operating_point(folder, header):
    deck = folder / "direct.sp"
    deck.write_text(f'* direct operating point\n.include "{header}"\n.include "{SCHEMATIC}"\n'
                    f'.include "{ROOT / "benches" / "hold_servo.inc"}"\n'
                    f'.control\nop\nprint all > direct.txt\n.endc\n.end\n')
    start.run_ngspice(deck.read_text(), folder, "direct")
    values = {}
    for line in (folder / "direct.txt").read_text().split("\n"):
        if match := re.match(r"^(\S+) = (\S+)$", line.strip()):
            values[match[1]] = float(match[2])
    return values


def test_start_matches_a_direct_operating_point(run_folder):
    folder, header, _, output = run_folder
    assert "gain_db = " in output
    written = start.read_start((folder / start.START_FILE).read_text())
    direct = direct_operating_point(folder, header)
    for net in ("outp", "outn", "vcmi", "xdut.tail", "xdut.g2p", "xdut.cmfb1", "xdut.cmfb2", "xdut.vlr"):
        assert written.values[0][net] == pytest.approx(direct[net], abs=1e-4), net
    assert written.values[0]["xdut.tail"] > written.values[0]["vcmi"] + 0.5


def test_run_from_its_own_start_takes_few_iterations(run_folder):
    output = run_folder[3]
    largest = int(re.search(r"^op_iterations_max = (\d+)$", output, re.M)[1])
    unstarted = int(re.search(r"^start: schematic operating point 1 \(after op\): (\d+) iterations$", output, re.M)[1])
    assert largest <= 50 < unstarted


def test_deck_gives_no_figure_for_a_start_without_its_state(run_folder):
    folder, header, _, _ = run_folder
    shifted = folder.parent / "shifted.spice"
    shifted.write_text(header.read_text() + ".param offset_uv=100\n")
    title, body = start.deck_parts(ROOT / "benches" / "ac.sp")
    deck = start.compose(title, shifted, SCHEMATIC, body, [f'.include "{folder / start.START_FILE}"'], ROOT)
    output = start.run_ngspice(deck, folder, "shifted")
    assert "the start holds no state for offset_uv = 100" in output
    assert "gain_db = " not in output


def test_missing_schematic_is_an_error(run_folder, tmp_path):
    environment = run_folder[2]
    bare = tmp_path / "bare"
    shutil.copytree(ROOT / "benches", bare / "benches")
    with pytest.raises(start.StartError, match="mdac_ota.spice"):
        start.run_bench("ac", environment, bare, "mdac_ota")
