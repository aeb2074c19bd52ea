"""Stage spec loader"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml


class SpecError(ValueError):
    def __init__(self, key, message):
        super().__init__(f"{key}: {message}" if key else message)
        self.key = key


@dataclass(frozen=True)
class Rule:
    kind: str
    low: float
    high: float
    unit: str
    meaning: str


# Range of every key, limits included
# The supply window stays inside the rating of the 1.8 V devices.
RULES = {
    "stage.cs": Rule("number", 10e-15, 10e-12, "F", "sampling capacitor"),
    "stage.cf": Rule("number", 10e-15, 10e-12, "F", "feedback capacitor"),
    "stage.cload": Rule("number", 10e-15, 10e-12, "F", "load on each output"),
    "stage.fs": Rule("number", 1e6, 500e6, "Hz", "clock rate"),
    "stage.bits": Rule("integer", 6, 16, "bit", "stage resolution"),
    "supply.vdd": Rule("window", 1.6, 1.98, "V", "supply window"),
    "temperature": Rule("window", -55, 150, "C", "junction temperature window"),
}


@dataclass(frozen=True)
class Stage:
    cs: float
    cf: float
    cload: float
    fs: float
    bits: int


@dataclass(frozen=True)
class Supply:
    vdd: tuple


@dataclass(frozen=True)
class Spec:
    stage: Stage
    supply: Supply
    temperature: tuple

    def items(self):
        """Yield every dotted key with its value"""
        for key in RULES:
            value = self
            for part in key.split("."):
                value = getattr(value, part)
            yield key, value


class _Loader(yaml.SafeLoader):
    """Safe loader that reads 25e6 as a number and refuses a repeated key"""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            if key in seen:
                raise yaml.constructor.ConstructorError(
                    None, None, f"repeated key {key}", key_node.start_mark
                )
            seen.add(key)
        return super().construct_mapping(node, deep=deep)


# PyYAML follows YAML 1.1, which reads 25e6 and 1e-12 as strings.
# Resolve these exponent forms as floats so that a plain SI value is a number.
_Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)[eE][-+]?[0-9]+$"),
    list("-+0123456789."),
)


def _key_at(text, line):
    """Return the dotted key written on a line or the nearest one above it"""
    pattern = re.compile(r"^(\s*)([A-Za-z_][\w]*)\s*:")
    lines = text.splitlines()[: line + 1]
    path = []
    indent = None
    for raw in reversed(lines):
        match = pattern.match(raw)
        if not match:
            continue
        depth = len(match.group(1))
        if indent is None or depth < indent:
            path.insert(0, match.group(2))
            indent = depth
        if depth == 0:
            break
    return ".".join(path)


def _parse(path):
    # Read the file
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpecError(None, f"{path}: cannot read the spec ({error.strerror})") from None

    # Parse the YAML, naming the key nearest to the fault
    try:
        return yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "context_mark", None) or getattr(error, "problem_mark", None)
        problem = getattr(error, "problem", None) or str(error)
        if mark is None:
            raise SpecError(None, f"{path}: unreadable YAML ({problem})") from None
        key = _key_at(text, mark.line) or None
        raise SpecError(key, f"unreadable YAML in {path} line {mark.line + 1} ({problem})") from None


def _sections():
    return {key.rsplit(".", 1)[0] for key in RULES if "." in key}


def _check_keys(data, prefix=""):
    """Stop on a key that no rule knows and on a section that is no mapping"""
    if not isinstance(data, dict):
        if not prefix:
            raise SpecError(None, "the spec must be a mapping of keys")
        raise SpecError(prefix.rstrip("."), "must be a mapping of keys")
    for name, value in data.items():
        key = f"{prefix}{name}"
        if key in RULES:
            continue
        if key in _sections():
            _check_keys(value, f"{key}.")
            continue
        raise SpecError(key, "unknown key")


def _value(data, key):
    for part in key.split("."):
        if not isinstance(data, dict) or part not in data:
            raise SpecError(key, "missing key")
        data = data[part]
    return data


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check_value(key, value):
    """Return the value of one key after checking its type and range"""
    rule = RULES[key]
    limits = f"{rule.low:g} to {rule.high:g} {rule.unit}"

    # Check the type
    if rule.kind == "window":
        if not isinstance(value, list) or len(value) != 2 or not all(map(_is_number, value)):
            raise SpecError(key, f"must be a list of two numbers [low, high] in {rule.unit}, not {value!r}")
        values = [float(item) for item in value]
    elif rule.kind == "integer":
        if not isinstance(value, int) or isinstance(value, bool):
            raise SpecError(key, f"must be a whole number, not {value!r}")
        values = [value]
    else:
        if not _is_number(value):
            raise SpecError(key, f"must be a number in {rule.unit}, not {value!r}")
        values = [float(value)]

    # Check the range, which also refuses nan
    for item in values:
        if not rule.low <= item <= rule.high:
            raise SpecError(key, f"{item:g} {rule.unit} is outside {limits}")
    if rule.kind == "window":
        if not values[0] < values[1]:
            raise SpecError(key, f"the low end {values[0]:g} must be below the high end {values[1]:g}")
        return tuple(values)
    return values[0]


def load(path):
    """Read a stage spec and return it validated and frozen"""
    data = _parse(path)
    if data is None:
        data = {}
    _check_keys(data)
    values = {key: _check_value(key, _value(data, key)) for key in RULES}
    return Spec(
        stage=Stage(
            cs=values["stage.cs"],
            cf=values["stage.cf"],
            cload=values["stage.cload"],
            fs=values["stage.fs"],
            bits=values["stage.bits"],
        ),
        supply=Supply(vdd=values["supply.vdd"]),
        temperature=values["temperature"],
    )


def _format(key, value):
    unit = RULES[key].unit
    if isinstance(value, tuple):
        return f"{value[0]:g} to {value[1]:g} {unit}"
    return f"{value:g} {unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skimdacsizer.spec", description="Check a stage spec")
    parser.add_argument("spec", help="YAML stage spec")
    arguments = parser.parse_args(argv)

    try:
        spec = load(arguments.spec)
    except SpecError as error:
        print(f"spec error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.spec}: valid")
    width = max(len(key) for key in RULES)
    for key, value in spec.items():
        print(f"  {key:<{width}}  {_format(key, value):<18}  {RULES[key].meaning}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
