"""gm/ID tables and their lookup"""

import math
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from skimdacsizer import tables
from skimdacsizer.tables import Table, Tables, TableError, generate
from skimdacsizer.tables.generate import Slice

ROOT = Path(__file__).resolve().parents[1]
GMID = ROOT / "tests" / "cases" / "gmid"
NFET = ("nfet_01v8", "tt", 27, 0.5)


def table_copy(folder, key=NFET):
    name = tables.table_name(*key)
    shutil.copy(GMID / name, folder / name)
    return folder / name


def edited(folder, change, key=NFET):
    path = table_copy(folder, key)
    path.write_text(change(path.read_text()))
    return path


def synthetic(folder):
    """Write a table of two drain voltages and two gm/ID values whose columns are known functions"""
    item = Slice(*NFET)
    rows = []
    for vds in (0.4, 0.5):
        for gm_id, current in ((10.0, 1.0), (10.5, 4.0)):
            rows.append({"gm_id": gm_id, "vds": vds, "vgs": 0.5 + 0.01 * gm_id + 0.1 * vds, "id_w": current * (1 + vds),
                         "gm_gds": 40 * current * (1 if vds < 0.45 else 2), "vdsat": 0.2 - 0.01 * gm_id, "cgg_w": 2.0, "cgd_w": 0.25,
                         "cdd_w": 0.5 + vds})
    path = folder / tables.table_name(*NFET)
    path.write_text(generate.table_text(item, rows))
    return Tables(folder).table(*NFET)


# The committed set

def test_table_set_is_complete_named_and_below_five_megabytes():
    names = {tables.table_name(device, corner, temperature, length) for device in tables.DEVICES
             for corner in tables.CORNERS for temperature in tables.TEMPERATURES for length in tables.LENGTHS}
    found = {path.name for path in GMID.glob("*.csv")}
    size = sum(path.stat().st_size for path in GMID.glob("*.csv"))
    print(f"tables: {len(found)} files, {size} bytes")
    assert found == names
    assert size < 5_000_000
    for name in sorted(names):
        assert tables.GENERATOR_LINE in (GMID / name).read_text(), name


def test_every_committed_table_loads():
    folder = Tables(GMID)
    count = 0
    for device in tables.DEVICES:
        for corner in tables.CORNERS:
            for temperature in tables.TEMPERATURES:
                for length in tables.LENGTHS:
                    count += len(folder.table(device, corner, temperature, length).rows)
    print(f"tables: {count} rows read")
    assert count > 50_000


# One slice regenerated

def test_one_slice_regenerated_matches_its_committed_copy(tmp_path):
    item = Slice("pfet_01v8", "tt", 27, 0.3)
    generate.generate(tmp_path / "out", only=[item], work=tmp_path / "work")
    name = tables.table_name(item.device, item.corner, item.temperature, item.length)
    differences = generate.compare((GMID / name).read_text(), (tmp_path / "out" / name).read_text())
    print(f"tables: {len(differences)} differences in {name}")
    assert differences == []


def test_compare_allows_one_count_in_the_last_digit_and_no_more():
    text = (GMID / tables.table_name(*NFET)).read_text()
    line = next(line for line in text.splitlines() if line.startswith("14,0.5,"))
    words = line.split(",")

    def with_current(counts):
        value = Decimal(words[3])
        changed = value + counts * Decimal(1).scaleb(value.as_tuple().exponent)
        return text.replace(line, ",".join(words[:3] + [str(changed)] + words[4:]))

    assert generate.compare(text, with_current(1)) == []
    assert generate.compare(text, with_current(-1)) == []
    assert len(generate.compare(text, with_current(2))) == 1
    assert len(generate.compare(text, with_current(-2))) == 1


