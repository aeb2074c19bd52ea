# skimdacsizer

skimdacsizer turns the settling budget of a 1.5-bit pipelined-ADC MDAC stage into a sized, laid-out, fully differential OTA (cell mdac_ota) on the SKY130 1.8 V devices. You describe the stage in a YAML spec, and the tool derives the OTA's gain, bandwidth and slew requirements, sizes its devices and writes a SPICE netlist and a GDS. The OTA has a telescopic-cascode first stage, a common-source second stage, current-buffer Miller compensation and a switched-capacitor CMFB on each stage.

## Requirements

The following must be installed before you start:

- ngspice, Magic, Netgen, KLayout and OpenVAF on your PATH
- the SKY130 kit (sky130A) under $PDK_ROOT
- Python 3.11 as `python3`, with its venv module
- the sign-off command `signoff`, which the project needs and does not contain

The Python packages are pinned in requirements.txt (installed in .venv) and requirements-hdl21.txt (installed in .venv-hdl21). Only a last line of SIGNOFF PASS from `signoff run signoff/mdac_ota.toml` means that the block is signed off.

## Getting started

On a fresh machine you run two commands from the repository root:

```
make
make test
```

`make` runs the main job on specs/mdac_stage.yaml. For now it writes the netlist (build/netlist/mdac_ota.spice) and the GDS (build/gds/mdac_ota.gds). `make test` runs the unit tests and then `signoff run signoff/mdac_ota.toml`.

## The spec

Every key of the spec is required, and every value is in SI units.

| key | value in specs/mdac_stage.yaml | meaning |
|---|---|---|
| stage.cs, stage.cf | 0.5e-12 | sampling and feedback capacitors, each half of the differential stage |
| stage.cload | 1.0e-12 | load on each output |
| stage.fs | 25e6 | clock rate |
| stage.bits | 11 | stage resolution |
| supply.vdd | [1.62, 1.98] | supply window |
| temperature | [-40, 125] | junction temperature window |

A missing key, an unknown key, unreadable YAML, a wrong type or a value outside its range stops the tool with a message that names the key (for example stage.fs), and nothing is written. The allowed range of each key is defined in skimdacsizer/spec.py. You can check a spec on its own with `.venv/bin/python -m skimdacsizer.spec specs/mdac_stage.yaml`, which prints the validated values.

## Netlist and layout

The devices, nets and guard-ring groups of the OTA are described once in skimdacsizer/circuits. The netlist is written by Hdl21 (in .venv-hdl21) from this description, and the layout generator reads the same description, so a change of connectivity reaches the schematic and the layout together. Both are built from the committed sizes in design/mdac_ota.params.json.

## Open items

signoff/pending lists what is not met or not built yet, one row per item. Sign-off still runs and prints these rows, and its verdict is SIGNOFF OPEN while everything that fails is on the list. A row is removed once its item is met, and a missed item then fails the run.

## Repository

| folder | contents |
|---|---|
| skimdacsizer | the Python package (spec loader, circuit description, netlister, layout generator) |
| specs | stage specs in YAML |
| design | the committed sizes of mdac_ota |
| benches | ngspice testbenches that sign-off runs |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests/cases | inputs that the project writes for the unit tests |
| tests/fixtures | fixed data that the unit tests read |
| tests/faults | fault patches that sign-off plants to show that its checks fail |
| doc | design review, datasheet and results |

CI runs .ci/run from a fresh clone. It checks the tools, creates both Python environments and runs `make` and `make test`.

## Results

Results are collected in doc/.
