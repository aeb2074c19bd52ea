"""Circuit description tests"""

import copy
import dataclasses
from pathlib import Path

import pytest

from skimdacsizer.circuits import mdac_ota
from skimdacsizer.circuits.base import CircuitError, load_params

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "design" / "mdac_ota.params.json"
CASES = ROOT / "tests" / "cases" / "circuit"


def _group(circuit, name):
    return next(group for group in circuit.groups if group.name == name)


def _replace_group(circuit, name, **changes):
    groups = [dataclasses.replace(group, **changes) if group.name == name else group for group in circuit.groups]
    return dataclasses.replace(circuit, groups=groups)


def _replace_transistor(circuit, name, **changes):
    transistors = [
        dataclasses.replace(item, **changes) if item.name == name else item for item in circuit.transistors
    ]
    return dataclasses.replace(circuit, transistors=transistors)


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
    members = [name for name in _group(circuit, "pair").members if name != "M1P"]
    broken = _replace_group(circuit, "pair", members=members)
    with pytest.raises(CircuitError, match=r"M1P is in 0 groups"):
        broken.check()


def test_device_in_two_groups(circuit):
    members = _group(circuit, "bias_n").members + ["M4P"]
    broken = _replace_group(circuit, "bias_n", members=members)
    with pytest.raises(CircuitError, match=r"M4P is in 2 groups"):
        broken.check()


def test_pfet_in_nfet_group(circuit):
    bias_p = [name for name in _group(circuit, "bias_p").members if name != "MB2"]
    bias_n = _group(circuit, "bias_n").members + ["MB2"]
    broken = _replace_group(_replace_group(circuit, "bias_p", members=bias_p), "bias_n", members=bias_n)
    with pytest.raises(CircuitError, match=r"MB2 is a pfet in nfet group bias_n"):
        broken.check()


def test_bulk_differs_from_well(circuit):
    broken = _replace_transistor(circuit, "M2P", b="tail")
    with pytest.raises(CircuitError, match=r"M2P has bulk tail, group stage1_p ties vdd"):
        broken.check()


def test_net_with_one_connection(circuit):
    broken = _replace_transistor(circuit, "M4P", d="cp_open")
    with pytest.raises(CircuitError, match=r"net cp_open has only one connection"):
        broken.check()


def test_unconnected_port(circuit):
    broken = dataclasses.replace(circuit, ports=circuit.ports + ("spare",))
    with pytest.raises(CircuitError, match=r"port spare is not connected"):
        broken.check()


# Sizes

def test_committed_sizes_pass(circuit, sizes):
    assert circuit.with_sizes(sizes).sizes == sizes


def test_missing_size_entry(circuit, sizes):
    del sizes["pair"]
    with pytest.raises(CircuitError, match=r"no size 'pair'"):
        circuit.with_sizes(sizes)


def test_missing_size_key(circuit, sizes):
    del sizes["pair"]["nf"]
    with pytest.raises(CircuitError, match=r"size 'pair' has no nf"):
        circuit.with_sizes(sizes)


def test_width_off_grid(circuit, sizes):
    sizes["pair"]["w"] = 5.002
    with pytest.raises(CircuitError, match=r"width 5.002 is off the 0.005 um grid"):
        circuit.with_sizes(sizes)


def test_length_outside_set(circuit, sizes):
    sizes["driver"]["l"] = 0.2
    with pytest.raises(CircuitError, match=r"length 0.2 is not in"):
        circuit.with_sizes(sizes)


def test_width_under_minimum(circuit, sizes):
    sizes["switch1"]["w"] = 0.4
    with pytest.raises(CircuitError, match=r"width 0.4 is under 0.42 um"):
        circuit.with_sizes(sizes)


def test_fractional_fingers(circuit, sizes):
    sizes["tail"]["nf"] = 2.5
    with pytest.raises(CircuitError, match=r"size 'tail' needs a whole number of fingers"):
        circuit.with_sizes(sizes)


def test_capacitor_side_off_grid(circuit, sizes):
    sizes["cc"]["l"] = 12.25
    with pytest.raises(CircuitError, match=r"size 'cc' l 12.25 is off the 0.1 um grid"):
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