def test_compare_finds_a_lost_row_a_changed_header_and_a_garbled_value():
    text = (GMID / tables.table_name(*NFET)).read_text()
    lines = text.splitlines()
    assert generate.compare(text, "\n".join(lines[:-1]) + "\n")
    assert generate.compare(text, text.replace("# corner: tt", "# corner: ss"))
    row = lines[-1].split(",")
    assert generate.compare(text, text.replace(lines[-1], ",".join(row[:4] + ["x"] + row[5:])))
    assert generate.compare(text, text.replace(lines[-1], ",".join(row[:4] + ["nan"] + row[5:])))
    assert generate.compare(text, "")


# Interpolated point against a direct simulation

@pytest.mark.parametrize("key, vds", [(("nfet_01v8", "tt", 27, 0.5), 0.7), (("pfet_01v8", "ss", -40, 0.3), 0.35)])
def test_interpolated_point_at_gm_id_14_matches_a_direct_simulation(tmp_path, key, vds):
    table = Tables(GMID).table(*key)
    assert vds not in tables.VDS_GRID
    point = table.point(14, vds)
    direct = generate.direct_point(Slice(*key), point["vgs"], vds, tmp_path)
    point["gm_id"] = 14
    for name, value in direct.items():
        error = point[name] / value - 1
        print(f"tables: {Slice(*key)} vds {vds} V {name}: table {point[name]:.4g}, direct {value:.4g}, {100 * error:+.2f} %")
        assert abs(error) < 0.02, name


def test_direct_point_fails_on_a_wrong_kit(tmp_path):
    with pytest.raises(TableError, match="nokit"):
        generate.direct_point(Slice(*NFET), 0.7, 0.5, tmp_path, kit="nokit")


# Interpolation

def test_interpolation_is_bilinear_with_current_and_gain_on_a_log_scale(tmp_path):
    table = synthetic(tmp_path)
    assert table.value("vgs", 10.25, 0.45) == pytest.approx(0.5 + 0.1025 + 0.045)
    assert table.value("gm_gds", 10.25, 0.45) == pytest.approx(80 * math.sqrt(2))
    assert table.value("cdd_w", 10.5, 0.42) == pytest.approx(0.92)
    assert table.value("id_w", 10.25, 0.4) == pytest.approx(2.0 * 1.4)
    assert table.value("vdsat", 10.5, 0.5) == pytest.approx(0.095)


def test_interpolation_keeps_the_axes_apart(tmp_path):
    table = synthetic(tmp_path)
    assert table.value("gm_gds", 10.0, 0.5) == pytest.approx(80.0)
    assert table.value("gm_gds", 10.5, 0.4) == pytest.approx(160.0)
    assert table.value("cdd_w", 10.0, 0.5) == pytest.approx(1.0)


@pytest.mark.parametrize("ys", [[0.3, 0.5, 1.1, 3.0, 9.0, 9.5, 9.6], [1.0, 2.0, 1.5, 1.5, 4.0, 3.0, 3.5],
                                [5.0, 4.0, 2.0, 1.9, 0.5, 0.4, 0.0], [1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6]])
def test_drain_axis_cubic_matches_scipy_pchip(ys):
    from scipy.interpolate import PchipInterpolator

    xs = [0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 1.0]
    reference = PchipInterpolator(xs, ys)
    slopes = tables.monotone_slopes(xs, ys)
    for x in [0.05, 0.07, 0.12, 0.175, 0.2, 0.26, 0.41, 0.77, 1.0]:
        assert tables.hermite(xs, ys, slopes, x) == pytest.approx(float(reference(x)), abs=1e-12)


def test_drain_axis_cubic_is_linear_on_two_points_and_never_overshoots():
    assert tables.hermite([0.4, 0.5], [1.0, 3.0], tables.monotone_slopes([0.4, 0.5], [1.0, 3.0]), 0.45) == pytest.approx(2.0)
    xs, ys = [0.05, 0.1, 0.15, 0.2, 0.3], [0.0, 0.0, 1.0, 1.0, 1.0]
    slopes = tables.monotone_slopes(xs, ys)
    samples = [tables.hermite(xs, ys, slopes, 0.05 + 0.0025 * step) for step in range(101)]
    assert min(samples) >= 0.0 and max(samples) <= 1.0


def test_a_committed_table_returns_its_rows_on_the_grid():
    table = Tables(GMID).table(*NFET)
    for (vds_index, gm_index), row in list(table.rows.items())[::37]:
        for column in tables.COLUMNS[2:]:
            assert table.value(column, tables.GM_ID_GRID[gm_index], tables.VDS_GRID[vds_index]) == pytest.approx(row[column])


# Queries outside a table

@pytest.mark.parametrize("gm_id, vds", [(2.99, 0.5), (25.01, 0.5), (14, 0.0499), (14, 1.8001)])
def test_a_query_just_outside_each_edge_fails(gm_id, vds):
    table = Tables(GMID).table(*NFET)
    with pytest.raises(TableError, match="outside"):
        table.value("gm_gds", gm_id, vds)


@pytest.mark.parametrize("gm_id, vds", [(3.0, 0.5), (25.0, 0.5), (14, 0.05), (14, 1.8)])
def test_a_query_on_each_edge_is_answered(gm_id, vds):
    assert Tables(GMID).table(*NFET).value("gm_gds", gm_id, vds) > 0


def test_a_query_just_above_a_short_top_fails():
    table = Tables(GMID).table("pfet_01v8", "ff", 125, 0.15)
    top = table.span(tables.VDS_GRID.index(0.8))[1]
    assert top < 20
    assert table.value("id_w", top, 0.8) > 0
    with pytest.raises(TableError, match="outside"):
        table.value("id_w", top + 0.01, 0.8)


def test_a_length_between_the_table_lengths_fails():
    folder = Tables(GMID)
    assert folder.table("pfet_01v8", "tt", 27, 0.3).length == 0.3
    with pytest.raises(TableError, match="never interpolated"):
        folder.table("pfet_01v8", "tt", 27, 0.35)


@pytest.mark.parametrize("key, words", [(("nfet_01v8", "tt", 26, 0.5), "not a table temperature"),
                                        (("nfet_01v8", "xx", 27, 0.5), "corner"),
                                        (("nfet_99v9", "tt", 27, 0.5), "device")])
def test_a_point_outside_the_table_set_fails(key, words):
    with pytest.raises(TableError, match=words):
        Tables(GMID).table(*key)


def test_an_unknown_column_fails():
    with pytest.raises(TableError, match="no column"):
        Tables(GMID).table(*NFET).value("gm", 14, 0.5)


# Missing and garbled tables

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        Tables(tmp_path).table(*NFET)
    with pytest.raises(TableError, match="no table folder"):
        Tables(tmp_path / "absent")


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("\n14,0.5,", "\n14,0.5,x", 1), "not a number"),
    (lambda text: text.replace("\n14,0.5,", "\n14,0.5,0.7,", 1), "finite values"),
    (lambda text: text.replace("\n14,0.5,", "\n14.2,0.5,", 1), "off the table grid"),
    (lambda text: text.replace("\n14,0.5,", "\n14,0.55,", 1), "off the table grid"),
    (lambda text: text + text.splitlines()[-1] + "\n", "repeats"),
    (lambda text: re.sub(r"\n14,0\.5,[^,]*,", "\n14,0.5,nan,", text, count=1), "finite values"),
])
def test_a_garbled_row_fails(tmp_path, change, words):
    path = edited(tmp_path, change)
    with pytest.raises(TableError, match=words):
        Table(path)


