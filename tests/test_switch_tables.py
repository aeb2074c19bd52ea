"""Switch on-resistance tables and their lookup"""

import math
import re
import shutil
from pathlib import Path

import pytest

from skimdacsizer.tables import CORNERS, TEMPERATURES, TableError, switches
from skimdacsizer.tables.generate import GEOMETRY, kit_library, run_ngspice, section_lines
from skimdacsizer.tables.switches import SUPPLIES, SwitchTable, SwitchTables

ROOT = Path(__file__).resolve().parents[1]
SWITCH = ROOT / "tests" / "cases" / "switch"
POINT = ("fs", -40, 1.62)
NAME = switches.switch_name(*POINT)


def edited(folder, change):
    path = folder / NAME
    path.write_text(change((SWITCH / NAME).read_text()))
    return path


def row_at(text, level):
    return next(line for line in text.splitlines() if line.startswith(f"{level},"))


def direct_resistance(device, corner, temperature, vdd, level, width, folder):
    """Simulate one switch at one level and return 1/gds in Ohm from its operating point"""
    subcircuit = switches.SWITCHES[device]
    gate, body = (f"{vdd:g}", "0") if device == "nfet" else ("0", f"{level:g}")
    lines = [f"* direct {device} switch at {corner}, {temperature} C, vdd {vdd:g} V, level {level:g} V",
             *section_lines(kit_library("sky130A"), corner), f".temp {temperature}", "",
             f"vs s 0 {level:g}", f"vd d 0 {level + 0.001:g}", f"vg g 0 {gate}", f"vb b 0 {body}",
             f"x1 d g s b sky130_fd_pr__{subcircuit} w={width:g} l=0.15 nf=1 {GEOMETRY}", "",
             ".control", "op", f"print @m.x1.msky130_fd_pr__{subcircuit}[gds]", ".endc", ".end"]
    output = run_ngspice(Path(folder), "\n".join(lines) + "\n", f"the direct {device} switch")
    found = re.search(r"\[gds\]\s*=\s*([-+\d.eE]+)", output)
    if not found:
        raise TableError("the direct switch printed no gds")
    return 1 / float(found[1])


# The committed set

def test_switch_set_is_complete_named_and_small():
    names = {switches.switch_name(corner, temperature, vdd) for corner in CORNERS for temperature in TEMPERATURES
             for vdd in SUPPLIES}
    found = {path.name for path in SWITCH.glob("*.csv")}
    size = sum(path.stat().st_size for path in SWITCH.glob("*.csv"))
    print(f"switches: {len(found)} files, {size} bytes")
    assert found == names
    assert size < 500_000


def test_every_committed_switch_table_loads():
    folder = SwitchTables(SWITCH)
    rows = 0
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            for vdd in SUPPLIES:
                table = folder.table(corner, temperature, vdd)
                assert table.levels[-1] == vdd
                rows += len(table.levels)
    print(f"switches: {rows} rows read")
    assert rows == len(CORNERS) * len(TEMPERATURES) * (82 + 100)


def test_one_point_regenerated_matches_its_committed_copies(tmp_path):
    switches.generate(tmp_path / "out", only=[POINT[:2]], work=tmp_path / "work")
    for vdd in SUPPLIES:
        name = switches.switch_name(*POINT[:2], vdd)
        differences = switches.compare((SWITCH / name).read_text(), (tmp_path / "out" / name).read_text())
        print(f"switches: {len(differences)} differences in {name}")
        assert differences == []


def test_compare_allows_one_count_in_the_last_digit_and_no_more():
    text = (SWITCH / NAME).read_text()
    line = row_at(text, 0.7)
    words = line.split(",")
    assert words[4] == "1.821e+04"
    for value, count in (("1.822e+04", 0), ("1.82e+04", 0), ("1.823e+04", 1), ("x", 1), ("nan", 1)):
        changed = text.replace(line, ",".join(words[:4] + [value] + words[5:]))
        assert len(switches.compare(text, changed)) == count, value
    assert switches.compare(text, text.replace("# vdd: 1.62", "# vdd: 1.98"))
    assert switches.compare(text, text.replace(line + "\n", ""))


# Figures of the design plan

@pytest.mark.parametrize("level, plan, factor", [(0.60, 6.5e3, 1.5), (0.70, 36e3, 1.5), (0.95, 115e6, 3)])
def test_nfet_at_fs_m40_matches_the_plan(level, plan, factor):
    found = SwitchTables(SWITCH).resistance("nfet", *POINT, level, 1.0)
    print(f"switches: nfet 1/0.15 um at fs, -40 C, 1.62 V, level {level:.2f} V: table {found:.4g} Ohm um, "
          f"plan {plan:.4g} Ohm um, ratio {found / plan:.2f}")
    assert plan / factor < found < plan * factor


