"""Stage spec loader tests"""

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from skimdacsizer import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec"
COMMITTED = ROOT / "specs" / "mdac_stage.yaml"

# Each failing case and the key its message must name
BAD = {
    "cs_below": "stage.cs",
    "cs_above": "stage.cs",
    "cf_below": "stage.cf",
    "cf_above": "stage.cf",
    "cload_below": "stage.cload",
    "cload_above": "stage.cload",
    "fs_below": "stage.fs",
    "fs_above": "stage.fs",
    "bits_below": "stage.bits",
    "bits_above": "stage.bits",
    "vdd_low_below": "supply.vdd",
    "vdd_high_above": "supply.vdd",
    "temperature_low_below": "temperature",
    "temperature_high_above": "temperature",
    "vdd_reversed": "supply.vdd",
    "temperature_equal": "temperature",
    "missing_key": "stage.cload",
    "missing_section": "supply.vdd",
    "unknown_key": "stage.gain",
    "unknown_top_key": "vocm",
    "repeated_key": "stage.bits",
    "garbled": "stage.fs",
    "fs_string": "stage.fs",
    "bits_fraction": "stage.bits",
    "bits_boolean": "stage.bits",
    "vdd_scalar": "supply.vdd",
    "temperature_three": "temperature",
    "stage_scalar": "stage",
}

# Each passing case and the value it sets at a limit
GOOD = {
    "cs_low": ("stage.cs", 10e-15),
    "cs_high": ("stage.cs", 10e-12),
    "cf_low": ("stage.cf", 10e-15),
    "cf_high": ("stage.cf", 10e-12),
    "cload_low": ("stage.cload", 10e-15),
    "cload_high": ("stage.cload", 10e-12),
    "fs_low": ("stage.fs", 1e6),
    "fs_high": ("stage.fs", 500e6),
    "bits_low": ("stage.bits", 6),
    "bits_high": ("stage.bits", 16),
    "vdd_low": ("supply.vdd", (1.6, 1.98)),
    "vdd_high": ("supply.vdd", (1.62, 1.98)),
    "temperature_low": ("temperature", (-55.0, 125.0)),
    "temperature_high": ("temperature", (-40.0, 150.0)),
}


def test_committed_spec_loads():
    loaded = spec.load(COMMITTED)
    assert loaded.stage == spec.Stage(cs=0.5e-12, cf=0.5e-12, cload=1.0e-12, fs=25e6, bits=11)
    assert loaded.supply.vdd == (1.62, 1.98)
    assert loaded.temperature == (-40.0, 125.0)
    assert isinstance(loaded.stage.bits, int)


def test_spec_is_frozen():
    loaded = spec.load(COMMITTED)
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.stage.fs = 50e6
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.temperature = (0, 85)


def test_every_case_file_is_listed():
    # Catch a case file that no table expects
    assert {path.stem for path in (CASES / "bad").glob("*.yaml")} == set(BAD)
    assert {path.stem for path in (CASES / "good").glob("*.yaml")} == set(GOOD)


def test_every_limit_has_both_cases():
    # Check that each limit of RULES has one case just past it and one at it
    for key in spec.RULES:
        assert sum(1 for name, (limit_key, _) in GOOD.items() if limit_key == key) == 2, key
        past = [name for name, named in BAD.items() if named == key and name.endswith(("_below", "_above"))]
        assert len(past) == 2, key


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_case_names_its_key(name):
    path = CASES / "bad" / f"{name}.yaml"
    assert path.is_file(), f"case {path} is missing"
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    assert caught.value.key == BAD[name]
    assert str(caught.value).startswith(f"{BAD[name]}:")


@pytest.mark.parametrize("name", sorted(GOOD))
def test_value_at_limit_passes(name):
    path = CASES / "good" / f"{name}.yaml"
    assert path.is_file(), f"case {path} is missing"
    key, expected = GOOD[name]
    values = dict(spec.load(path).items())
    assert values[key] == expected


def test_missing_file_names_the_path():
    path = CASES / "absent.yaml"
    assert not path.exists()
    with pytest.raises(spec.SpecError, match="absent.yaml"):
        spec.load(path)


def _run(arguments, cwd):
    return subprocess.run(
        [sys.executable, "-m", "skimdacsizer.spec", *arguments],
        cwd=cwd,
        env={"PYTHONPATH": str(ROOT), "PYTHONDONTWRITEBYTECODE": "1"},
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_command_prints_valid_spec(tmp_path):
    result = _run([str(COMMITTED)], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "stage.fs" in result.stdout
    assert "1.62 to 1.98 V" in result.stdout
    assert list(tmp_path.iterdir()) == []


def test_command_fails_and_writes_nothing(tmp_path):
    result = _run([str(CASES / "bad" / "bits_above.yaml")], tmp_path)
    assert result.returncode == 1
    assert "stage.bits" in result.stderr
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []
