"""Circuit description tests"""

import copy
import dataclasses
from pathlib import Path

import pytest

from skimdacsizer.circuits import mdac_ota
from skimdacsizer.circuits.base import CAP_STEP, LENGTHS, WIDTH_STEP, Capacitor, CircuitError, load_params

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "design" / "mdac_ota.params.json"
CASES = ROOT / "tests" / "cases" / "circuit"


def _replace_group(circuit, name, **changes):
    groups = [dataclasses.replace(group, **changes) if group.name == name else group for group in circuit.groups]
    return dataclasses.replace(circuit, groups=groups)


def _replace_transistor(circuit, name, **changes):
    transistors = [
        dataclasses.replace(item, **changes) if item.name == name else item for item in circuit.transistors
    ]
    return dataclasses.replace(circuit, transistors=transistors)


def _first_of_kind(circuit, kind):
    return next(group for group in circuit.groups if group.kind == kind)


@pytest.fixture
def circuit():
    return mdac_ota.build()


@pytest.fixture
def sizes():
    return copy.deepcopy(load_params(PARAMS))


# Connectivity

def test_description_passes_check(circuit):
    assert circuit.check() is circuit


def test_device_in_no_group(circuit):
    group = circuit.groups[0]
    name = group.members[0]
    broken = _replace_group(circuit, group.name, members=group.members[1:])
    with pytest.raises(CircuitError, match=rf"{name} is in 0 groups"):
        broken.check()


def test_device_in_two_groups(circuit):
    name = circuit.groups[0].members[0]
    other = circuit.groups[1]
    broken = _replace_group(circuit, other.name, members=other.members + [name])
    with pytest.raises(CircuitError, match=rf"{name} is in 2 groups"):
        broken.check()


def test_pfet_in_nfet_group(circuit):
    pfets = _first_of_kind(circuit, "pfet")
    nfets = _first_of_kind(circuit, "nfet")
    name = pfets.members[0]
    broken = _replace_group(circuit, pfets.name, members=pfets.members[1:])
    broken = _replace_group(broken, nfets.name, members=nfets.members + [name])
    with pytest.raises(CircuitError, match=rf"{name} is a pfet in nfet group {nfets.name}"):
        broken.check()


def test_bulk_differs_from_well(circuit):
    group = _first_of_kind(circuit, "pfet")
    name = group.members[0]
    bulk = "vss" if group.well != "vss" else "vdd"
    broken = _replace_transistor(circuit, name, b=bulk)
    with pytest.raises(CircuitError, match=rf"{name} has bulk {bulk}, group {group.name} ties {group.well}"):
        broken.check()


def test_net_with_one_connection(circuit):
    # Add a capacitor to a new net, so no other net loses a connection
    extra = Capacitor("COPEN", "vss", "open_plate", circuit.capacitors[0].size)
    broken = dataclasses.replace(circuit, capacitors=circuit.capacitors + [extra])
    with pytest.raises(CircuitError, match=r"net open_plate has only one connection"):
        broken.check()


def test_unconnected_port(circuit):
    broken = dataclasses.replace(circuit, ports=circuit.ports + ("spare",))
    with pytest.raises(CircuitError, match=r"port spare is not connected"):
        broken.check()


def test_stacked_net_not_in_circuit(circuit):
    broken = dataclasses.replace(circuit, stacked=circuit.stacked + ("spare",))
    with pytest.raises(CircuitError, match=r"stacked net spare is not in the circuit"):
        broken.check()


def test_net_stacked_twice(circuit):
    broken = dataclasses.replace(circuit, stacked=circuit.stacked + (circuit.stacked[0],))
    with pytest.raises(CircuitError, match=r"a net is stacked twice"):
        broken.check()


# Sizes

def _transistor_size(circuit):
    return circuit.transistors[0].size


def _capacitor_size(circuit):
    return circuit.capacitors[0].size


def test_committed_sizes_pass(circuit, sizes):
    assert circuit.with_sizes(sizes).sizes == sizes


def test_missing_size_entry(circuit, sizes):
    key = _transistor_size(circuit)
    del sizes[key]
    with pytest.raises(CircuitError, match=rf"no size '{key}'"):
        circuit.with_sizes(sizes)


def test_missing_size_key(circuit, sizes):
    key = _transistor_size(circuit)
    del sizes[key]["nf"]
    with pytest.raises(CircuitError, match=rf"size '{key}' has no nf"):
        circuit.with_sizes(sizes)


def test_width_off_grid(circuit, sizes):
    key = _transistor_size(circuit)
    sizes[key]["w"] = round(sizes[key]["w"] + 0.002, 3)
    with pytest.raises(CircuitError, match=rf"size '{key}' width .* is off the {WIDTH_STEP} um grid"):
        circuit.with_sizes(sizes)


def test_length_outside_set(circuit, sizes):
    key = _transistor_size(circuit)
    assert 0.2 not in LENGTHS
    sizes[key]["l"] = 0.2
    with pytest.raises(CircuitError, match=rf"size '{key}' length 0.2 is not in"):
        circuit.with_sizes(sizes)


def test_width_under_minimum(circuit, sizes):
    key = _transistor_size(circuit)
    sizes[key]["w"] = 0.4
    with pytest.raises(CircuitError, match=rf"size '{key}' width 0.4 is under 0.42 um"):
        circuit.with_sizes(sizes)


def test_fractional_fingers(circuit, sizes):
    key = _transistor_size(circuit)
    sizes[key]["nf"] = 2.5
    with pytest.raises(CircuitError, match=rf"size '{key}' needs a whole number of fingers"):
        circuit.with_sizes(sizes)


def test_capacitor_side_off_grid(circuit, sizes):
    key = _capacitor_size(circuit)
    sizes[key]["l"] = round(sizes[key]["l"] + 0.05, 3)
    with pytest.raises(CircuitError, match=rf"size '{key}' l .* is off the {CAP_STEP} um grid"):
        circuit.with_sizes(sizes)


# Parameter files

def test_load_params_missing_file():
    path = CASES / "absent.params.json"
    assert not path.exists()
    with pytest.raises(FileNotFoundError):
        load_params(path)


def test_load_params_without_sizes():
    path = CASES / "no_sizes.params.json"
    assert path.is_file(), f"case {path} is missing"
    with pytest.raises(CircuitError, match=r"has no sizes"):
        load_params(path)
