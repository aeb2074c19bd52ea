"""Floorplan tests"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from skimdacsizer.circuits import load
from skimdacsizer.layout.floorplan import (
    CLOCKS, SUPPLY_STRAPS, SUPPLY_STUB_SPACING, Floorplan, Stub, arranged, pack_tracks,
)
from skimdacsizer.layout.groups import GroupLayout

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "design" / "mdac_ota.params.json"
CASES = ROOT / "tests" / "cases" / "layout"


def _stub(net, x):
    return Stub(net, x, x, x, x, x=x)


def test_first_nets_take_whole_tracks_in_order():
    stubs = [_stub("a", 0), _stub("a", 5000), _stub("b", 10000), _stub("c", 20000), _stub("d", 0), _stub("e", 30000)]
    tracks, count = pack_tracks(stubs, first=("c", "a", "missing"))
    assert [tracks["c"][0], tracks["a"][0]] == [0, 1]
    assert "missing" not in tracks
    # b, d and e share the tracks above, and never a reserved one
    assert {tracks[net][0] for net in "bde"} == {2}
    assert count == 3


def test_stacked_nets_of_mdac_ota_lie_in_their_order():
    circuit = load("mdac_ota", PARAMS)
    plan = Floorplan(circuit)
    order = CLOCKS + ("vss",) + tuple(circuit.stacked)
    assert [plan.tracks[net][0] for net in order] == list(range(len(order)))
    shared = [net for net, (index, _, _) in plan.tracks.items() if index < len(order) and net not in order]
    assert shared == []


def _group(name, width, centre=False):
    return SimpleNamespace(group=SimpleNamespace(name=name, centre=centre), outer_width=width)


def _names(row):
    return [group.group.name for group in row]


def test_the_widest_group_takes_the_middle_unless_one_is_marked():
    groups = [_group("a", 10), _group("b", 20), _group("c", 50), _group("d", 30)]
    row, middle = arranged(groups)
    assert _names(row) == ["a", "c", "b", "d"] and middle == 1
    groups[0] = _group("a", 10, centre=True)
    row, middle = arranged(groups)
    assert _names(row) == ["a", "b", "c", "d"] and middle == 0


def test_two_marked_groups_in_a_row_fail():
    with pytest.raises(ValueError):
        arranged([_group("a", 10, centre=True), _group("b", 20, centre=True)])


@pytest.fixture(scope="module")
def plan():
    plan = Floorplan(load("mdac_ota", PARAMS))
    plan.draw()
    return plan


def _supply_stubs(plan, net, kind):
    return [stub for stub in plan.stubs if stub.net == net and isinstance(stub.owner, GroupLayout) and stub.owner.kind == kind]


def test_every_vss_stub_of_the_nfet_row_joins_its_strap(plan):
    stubs = _supply_stubs(plan, "vss", "nfet")
    assert sorted(x for x, _ in plan.strap_vias["vss"]) == sorted(stub.x for stub in stubs)


def test_every_pfet_group_on_vdd_joins_its_strap(plan):
    joined = {x for x, _ in plan.strap_vias["vdd"]}
    groups = {stub.owner.group.name for stub in _supply_stubs(plan, "vdd", "pfet")}
    assert groups == {"tail", "bias_p", "clock_p", "stage2_p"}
    for name in groups:
        assert any(stub.x in joined for stub in _supply_stubs(plan, "vdd", "pfet") if stub.owner.group.name == name), name


def test_every_supply_via_lies_near_a_stub_of_its_bus(plan):
    # A stub may move a quarter of the spacing from its even place along the bus
    reach = SUPPLY_STUB_SPACING * 5 // 4
    for net, kind, _ in SUPPLY_STRAPS:
        for stub in _supply_stubs(plan, net, kind):
            if stub.bus is None:
                continue
            bus = stub.bus
            stubs = [bus.stub] + bus.more
            farthest = max(min(abs(x - other) for other in stubs) for x in bus.vias)
            assert farthest <= reach, (stub.owner.group.name, farthest)


def test_the_output_loads_sit_either_side_of_the_first_stage(plan):
    lower = _names(plan.lower)
    centre = lower.index("stage1_n")
    assert lower[centre - 1] == "stage2_np" and lower[centre + 1] == "stage2_nn"
    middle = next(group for group in plan.lower if group.group.name == "stage1_n")
    assert abs(2 * middle.dx + middle.inner_x[0] + middle.inner_x[1]) <= 10


@pytest.mark.parametrize("name", ["all_small", "all_large", "boxed_supply_stub"])
def test_the_floorplan_builds_across_the_sizer_range(name):
    plan = Floorplan(load("mdac_ota", CASES / f"{name}.params.json"))
    plan.draw()
    stubs = _supply_stubs(plan, "vss", "nfet")
    assert sorted(x for x, _ in plan.strap_vias["vss"]) == sorted(stub.x for stub in stubs)


def test_a_boxed_in_supply_stub_reaches_further_along_its_bus():
    # clock_p and a refresh capacitor take every column near an added vss stub of stage1_n
    plan = Floorplan(load("mdac_ota", CASES / "boxed_supply_stub.params.json"))
    assert {place[:2] for place in plan.reach} == {("stage1_n", "vss")}
    moved = [stub for stub in plan.stubs if stub.place in plan.reach]
    assert moved and all(not stub.low <= stub.x <= stub.high for stub in moved)