def test_a_table_with_a_missing_column_fails(tmp_path):
    def drop_last_column(text):
        return "\n".join(line if line.startswith("#") else line.rsplit(",", 1)[0] for line in text.splitlines()) + "\n"

    path = edited(tmp_path, drop_last_column)
    with pytest.raises(TableError, match="without cdd_w"):
        Table(path)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(tables.GENERATOR_LINE, "# written"), "generator"),
    (lambda text: text.replace("# bulk: source\n", ""), "bulk"),
    (lambda text: text.replace("# temperature: 27", "# temperature: 125"), "holds the table of"),
    (lambda text: text.replace("gm_id,vds,vgs", "vds,gm_id,vgs"), "out of order"),
    (lambda text: text.replace("# finger_width: 4", "# finger_width: 5"), "not the set's"),
    (lambda text: text.replace("# fingers: 2", "# fingers: 1"), "not the set's"),
    (lambda text: text.replace("# bulk: source", "# bulk: vss"), "not the set's"),
    (lambda text: "\n".join(line for line in text.splitlines() if line.startswith("#")) + "\n", "no column line"),
])
def test_a_garbled_header_fails(tmp_path, change, words):
    path = edited(tmp_path, change)
    with pytest.raises(TableError, match=words):
        Table(path)


# Worst value over points

def test_worst_pick_takes_the_least_or_greatest_in_either_order():
    folder = Tables(GMID)
    points = [("ss", 125), ("ff", -40)]
    values = [folder.table("nfet_01v8", corner, temperature, 0.5).value("gm_gds", 14, 0.3) for corner, temperature in points]
    assert values[0] != values[1]
    for order in (points, points[::-1]):
        least = folder.worst("gm_gds", "nfet_01v8", 0.5, order, 14, 0.3, "least")
        greatest = folder.worst("gm_gds", "nfet_01v8", 0.5, order, 14, 0.3, "greatest")
        assert least.value == min(values) and greatest.value == max(values)
        assert (least.corner, least.temperature) == points[values.index(min(values))]
        assert (greatest.corner, greatest.temperature) == points[values.index(max(values))]


def test_worst_pick_fails_on_an_unknown_sense_no_point_or_a_point_outside():
    folder = Tables(GMID)
    with pytest.raises(TableError, match="sense"):
        folder.worst("gm_gds", "nfet_01v8", 0.5, [("tt", 27)], 14, 0.3, "worst")
    with pytest.raises(TableError, match="no point"):
        folder.worst("gm_gds", "nfet_01v8", 0.5, [], 14, 0.3, "least")
    with pytest.raises(TableError, match="outside"):
        folder.worst("id_w", "pfet_01v8", 0.15, [("tt", 27), ("ff", 125)], 14, 0.8, "least")


# Kit name

def test_a_wrong_kit_name_fails_everywhere(tmp_path):
    with pytest.raises(TableError, match="nokit"):
        Tables(GMID, kit="nokit")
    with pytest.raises(TableError, match="nokit"):
        Table(GMID / tables.table_name(*NFET), kit="nokit")
    with pytest.raises(TableError, match="nokit"):
        generate.generate(tmp_path / "out", kit="nokit", only=[Slice(*NFET)], work=tmp_path / "work")
    path = edited(tmp_path, lambda text: text.replace("# kit: sky130A", "# kit: nokit"))
    with pytest.raises(TableError, match="kit nokit"):
        Table(path)


def test_a_missing_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT"):
        generate.kit_library(tables.KIT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="no model library"):
        generate.kit_library(tables.KIT)


# Generator parts

def test_crossing_takes_the_first_fall_through_a_shelf():
    values = [20.0, 18.0, 17.2, 17.4, 17.1, 16.0]
    assert generate.crossing(values, 17.3) == pytest.approx(1 + 0.7 / 0.8)
    assert generate.crossing(values, 16.5) == pytest.approx(4 + 0.6 / 1.1)
    assert generate.crossing(values, 21.0) is None


def test_terminal_gm_id_is_the_slope_of_the_log_current():
    step = 0.005
    exponential = [1e-9 * math.exp(20 * step * index) for index in range(10)]
    assert generate.terminal_gm_id(exponential, step) == pytest.approx([20.0] * 10)
    curved = [math.exp(3 * (step * index) ** 2) for index in range(10)]
    assert generate.terminal_gm_id(curved, step)[4] == pytest.approx(6 * step * 4)


