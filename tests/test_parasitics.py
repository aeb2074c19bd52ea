"""Parasitics review sums and checks"""

from pathlib import Path

import pytest

from skimdacsizer.review import parasitics
from skimdacsizer.review.parasitics import ParasiticsError

CASES = Path(__file__).parent / "cases" / "parasitics"
FEMTO = 1e-15


def quantities(**changes):
    # Every intrinsic entry differs, so a wrong term shows in the sum
    values = {name: (index + 1) * FEMTO for index, name in enumerate(parasitics.INTRINSIC.values())}
    values.update(cgdo=100 * FEMTO, cgso=200 * FEMTO, cgbo=400 * FEMTO, capbd=1000 * FEMTO, capbs=2000 * FEMTO,
                  vds=1.0, m=1.0)
    values.update(changes)
    return values


def test_wiring_of_a_small_netlist_against_a_hand_count():
    # Ground: C1 2 + C2 0.5 + C3 0.25 fF; coupling: outp C4 3 + C6 1, cmfb1 C5 1.5, g2n C7 0.75, outn C10 0.2 fF
    found = parasitics.wiring(CASES / "small.spice", ["g2p", "outp"])
    g2p = found["g2p"]
    assert g2p.ground == pytest.approx(2.75 * FEMTO)
    assert g2p.coupling == pytest.approx(6.45 * FEMTO)
    assert g2p.total == pytest.approx(9.2 * FEMTO)
    assert g2p.neighbours == pytest.approx({"outp": 4 * FEMTO, "cmfb1": 1.5 * FEMTO, "g2n": 0.75 * FEMTO,
                                            "outn": 0.2 * FEMTO})
    assert [name for name, _ in parasitics.largest_neighbours(g2p)] == ["outp", "cmfb1", "g2n"]

    # outp: C4 3 and C6 1 fF to g2p, C9 2 fF to outn, nothing to ground
    assert found["outp"].ground == 0
    assert found["outp"].coupling == pytest.approx(6 * FEMTO)


def test_neighbour_order_follows_the_values_in_both_orders():
    first = parasitics.wiring(CASES / "order_a.spice", ["outp"])["outp"]
    second = parasitics.wiring(CASES / "order_b.spice", ["outp"])["outp"]
    assert [name for name, _ in parasitics.largest_neighbours(first)] == ["cmfb2", "cn", "cp"]
    assert [name for name, _ in parasitics.largest_neighbours(second)] == ["cp", "cn", "cmfb2"]
    assert first.total == pytest.approx(second.total)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError):
        parasitics.wiring(tmp_path / "mdac_ota.spice", ["g2p"])


@pytest.mark.parametrize("case", ["garbled_fields.spice", "garbled_value.spice"])
def test_garbled_capacitor_fails(case):
    with pytest.raises(ParasiticsError):
        parasitics.wiring(CASES / case, ["g2p"])


def test_missing_net_fails():
    with pytest.raises(ParasiticsError):
        parasitics.wiring(CASES / "small.spice", ["g2p", "tail"])


@pytest.mark.parametrize("text, farads", [("2e-15", 2e-15), ("0.5f", 0.5e-15), ("250a", 250e-18), ("1.5pF", 1.5e-12),
                                          ("2meg", 2e6), ("3m", 3e-3)])
def test_spice_values(text, farads):
    assert parasitics.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "abc", "1.0e-15x", "1e", "--1"])
def test_garbled_values_fail(text):
    with pytest.raises(ParasiticsError):
        parasitics.value(text)


def test_gate_alone_sums_cgg_and_its_overlaps():
    values = quantities()
    expected = values["cgg"] + values["cgdo"] + values["cgso"] + values["cgbo"]
    assert parasitics.transistor_capacitance(values, "g") == pytest.approx(expected)


def test_drain_alone_sums_cdd_overlap_and_junction():
    values = quantities()
    assert parasitics.transistor_capacitance(values, "d") == pytest.approx(values["cdd"] + values["cgdo"] + values["capbd"])


def test_source_and_bulk_on_one_net():
    # The source-bulk junction is inside the net, and the drain-bulk junction is not
    values = quantities()
    intrinsic = values["css"] + values["csb"] + values["cbs"] + values["cbb"]
    expected = intrinsic + values["cgso"] + values["cgbo"] + values["capbd"]
    assert parasitics.transistor_capacitance(values, "sb") == pytest.approx(expected)


