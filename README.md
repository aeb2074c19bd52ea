# skimdacsizer

skimdacsizer turns the settling budget of a 1.5-bit pipelined-ADC MDAC stage into a sized, laid-out, fully differential OTA (cell mdac_ota) on the SKY130 1.8 V devices. You describe the stage in a YAML spec, and the tool writes a SPICE netlist and a GDS of the OTA, which `signoff` then checks after extraction over the five process corners, -40 to 125 C and 1.62 to 1.98 V. The OTA has a pfet-input telescopic-cascode first stage, a pfet common-source second stage, current-buffer Miller compensation and a switched-capacitor CMFB on each stage.

The sizes in design/mdac_ota.params.json are a first cut, worked out by hand from the budget with short ngspice runs. The budget layer, the gm/ID tables and the sizer that will derive them from the spec are not built yet (see signoff/pending).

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

The figures below come from `signoff run signoff/mdac_ota.toml` on the extracted netlist (parasitics "rc") of the committed sizes, with signoff 1.6c at the commit that last changed this table.

| row | limit | worst figure | where |
|---|---|---|---|
| dc_gain | at least 70 dB | 77.0 dB (30 points, up to 94.8 dB) | sf, -40 C, 1.62 V |
| supply_current | at most 2 mA | 0.836 mA (5 corners, from 0.808 mA) | fs, 27 C, 1.8 V |
| area (stretch) | at most 20000 um2 | 7562 um2 (160.7 x 47.1 um) | bounding box |

DRC (KLayout deck and Magic full rules), LVS and RC extraction pass. The rows phase_margin, settling, swing and cm_error have no bench yet and stay in signoff/pending, so the verdict is SIGNOFF OPEN.

The runs that the design review asked for are in doc/review, each made by its make target (`make review` runs all four on the schematic), and doc/design_review.rst lists every finding with the test or run that covers it. The known misses are listed there. The main one is the second-stage CMFB switch that must pass an output at vocm + 0.35 V, which cannot conduct at fs, -40 C, 1.62 V.