def test_read_sweeps_fails_on_a_missing_file_or_a_short_row(tmp_path):
    with pytest.raises(TableError, match="wrote no"):
        generate.read_sweeps(tmp_path, 1)
    (tmp_path / "sweeps_0.txt").write_text(" v-sweep a b\n 0.0 1.0 2.0\n 0.005 1.0\n")
    with pytest.raises(TableError, match="not a row"):
        generate.read_sweeps(tmp_path, 1)
    (tmp_path / "sweeps_0.txt").write_text(" v-sweep a b\n 0.0 1.0 2.0\n v-sweep a b\n 0.0 3.0 4.0\n")
    assert generate.read_sweeps(tmp_path, 1) == {"a": [[1.0], [3.0]], "b": [[2.0], [4.0]]}


@pytest.mark.parametrize("text", ["nfet_01v8:tt:27", "nfet_01v8:tt:27:0.35", "nfet_01v8:tt:hot:0.5", "nokit:tt:27:0.5"])
def test_a_slice_outside_the_set_is_refused(text):
    with pytest.raises(TableError):
        generate.parse_slice(text)


def test_last_unit_reads_the_printed_digits():
    assert generate.last_unit("0.2747") == pytest.approx(1e-4)
    assert generate.last_unit("157") == pytest.approx(1)
    assert generate.last_unit("1.23e-05") == pytest.approx(1e-7)
    for text in ("abc", "nan", "inf"):
        with pytest.raises(TableError):
            generate.last_unit(text)
    assert math.isclose(generate.last_unit("3"), 1)


# Review report

def test_review_report_names_the_largest_error_in_either_order():
    from skimdacsizer.review import tables as table_review

    def errors(value):
        return {name: value for name in ["gm_id", *tables.COLUMNS[3:]]}

    small = (Slice(*NFET), 14.0, 0.7, errors(0.5), "")
    large = (Slice("pfet_01v8", "ss", -40, 0.3), 8.25, 0.175, errors(-1.5), "")
    outside = (Slice("pfet_01v8", "ff", 125, 0.15), 18.75, 0.35, None, "gm/ID 18.75 at vds 0.35 V is outside (x)")
    finger = (Slice("pfet_01v8", "tt", 27, 0.3), 14.0, 0.6, 5.0, errors(-6.0))
    for rows in ([small, large, outside], [outside, large, small]):
        text = table_review.report(rows, finger)
        assert "| gm_id | -1.50 % | pfet_01v8 ss -40 C L 0.3 um, gm/ID 8.25, vds 0.175 V |" in text
        assert "2 points were compared and 1 lie outside their table." in text
    with pytest.raises(TableError, match="no point"):
        table_review.report([outside], finger)


# Values kept by a table

def test_a_kept_value_equals_a_fresh_tables_and_survives_the_memory_limit(monkeypatch):
    monkeypatch.setattr(tables, "VALUE_MEMORY", 3)
    kept = Tables(GMID).table(*NFET)
    fresh = Table(kept.path)
    points = [("id_w", 14.2, 0.45), ("gm_gds", 9.7, 1.1), ("vgs", 20.3, 0.07), ("cgg_w", 5.1, 0.3)]
    first = [kept.value(*point) for point in points]
    assert len(kept.values) <= 3
    again = [kept.value(*point) for point in reversed(points)][::-1]
    assert first == again == [fresh.interpolate(*point) for point in points]
    assert kept.value("id_w", 14.2, 0.45) != kept.value("id_w", 14.2, 0.46)


def test_a_point_outside_is_refused_each_time_and_never_kept():
    table = Tables(GMID).table(*NFET)
    for _ in range(2):
        with pytest.raises(TableError, match="outside"):
            table.value("gm_gds", 25.01, 0.5)
    assert ("gm_gds", 25.01, 0.5) not in table.values