def test_reverse_mode_swaps_only_the_intrinsic_drain_and_source():
    values = quantities(vds=-0.1)
    assert parasitics.transistor_capacitance(values, "d") == pytest.approx(values["css"] + values["cgdo"] + values["capbd"])
    assert parasitics.transistor_capacitance(values, "s") == pytest.approx(values["cdd"] + values["cgso"] + values["capbs"])


def test_whole_device_on_one_net_has_no_capacitance_to_itself():
    # Each matrix row sums to zero for a real device
    values = quantities()
    for row in parasitics.TERMINALS:
        values[f"c{row}b"] = -sum(values[f"c{row}{column}"] for column in "dgs")
    assert parasitics.transistor_capacitance(values, "dgsb") == pytest.approx(0, abs=1e-20)


def test_missing_quantity_or_multiplier_fails():
    values = quantities()
    del values["capbs"]
    with pytest.raises(ParasiticsError):
        parasitics.transistor_capacitance(values, "g")
    with pytest.raises(ParasiticsError):
        parasitics.transistor_capacitance(quantities(m=2.0), "g")


def test_device_capacitance_counts_a_mim_with_one_plate_on_the_net():
    _, devices = parasitics.cell_devices(CASES / "cells.spice")
    values = {f"@{device.probe}[{name}]": quantities()[name] for device in devices if device.model != parasitics.MIM
              for name in parasitics.QUANTITIES}
    values["@c.xdut.xccp.c1[capacitance]"] = 300 * FEMTO
    transistors, mim = parasitics.device_capacitance(devices, values, "outp")
    assert mim == pytest.approx(300 * FEMTO)
    assert transistors == pytest.approx(parasitics.transistor_capacitance(quantities(), "d"))
    with pytest.raises(ParasiticsError):
        parasitics.device_capacitance(devices, values, "vcmi")


def test_cell_devices_and_their_probes():
    ports, devices = parasitics.cell_devices(CASES / "cells.spice")
    assert ports == ("vdd", "vss", "inp", "inn", "outp", "outn")
    assert [device.name for device in devices] == ["M5P", "M1P", "CCP"]
    assert devices[0].probe == "m.xdut.xm5p.msky130_fd_pr__pfet_01v8"
    assert devices[0].nodes == ("outp", "g2p", "vdd", "vdd")
    assert devices[0].size("w") == 160 and devices[0].size("l") == 0.3
    assert devices[2].probe == "c.xdut.xccp.c1"
    assert devices[2].size("w") == pytest.approx(12.2)


def test_unknown_device_model_fails():
    with pytest.raises(ParasiticsError):
        parasitics.cell_devices(CASES / "cells_unknown.spice")


def test_bench_nodes_of_cell_nodes():
    instance = parasitics.dut_instance(["cloadp outp 0 1.25p", "xdut vdd vss inp inn outp outn mdac_ota"],
                                       ("vdd", "vss", "inp", "inn", "outp", "outn"))
    ports = ("vdd", "vss", "inp", "inn", "outp", "outn")
    assert parasitics.bench_node("outp", ports, instance) == "outp"
    assert parasitics.bench_node("g2p", ports, instance) == "xdut.g2p"
    with pytest.raises(ParasiticsError):
        parasitics.dut_instance(["xdut vdd vss mdac_ota"], ports)
    with pytest.raises(ParasiticsError):
        parasitics.dut_instance(["cloadp outp 0 1.25p"], ports)


def test_terminal_check_deck_drives_one_group_a_copy():
    _, devices = parasitics.cell_devices(CASES / "cells.spice")
    lines = parasitics.terminal_check_deck(devices[0], [0.6, 0.75, 1.8, 1.8])
    driven = [line for line in lines if line.endswith(" ac 1")]
    assert driven == ["vcheck_d_outp check_d_outp 0 dc 0.6 ac 1", "vcheck_g_g2p check_g_g2p 0 dc 0.75 ac 1",
                      "vcheck_sb_vdd check_sb_vdd 0 dc 1.8 ac 1"]
    assert "xcheck_sb check_sb_outp check_sb_g2p check_sb_vdd check_sb_vdd sky130_fd_pr__pfet_01v8" in " ".join(lines)
    assert sum(line.startswith("vcheck_sb_") for line in lines) == 3