def test_nfet_at_tt_27_lies_between_its_supplies_around_the_plan_figure_at_1_8_v():
    folder = SwitchTables(SWITCH)
    low, high = (folder.resistance("nfet", "tt", 27, vdd, 0.60, 1.0) for vdd in SUPPLIES)
    print(f"switches: nfet 1/0.15 um at tt, 27 C, level 0.60 V: {low:.4g} Ohm um at 1.62 V, {high:.4g} Ohm um at "
          "1.98 V, plan 1800 Ohm um at 1.8 V")
    assert high < 1800 < low


def test_resistance_divides_by_width_and_fingers():
    folder = SwitchTables(SWITCH)
    text = (SWITCH / NAME).read_text()
    words = row_at(text, 0.7).split(",")
    assert folder.resistance("nfet", *POINT, 0.7, 2.0) == pytest.approx(float(words[4]) / 2)
    assert folder.resistance("nfet", *POINT, 0.7, 2.0, fingers=3) == pytest.approx(float(words[4]) / 6)
    assert folder.resistance("pfet", *POINT, 0.7, 14, fingers=2) == pytest.approx(float(words[-1]) / 28)
    for width in (0.75, 1.0, 2.0):
        print(f"switches: nfet {width:g}/0.15 um at fs, -40 C, 1.62 V, level 0.70 V: "
              f"{folder.resistance('nfet', *POINT, 0.7, width) * width:.4g} Ohm um")


def test_interpolation_is_linear_on_the_logarithm():
    folder = SwitchTables(SWITCH)
    text = (SWITCH / NAME).read_text()
    low, high = (float(row_at(text, level).split(",")[3]) for level in (0.7, 0.72))
    assert folder.resistance("nfet", *POINT, 0.71, 1.0) == pytest.approx(math.sqrt(low * high))
    assert folder.resistance("nfet", *POINT, 0.715, 1.0) == pytest.approx(low ** 0.25 * high ** 0.75)


@pytest.mark.parametrize("device, level, width", [("nfet", 0.71, 2.0), ("pfet", 0.93, 4.0)])
def test_interpolated_point_matches_a_direct_simulation(tmp_path, device, level, width):
    table = SwitchTables(SWITCH).resistance(device, *POINT, level, width)
    direct = direct_resistance(device, *POINT, level, width, tmp_path)
    error = table / direct - 1
    print(f"switches: {device} {width:g} um at fs, -40 C, 1.62 V, level {level} V: table {table:.4g} Ohm, "
          f"1/gds {direct:.4g} Ohm, {100 * error:+.1f} %")
    assert abs(error) < 0.15


def test_complementary_is_both_switches_in_parallel():
    folder = SwitchTables(SWITCH)
    for level in (0.0, 0.8, 1.62):
        n = folder.resistance("nfet", *POINT, level, 1.0, 2)
        p = folder.resistance("pfet", *POINT, level, 4.0, 1)
        both = folder.complementary(*POINT, level, 1.0, 2, 4.0, 1)
        print(f"switches: level {level:g} V: nfet {n:.4g}, pfet {p:.4g}, both {both:.4g} Ohm")
        assert both == pytest.approx(1 / (1 / n + 1 / p))
        assert both < min(n, p)


# Queries outside the set

@pytest.mark.parametrize("vdd", SUPPLIES)
def test_a_level_just_past_either_end_fails_and_each_end_is_answered(vdd):
    folder = SwitchTables(SWITCH)
    assert folder.resistance("pfet", "tt", 27, vdd, 0.0, 1.0) > 0
    assert folder.resistance("nfet", "tt", 27, vdd, vdd, 1.0) > 0
    for level in (-0.001, vdd + 0.001):
        with pytest.raises(TableError, match="outside"):
            folder.resistance("nfet", "tt", 27, vdd, level, 1.0)


@pytest.mark.parametrize("arguments, words", [
    (("nfet", "tt", 27, 1.62, 0.5, 1.5), "not a table width"),
    (("nfet", "tt", 27, 1.62, 0.5, 0.42), "not a table width"),
    (("nfet", "xx", 27, 1.62, 0.5, 1.0), "corner"),
    (("nfet", "tt", 26, 1.62, 0.5, 1.0), "not a table temperature"),
    (("nfet", "tt", 27, 1.8, 0.5, 1.0), "not a table supply"),
    (("nmos", "tt", 27, 1.62, 0.5, 1.0), "device"),
    (("nfet", "tt", 27, 1.62, 0.5, 1.0, 0), "finger count"),
    (("nfet", "tt", 27, 1.62, 0.5, 1.0, 1.5), "finger count"),
])
def test_a_query_outside_the_table_set_fails(arguments, words):
    with pytest.raises(TableError, match=words):
        SwitchTables(SWITCH).resistance(*arguments)


# Missing and garbled tables

def test_a_missing_table_or_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no switch table"):
        SwitchTables(tmp_path).resistance("nfet", *POINT, 0.5, 1.0)
    with pytest.raises(TableError, match="no switch table folder"):
        SwitchTables(tmp_path / "absent")


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("\n0.7,", "\n0.7,x", 1), "not a number"),
    (lambda text: text.replace("\n0.7,", "\n0.7,1e4,", 1), "finite values"),
    (lambda text: re.sub(r"\n0\.7,[^,\n]*,", "\n0.7,nan,", text, count=1), "finite values"),
    (lambda text: re.sub(r"\n0\.7,[^,\n]*,", "\n0.7,0,", text, count=1), "not positive"),
    (lambda text: re.sub(r"\n0\.7,[^,\n]*,", "\n0.7,-3.58e+04,", text, count=1), "not positive"),
    (lambda text: text.replace("\n0.7,", "\n0.68,", 1), "does not rise"),
    (lambda text: text.replace("\n0.72,", "\n0.7,", 1), "does not rise"),
    (lambda text: text.replace(row_at(text, 1.62) + "\n", ""), "not 0 to 1.62"),
    (lambda text: text.replace(row_at(text, 0) + "\n", ""), "not 0 to 1.62"),
    (lambda text: text.replace(",n_w14,", ",n_w15,"), "without n_w14"),
    (lambda text: text.replace(",n_w4,n_w7,", ",n_w7,n_w4,"), "out of order"),
    (lambda text: text.replace(",p_w14", ""), "without p_w14"),
    (lambda text: text.replace("# vdd: 1.62\n", ""), "no header line for vdd"),
    (lambda text: text.replace("# body: ", "# bodies: "), "no header line for body"),
    (lambda text: text.replace("pfet at the level", "pfet at vdd"), "bodies"),
    (lambda text: text.replace("# length: 0.15", "# length: 0.18"), "L = 0.18"),
    (lambda text: text.replace("# temperature: -40", "# temperature: 27"), "holds the table of"),
    (lambda text: text.replace("# vdd: 1.62", "# vdd: hot"), "not a number"),
    (lambda text: text.replace(switches.GENERATOR_LINE, "# written"), "generator"),
    (lambda text: text.replace("# kit: sky130A", "# kit: nokit"), "kit nokit"),
    (lambda text: "\n".join(line for line in text.splitlines() if line.startswith("#")) + "\n", "no column line"),
])
def test_a_garbled_table_fails(tmp_path, change, words):
    path = edited(tmp_path, change)
    with pytest.raises(TableError, match=words):
        SwitchTable(path)
    with pytest.raises(TableError, match=words):
        SwitchTables(tmp_path).resistance("nfet", *POINT, 0.5, 1.0)


def test_a_table_under_another_name_fails(tmp_path):
    shutil.copy(SWITCH / NAME, tmp_path / switches.switch_name("fs", -40, 1.98))
    with pytest.raises(TableError, match="holds the table of"):
        SwitchTables(tmp_path).resistance("nfet", "fs", -40, 1.98, 0.5, 1.0)


# Generator parts

def test_level_grid_ends_exactly_at_the_supply():
    assert switches.level_grid(1.62)[-1] == 1.62 and len(switches.level_grid(1.62)) == 82
    assert switches.level_grid(1.98)[-1] == 1.98 and len(switches.level_grid(1.98)) == 100
    assert switches.level_grid(1.05)[-2:] == [1.04, 1.05]


def test_read_sweep_fails_on_a_missing_file_or_a_short_row(tmp_path):
    with pytest.raises(TableError, match="the run at x: ngspice wrote no"):
        switches.read_sweep(tmp_path / "switch_0_step.txt", "the run at x")
    names = " ".join(f"i(vd{name})" for name, _, _ in switches.instances())
    path = tmp_path / "switch_0_step.txt"
    path.write_text(f" v-sweep {names}\n 0.0 {' 1e-6' * 14}\n 0.02 {' 1e-6' * 13}\n")
    with pytest.raises(TableError, match="the run at x: .* line 3"):
        switches.read_sweep(path, "the run at x")
    path.write_text(f" v-sweep {names.replace('vdn0', 'vdx0')}\n")
    with pytest.raises(TableError, match="does not begin with the ammeters"):
        switches.read_sweep(path, "the run at x")


def test_an_ngspice_failure_names_the_run_and_writes_no_table(tmp_path, monkeypatch):
    def broken(library, corner, temperature):
        return f"* broken deck at {corner}, {temperature} C\nx1 a b c d nosuchdevice\n.control\nop\n.endc\n.end\n"

    monkeypatch.setattr(switches, "deck", broken)
    with pytest.raises(TableError, match="the switch run at fs, -40 C"):
        switches.generate(tmp_path / "out", only=[POINT[:2]], work=tmp_path / "work")
    assert not list((tmp_path / "out").glob("*.csv"))


def test_a_wrong_kit_name_fails(tmp_path):
    with pytest.raises(TableError, match="nokit"):
        SwitchTables(SWITCH, kit="nokit")
    with pytest.raises(TableError, match="nokit"):
        switches.generate(tmp_path / "out", kit="nokit", only=[POINT[:2]], work=tmp_path / "work")
    assert not (tmp_path / "out").exists()
