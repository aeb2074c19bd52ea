"""Floorplan tests"""

from pathlib import Path

from skimdacsizer.circuits import load
from skimdacsizer.layout.floorplan import CLOCKS, Floorplan, Stub, pack_tracks

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "design" / "mdac_ota.params.json"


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