def test_printed_values_and_model():
    text = (CASES / "op_good.log").read_text()
    values = parasitics.printed_values(text)
    assert values["@m.xdut.xm5p.msky130_fd_pr__pfet_01v8[cgg]"] == pytest.approx(2.55663e-13)
    assert parasitics.model_values(text) == {"toxe": 4.23e-9, "epsrox": 3.9}
    with pytest.raises(ParasiticsError):
        parasitics.printed(values, "check_g")


def test_ngspice_error_or_missing_model_fails():
    text = (CASES / "op_error.log").read_text()
    with pytest.raises(ParasiticsError):
        parasitics.printed_values(text)
    with pytest.raises(ParasiticsError):
        parasitics.model_values(text)


def test_oxide_capacitance_against_a_hand_calculation():
    # 3.9 * 8.854e-12 / 4.23e-9 = 8.163e-3 F/m2, over 160 um by 0.3 um is 391.8 fF
    assert parasitics.oxide_capacitance(4.23e-9, 3.9, 160, 0.3) == pytest.approx(391.8 * FEMTO, rel=1e-3)
    with pytest.raises(ParasiticsError):
        parasitics.oxide_capacitance(0, 3.9, 160, 0.3)


def test_gate_check_just_inside_and_just_past_each_limit():
    low, high = parasitics.GATE_RATIO
    assert parasitics.gate_check(low * 1.001, 1.0)[1]
    assert not parasitics.gate_check(low * 0.999, 1.0)[1]
    assert parasitics.gate_check(high * 0.999, 1.0)[1]
    assert not parasitics.gate_check(high * 1.001, 1.0)[1]

    # Twice or half the 2/3 of a saturated gate fails
    assert not parasitics.gate_check(2 * 2 / 3, 1.0)[1]
    assert not parasitics.gate_check(0.5 * 2 / 3, 1.0)[1]


def test_terminal_check_in_both_senses():
    limit = parasitics.TERMINAL_AGREEMENT
    assert parasitics.terminal_check(1 + 0.99 * limit, 1.0)[1]
    assert not parasitics.terminal_check(1 + 1.01 * limit, 1.0)[1]
    assert parasitics.terminal_check(1 - 0.99 * limit, 1.0)[1]
    assert not parasitics.terminal_check(1 - 1.01 * limit, 1.0)[1]
    with pytest.raises(ParasiticsError):
        parasitics.terminal_check(1.0, -1.0)


def test_mim_check_against_the_plate_area():
    # 12.2 um by 12.2 um at 2 fF/um2 is 297.68 fF
    assert parasitics.mim_check(297.68 * FEMTO, 12.2, 12.2)[0] == pytest.approx(1.0)
    assert parasitics.mim_check(297.68 * FEMTO * 1.099, 12.2, 12.2)[1]
    assert not parasitics.mim_check(297.68 * FEMTO * 1.101, 12.2, 12.2)[1]
    assert parasitics.mim_check(297.68 * FEMTO * 0.901, 12.2, 12.2)[1]
    assert not parasitics.mim_check(297.68 * FEMTO * 0.899, 12.2, 12.2)[1]


def test_operating_point_off_centre_fails():
    parasitics.centred({"vod_mv": 9.99, "vicm_mv": -9.99})
    for values in ({"vod_mv": 10.01, "vicm_mv": 0.0}, {"vod_mv": 0.0, "vicm_mv": -10.01}, {"vod_mv": 0.0}):
        with pytest.raises(ParasiticsError):
            parasitics.centred(values)


def test_highest_ratio_in_either_order():
    low, high = ("inp", None, 0.0, 0.0, 0.12), ("tail", None, 0.0, 0.0, 0.38)
    assert parasitics.highest_ratio([low, high]) is high
    assert parasitics.highest_ratio([high, low]) is high
    with pytest.raises(ParasiticsError):
        parasitics.highest_ratio([])


def test_kit_init_beside_the_model_files(tmp_path):
    combined = tmp_path / "nokit" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    lines = ["* run at tt", f".include {combined}/continuous/models_fet.spice"]
    with pytest.raises(ParasiticsError):
        parasitics.kit_init(lines)
    (combined / "spinit").write_text("set ngbehavior=hsa\n")
    assert parasitics.kit_init(lines) == combined / "spinit"
    with pytest.raises(ParasiticsError):
        parasitics.kit_init(["* run at tt", ".include cells.spice"])
