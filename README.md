# skimdacsizer

skimdacsizer turns the settling budget of a 1.5-bit pipelined-ADC MDAC stage into a sized, laid-out, fully differential OTA (cell mdac_ota) on the SKY130 1.8 V devices. You describe the stage in a YAML spec, and the tool writes a SPICE netlist and a GDS of the OTA, which `signoff` then checks after extraction over the five process corners, -40 to 125 C and 1.62 to 1.98 V. The OTA has a pfet-input telescopic-cascode first stage, a pfet common-source second stage, current-buffer Miller compensation and a switched-capacitor CMFB on each stage. While phi1 is high, when the MDAC samples and the OTA runs open-loop, a complementary switch shorts the first-stage outputs g2p and g2n, so that the kick that a changed input gives the summing nodes at each sample does not drive the outputs to the rails. The second stage then has no differential drive, and its outputs decay from the last residue towards each other through their own conductance (to about half of it by the end of sampling: 0.33 and 0.36 V of 0.7 V on the schematic at ff and tt, 125 C, 1.98 V).

Each CMFB has two pairs of refresh capacitors that take turns, one pair across the sense capacitors in phi1 and the other in phi2, so that the common mode is held alike at the end of either phase. The second-stage CMFB refers its refresh capacitors to vocm and to vlr, the gate of a replica load that sinks the current of two replica drivers on g2p and g2n. vlr is therefore the gate voltage that the output loads need at the present first-stage output. The switches that join a refresh plate to outp or outn are complementary, an nfet in parallel with a pfet in its own n-well tied to that output, with phi1b and phi2b made by clock inverters inside the cell, so that they pass every output level of the specified swing. Drive vocm at 0.6 V. The output stage and the second-stage CMFB switches are sized for that level, and with vocm at 0.9 V the OTA does not start at ss, -40 C and 1.62 V.

The sizes in design/mdac_ota.params.json are the sizer's: it reads the spec, the gm/ID and switch tables, the budget layer and the wiring of the last extraction, and writes every size on its grid (see Sizing). The hand first cut that the sizer starts from is kept in design/mdac_ota.first_cut.json. The refinement loop that will correct the sizer with extracted runs at the worst points is not built yet (see signoff/pending).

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

`make` runs the main job on specs/mdac_stage.yaml. It runs the sizer (build/sizing/mdac_ota.params.json) and writes the netlist (build/netlist/mdac_ota.spice) and the GDS (build/gds/mdac_ota.gds) from the committed sizes. `make test` runs the unit tests and then `signoff run signoff/mdac_ota.toml`.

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

## gm/ID tables

The budget layer and the sizer read the devices through gm/ID tables. `make tables` writes them into tests/cases/gmid, one CSV file for each device, corner, temperature and length, from DC sweeps in ngspice on the kit's combined models, which are the models that sign-off loads. Each ngspice run covers one corner and temperature, with every device and length of the set in it, on one thread and in its own run folder, and the runs share the cores. Every file says in its header that it is generated and names its generator, so regenerate a table rather than edit it.

| grid | values |
|---|---|
| devices | nfet_01v8 and pfet_01v8, each with its bulk on its source |
| corners | tt, ss, ff, sf and fs |
| temperatures | -40, 27 and 125 C |
| lengths | 0.15, 0.3, 0.5, 1 and 2 um |
| device | two fingers of 4 um, with the drain and source areas of the netlist |
| gm/ID | 3 to 25 /V in steps of 0.5 (45 values) |
| abs(VDS) | 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.4 and 1.8 V |
| gate sweep | 0 to 1.8 V in 5 mV steps, mapped onto the gm/ID grid |

The 150 tables hold 94,435 rows in 4.82 MB (4,819,032 bytes). `make tables` took 22.7 s on the eight cores of the development machine and 56 CPU s in all, in its last run before the commit that made the tables.

| column | unit | meaning |
|---|---|---|
| gm_id, vds | 1/V, V | the row's place on the grid, at the terminals (magnitudes for the pfet) |
| vgs | V | gate-source voltage |
| id_w | uA/um | drain current per width |
| gm_gds | V/V | intrinsic gain |
| vdsat | V | the model's saturation voltage |
| cgg_w | fF/um | gate capacitance with the overlaps, other terminals held |
| cgd_w | fF/um | gate-drain capacitance with the overlap |
| cdd_w | fF/um | drain capacitance with the overlap and the drain junction |

gm/ID is the slope of the log of the drain current along the gate sweep, so it holds the series resistance of the source and drain as the netlist's devices have it. The model's own gm is taken behind that resistance, and in a one-off run it overstated gm/ID by 6.2 % (nfet, ss, -40 C, 0.15 um, gm/ID 8, 0.15 V). gm/gds is the model's ratio, which the series resistance leaves unchanged.

A row is absent where the device cannot reach its gm/ID with the gate between 0 and 1.8 V. The pfet at 0.15 um and 125 C, for instance, reaches at most 11 to 19 /V, depending on the corner and the drain voltage. The pfet models also have a shelf in moderate inversion, where gm/ID rises again as the gate voltage grows, by up to 1.1 /V at 0.3 um and more and 2.1 /V at 0.15 um (the shelf line in each table's header). A grid value on the shelf takes the lowest gate voltage at which gm/ID falls to it. The nfet tables have no shelf.

You read the tables through skimdacsizer.tables:

```python
from skimdacsizer.tables import Tables

tables = Tables("tests/cases/gmid")
pair = tables.table("pfet_01v8", "ss", -40, 0.3)
pair.value("gm_gds", 14, 0.35)          # gm/ID 14 /V at abs(VDS) 0.35 V
worst = tables.worst("gm_gds", "pfet_01v8", 0.3, [("ss", -40), ("ff", 125)], 14, 0.35, "least")
```

A value is interpolated linearly in gm/ID and on a shape-preserving cubic (PCHIP) along abs(VDS), with id_w and gm_gds on a log scale. A query outside the table, a length, corner or temperature that is not in the set, a missing file, a garbled row or a missing column raises TableError with its reason. A length is never interpolated, because the kit's model bins change at 0.18, 0.25, 0.5, 1 and 2 um. The kit also bins by finger width. At the pair's bias (pfet, tt, 27 C, 0.3 um, gm/ID 14, 0.6 V), 5 um fingers carry 6.0 % less current per width than 4 um fingers and 8.8 % less gm/gds, so a group sized from the tables is drawn with 4 um fingers. `worst` returns the least or greatest value over a list of corners and temperatures, with the point that gave it.

The tables hold no body effect. The cascodes and the switches, whose sources sit away from their bulk, therefore have larger threshold voltages than their tables show.

`make review-tables` applies the table's gate voltage to a single device at 50 points off the gm/ID grid, the drain grid or both, and compares every column with the direct simulation (doc/review/tables.md). 48 of them lie inside their tables. In that run, for lengths of 0.3 um and more, every column came within 1.4 % of the direct simulation. At 0.15 um the errors reached 7.7 % of cgd_w (pfet, sf, -40 C, 1.2 V), and 3.5 % of gm/ID and 15 % of vdsat beside the pfet's shelf at fs and 125 C. The unit tests regenerate the pfet table at tt, 27 C and 0.3 um and compare it with its committed copy, and hold the interpolated point at gm/ID 14 of two tables to the direct simulation within 2 %.

## Switch tables

The budget checks every CMFB switch from tables of on-resistance. `make switch-tables` writes them into tests/cases/switch, one CSV file for each corner, temperature and supply of the specification (30 files, 326 kB), from 15 ngspice runs that take about 2 s on eight cores. Each row holds a level from 0 V to the supply in 20 mV steps and the on-resistance times the finger width (Ohm um) of an nfet_01v8 with its gate at vdd and its body at vss, and of a pfet_01v8 with its gate at 0 V and its body at the level, both with L = 0.15 um, both ends at the level and finger widths of 0.5, 0.75, 1, 2, 4, 7 and 14 um. The on-resistance is 1 mV over the change of drain current when the drain is raised 1 mV above the level, so the gmin of ngspice does not count as conduction.

The kit bins the models by width, and narrow switches are much worse per width than wide ones (at fs, -40 C, 1.62 V and 0.70 V, 46 kOhm um at 0.75 um against 18 kOhm um at 2 um), so a width that is not in the table is refused. You read the tables through `SwitchTables("tests/cases/switch").resistance(device, corner, temperature, vdd, level, width, fingers)`, which interpolates the log of the resistance linearly in level, and `complementary(...)` for an nfet in parallel with a pfet.

## Budget

`make budget` turns specs/mdac_stage.yaml into what the OTA must reach at each of the 30 points, judges the committed sizes of design/mdac_ota.params.json against it, and writes doc/budget.md. It runs the levels bench (benches/levels.sp) on the schematic at the 30 points and at tt, 27 C, 1.8 V to get each biased device's current and drain voltage and each switched node's level, and the ac bench at tt, 27 C, 1.8 V for a comparison with the model. It takes about a minute.

The relations are those of a flip-around stage in its hold phase:

| figure | relation |
|---|---|
| feedback factor | beta = Cf / (Cs + Cf + Cin), Cin the pair's gate capacitance from the gm/ID tables |
| load | Ceff = CL + Cf (Cs + Cin) / (Cs + Cf + Cin) + Cout, Cout the output devices, the second-stage CMFB capacitors and the extracted wiring of doc/review/parasitics.md |
| DC gain | 1 / (A beta) < 2^-N, so A > 2^N / beta |
| single-pole Gm (the paper's appendix) | Gm = Ceff / beta * ln(1 / eps) / t, with eps = 0.1 % and t = 15 ns |
| settling of a two-pole loop | from its step response, 8.35, 7.39, 5.29 and 4.00 time constants of 1 / (beta 2 pi fu) at 60, 65, 70 and 75 deg |
| slewing | Itail / 2Cc for the first stage and I2 / (Ceff + Cc) for the second, over half the 1 V differential step on each output |
| MIM capacitors | the kit's cap_mim_m3_1 model, C = Ca (w + dw) (l + dw), with cap_high at ss and cap_low at ff as sign-off loads them |
| headroom | gm/gds at the device's drain voltage at least half its flat value |
| switches | on-resistance times the capacitance charged within a tenth of the 20 ns clock phase |

The first cut is judged with a small-signal model of one half of the OTA. Its nodes are the summing node, the pair's drain, the first-stage output, the nfet cascode's source and the output. Each device takes its gm, gds and capacitances from the gm/ID tables at the current density and drain voltage of the operating point. The model gives the DC gain, the unity-gain frequency, the loop crossover and the phase and gain margins with the MDAC's capacitors, and the step response of the hold. The output slews until the linear response asks for no more than the slew rate and then follows it. In the model's unit tests an ngspice run of the same linear circuit gave the same crossover (135.63 MHz), phase margin (67.10 deg) and settling time (11.606 against 11.607 ns), and the DC gain equals its closed form.

The tables carry no plateau of gm/gds: it keeps rising with the drain voltage through channel-length modulation and DIBL. The flat value is therefore taken at the knee, the lowest drain voltage at which gm/gds rises no faster than the drain voltage itself (d ln(gm/gds) / d ln(VDS) at most 1, on a 5 mV scan). The output devices are also judged with the output at vocm plus and minus 0.35 V. The level shifters MB5 and MB9 run in triode on purpose and are not judged, and a device below the tables' 50 mV drain grid fails as triode. Every switch is read at its own finger width and its net's level, and a complementary output switch at its worst level over the swing.

In the budget run that doc/budget.md records (on the sizes committed before the pinning; it was not made again for the pinned sizes), the budget at tt, 27 C, 1.8 V is beta = 0.401, Ceff = 1.96 pF and a DC gain of 74.2 dB, and the OTA needs a unity-gain frequency of 141 to 187 MHz for a phase margin of 75 to 70 deg. The plan's first cut assumed Cin = 0.15 pF and Ceff = 1.43 pF, and the sized pair has 0.247 pF. The model puts the committed sizes' settling at 7.9 to 13.2 ns (the longest at ss, 125 C, 1.62 V), with a phase margin of at least 73.2 deg (ff, -40 C, 1.62 V), a gain margin of at least 12.3 dB and a DC gain of at least 85.5 dB (fs, 125 C, 1.98 V). Every device holds its headroom at every point except MB11, the sink of the cascode level shifter, which runs in triode at 26 points (see Sizing), and every switch meets a tenth of the phase. The sign-off benches, not the budget, decide the specification's rows. The budget reads the wiring of doc/review/parasitics.md, the first cut's extraction, where the sizer reads the later extraction of design/mdac_ota.wiring.json, so at ff, -40 C, 1.62 V its phase margin is 2.4 deg above the sizer's 70.8 deg.

Set up like the ac bench (open loop, 1.25 pF on each output, no wiring), the model gives 92.28 dB, 485.3 MHz and 27.1 deg of open-loop phase margin at tt, 27 C, 1.8 V, against the bench's 92.59 dB, 463.1 MHz and 33.7 deg on the schematic. The model's phase margin is counted from the phase at DC, as the bench counts it from 10 Hz. An earlier version counted it from the phase at the sweep's first point, 1 kHz, which already lay some degrees past the first-stage pole.

The budget's modules are skimdacsizer.budget (relations, points, MIM, step response), skimdacsizer.budget.model (the half circuit), skimdacsizer.budget.checks (headroom and switches) and skimdacsizer.budget.design (the first cut at one point). A missing or garbled spec, limits file, table or levels run raises an error that names it, and nothing is written.

## Sizing

`make build/sizing/mdac_ota.params.json` runs the sizer, which turns specs/mdac_stage.yaml into the sizes of every device and writes them to build/sizing/mdac_ota.params.json. design/mdac_ota.params.json is a committed copy of that file, and the [[rebuilt]] entry of signoff/mdac_ota.toml fails sign-off when the two differ, so a hand edit of a committed size is caught. `make size` runs the sizer and then writes doc/sizing.md, which puts the sizer's figures beside the ac, loopgain and cmfb benches on the sized schematic and extracted netlist at seven points. `make` runs the sizer before it builds the netlist and the layout, and CI runs it as a step of its own.

The sizer picks, for every device group, a length from the table set (0.3, 0.5, 1 or 2 um) and a gm/ID, and it picks the first- and second-stage branch currents and Cc. The groups are the pair, both cascodes, the first-stage loads with every mirror of ibias, the second-stage drivers with their replicas, the second-stage loads with their replica, and the tail with its diode and the casn source. The level shifters casn_diode and cascode_replica keep their lengths and take a gm/ID of their own. Each mirror family shares one finger width and length, and its branches carry whole fingers of the reference's current, so the first stage moves in steps of 2.5 uA and the second in steps of 10 uA. The switches take the least gate area of the switch tables' finger widths whose on-resistance meets a tenth of the clock phase at every point, and the second stage's nfet and the output pfet are chosen together. level_resistor, cascode_setter, the clock inverters and the CMFB's sense and refresh capacitors keep the first cut's sizes, and a rule for them is still to come (signoff/pending).

| constraint | held to | at |
|---|---|---|
| DC gain | 2^N / beta (73 dB at the stage's beta), plus 0.5 dB | 30 points |
| loop phase margin | 70 deg, plus 1 deg | 30 points |
| loop gain margin | 10 dB, plus 0.5 dB | 30 points |
| settling of a 0.5 V step on each output, slewing and the two-stage step response | 15 ns at 25 MS/s, scaled with the clock's hold time, less 0.3 ns | 30 points |
| headroom of every biased device, and of the output devices at vocm plus and minus 0.35 V | half the flat gm/gds, plus 0.03 | 30 points |
| supply current | 2 mA | tt, 27 C, 1.8 V |
| reference finger widths | 0.42 to 8 um | |

The aims of 73 dB, 70 deg and 10 dB are the plan's, and the limits of the specification stay 70 dB and 60 deg. The sizer's own guards (the "plus" column) keep the sizes on the grid above the aims, and the final check holds the aims without them. MB11, the sink of the cascode level shifter, is judged and reported but not held: with its headroom held the least margin stayed at -0.37 at sf, -40 C, 1.62 V, because vcasp, the pair's drain and the tail share 1.62 V less two pfet VSG near 1.1 V there.

Each figure comes from the budget's small-signal half circuit with the devices' gm, gds and capacitances from the gm/ID tables, and every MIM capacitor scaled to the point's capacitor corner. The outputs, the first-stage outputs and the compensation nodes carry the wiring of the last extraction from design/mdac_ota.wiring.json, scaled by the square root of the change of the width of the devices on each net. `make wiring` writes that file from the extracted netlist of the committed sizes. The levels come from the schematic: each round builds the round's netlist, runs the levels bench at the 30 points and at tt, 27 C, 1.8 V, and takes each device's current ratio and each node level from it. Between rounds a level of the stack moves by the change of the gate-source voltages beneath it, read from the tables. The first round starts from the hand first cut of design/mdac_ota.first_cut.json and tries the table lengths next to each group's. A round that gives the sizes on the grid that it started from ends the sizer, and after four rounds the last sizes are checked once more at their own operating points.

SciPy's SLSQP minimises the supply current at tt, 27 C, 1.8 V plus 2e-5 mA per um2 of gate and plate area. It works at the points where a constraint is within 0.15 of its least margin and adds any point that the result misses. A start that misses a constraint is first moved to where the least margin is greatest. The gradient is taken by forward differences of 0.005 in scaled units, each step in a worker of its own with `-j`. Every numerical library runs on one thread and nothing is drawn at random, so two runs give the same file on any number of cores. Each gm/ID table keeps up to 20,000 of the values it has interpolated and gives a value read again from that store; on the machine of the equalizer change the sizer then wrote the same file in 512 s against 893 s (`-j 2`). The file would still depend on the host's CPU, because numpy picks its SIMD paths and OpenBLAS its kernels by the CPU, and a change in the last bit of one evaluation moves SLSQP to other sizes: on one machine the unpinned sizer wrote 0.982 mA at tt, 27 C, 1.8 V and on another 1.196 mA. The sizer therefore pins both before numpy loads, numpy to its X86_V3 (AVX2) paths with NPY_DISABLE_CPU_FEATURES and OpenBLAS to its Haswell kernels with OPENBLAS_CORETYPE, and replaces any setting of these from outside. It prints the paths and kernels it runs with and stops, writing nothing, when they are not the pinned ones: when numpy was loaded before the sizer, or on a host without AVX2. The first-stage equalizer is off in the hold phase, where the sizer reads every figure, and the sizer models the OTA without it: its rounds' netlists leave it out (`skimdacsizer.netlist --leave-out`), and so does the objective's area (OUTSIDE_MODEL in skimdacsizer/sizing). With it in the levels netlists, its off-state leakage moved MT's current at tt, 125 C, 1.62 V in the sixth digit and the optimiser ended at other sizes, which held the alternating common mode of the cmfb bench at +70 and -36 mV at ff, 27 C, 1.98 V after 30 periods on the extracted netlist. A device that the wiring file has no size for is left out of the wiring scaling.

While it runs the sizer prints each round, every hundredth evaluation with its worst constraint, point and margin, and each length tried. A spec that no sizes meet ends with the constraint that binds and its point (at 250 MS/s: settling at tt, 27 C, 1.8 V), and nothing is written. A spec key that is missing or out of range, a missing table folder or a garbled wiring file stops it before the first round.

The committed sizes are the pinned sizer's file, written on the machine of the pinning change (four rounds and the final check, 1.196 mA at tt, 27 C, 1.8 V, 2259 um2 of gate and plate area with the equalizer, 704 s with `-j 4`), and the same as the unpinned sizer writes there. The sizes that they replace, 0.982 mA, were written unpinned on a host of another kind, and no host that CI has run on since wrote them again. Against those sizes the pinned ones have wider second-stage devices (driver 44 fingers of 1.645 um, load2 88 of 4.015 um), a cascode_p of 34 fingers against 19 and a switch1 of 0.75 um against 1 um, and they meet the specification worse after extraction (see Results). design/mdac_ota.wiring.json was written from the extraction of the sizes that it lists, those of commit 1d694b2, and was not written again, since a new wiring file moves the sizer's output. doc/sizing.md was made again for these sizes.

## Netlist and layout

The devices, nets and guard-ring groups of the OTA are described once in skimdacsizer/circuits. The netlist is written by Hdl21 (in .venv-hdl21) from this description, and the layout generator reads the same description, so a change of connectivity reaches the schematic and the layout together. Both are built from the committed sizes in design/mdac_ota.params.json.

The layout has an nfet row, a routing channel of met2 tracks, a pfet row and a row of MIM capacitors. The first stage's nfet group (the current-buffer cascodes and their current sources) sits in the middle of the nfet row, under the compensation capacitors, with one output load on each side and the load replica beside the p-side load, so the compensation nodes cp and cn need only short tracks. The clocks take the tracks next to the nfet row with a vss track above them as a shield. The second-stage CMFB nets follow in an order that the circuit description gives (STACKED in skimdacsizer/circuits/mdac_ota.py): the refresh bottom plates and cmfb2 lie only beside each other and beside nets that hold one level in both phases, and the top plates lie together above them. A refresh bottom plate beside a top plate of the other pair, or beside an output, takes a charge each period in proportion to the residue, and the output common mode then moves with the residue. The other nets share the tracks above.

The supplies reach the devices through two straps that carry the vss and vdd labels: a 4 um met4 strap over the top of the nfet row and a 4 um met5 strap across the pfet row's edge of the channel. Every supply bus of a group has a stub up to its strap about every 10 um along its length. Where other stubs take every column near one of these places, the stub moves further along its bus. A met5 via lands only where no capacitor stub's met4 passes within a met4 space, and every pfet group on vdd keeps at least one such via. The guard rings are closed loops of tap, li1 and met1 with a contact every 2 um, because each contact is a node of the extracted supply net.

## Benches

Every bench is a plain ngspice deck in benches/ that instantiates mdac_ota and prints its figures as "name = number". Sign-off runs them on the extracted netlist.

| bench | figures | method |
|---|---|---|
| ac | gain_db, ugf_mhz, pm_open_deg, idd_ma | open-loop differential AC sweep from 10 Hz to 1 GHz at five points a decade, with bench servos and 1.25 pF on each output, and idd_ma averaged over the first clock period of a clocked transient from the operating point, run only at 1.8 V where supply_current is judged; pm_open_deg is 180 degrees plus the phase at the unity-gain frequency |
| mdac | settle_ns, final_error_pct, step_low_v, step_high_v | flip-around MDAC with bottom-plate sampling (Cs = Cf = 0.5 pF, 1 pF loads), its output precharged to -0.5 V differential in sampling and stepping to +0.5 V in a 40 ns hold |
| loopgain | pm_deg, ugf_loop_mhz, gain_margin_db | the MDAC in its hold phase (Cs and Cf of the stage on closed switches, the next stage's Cs on each output), with Middlebrook's voltage and then current injection between each summing node and its OTA input, swept from 100 Hz to 10 GHz at five points a decade |
| cmfb | cm_error_mv, cm_ratio, cm_kick_mv | clocked flip-around MDAC (Cs = Cf = 0.5 pF, 1 pF loads) holding a residue of +0.7 V and of -0.7 V set by the reference code, and then a residue alternating between the two, set by an input that changes between periods with the reference code at zero |

The stage's capacitors, load and clock come from specs/mdac_stage.yaml through build/stage/mdac_stage.inc, which `make netlist` writes (python -m skimdacsizer.stage), so a bench never types them. The benches share their harness: benches/harness.inc holds the supplies, the hold-phase clocks, the CMFB servos and the instance of mdac_ota, benches/hold_servo.inc adds the open-loop inputs with their differential servo and the hold-phase load (CL plus Cs in series with Cf), and benches/op_checks.inc solves the operating point and runs the checks below, which the ac and loopgain benches both apply.

The cmfb bench runs three cases: a residue of +0.7 V and of -0.7 V set by the reference code with a constant input, and a residue that alternates between them, set by a differential input of -0.35 and +0.35 V that changes in the middle of each hold, with the reference code at zero, so that each sample moves the bottom plates by 0.7 V as a busy input does. Each case starts late in a hold, 2.5 ns before phase 2 falls, from a DC solution: a differential servo on the summing nodes sets the residue and servos drive each CMFB control node to the DC charge balance of its loop (where its sense capacitors carry the refresh voltage), all released after 10 ps. The clocked MDAC's CMFB loops converge by about 0.85 a period, and the periodic state of either loop lies millivolts from that DC balance, so the start form of the bench also runs the schematic for eight periods from the same DC solution and measures how far each control node lies from the balance late in the last hold (cmfb1_shift and cmfb2_shift). The run on the extracted netlist starts with its servos moved by those shifts. The constant cases run three periods and the alternating case ten, with the trapezoidal rule at steps of at most 1 ns. The common mode at the end of each phase is extrapolated geometrically from the last three periods of a constant case, and from the last three holds (and sampling phases) of each residue of the alternating case, two periods apart. cm_error_mv is the largest distance between the output common mode and vocm over the last 2 ns of either phase, with that extrapolation added. The pseudo-transient fallback of ngspice's operating point is deselected, so the start is always a DC solution. The residue servo is held within 0.3 V, since unbounded it gave a second DC solution with the inputs far below vss. The bench prints no figure when an operating point fails or a start is more than 50 mV off its residue, 100 mV off vocm, or has its inputs more than 10 mV apart or 10 mV from vcmi (then it runs no transient), when the ratio of any sequence is still 0.9 or more after one rerun of its case with four times its periods (slow_ratio and rerun_factor; the rerun's figures stand for the case), when the residue at the end of the last hold is more than 50 mV off, or when an output leaves the swing by 0.3 V. When the end-of-phase common mode moves by less than 1 mV from one read period to the next, no ratio can be read, and the figure then includes the drift that a ratio of 0.9 would still add. cm_kick_mv is the largest step of the common mode over the first 4 ns of a phase. With `--at long=1` the bench adds zero residue, a 100 mV step on vocm (cm_step_ratio) and a 4 us run at +0.7 V (cm_long_check_mv, the distance between its end and the extrapolation of the short form), which `make cmfb-long` runs on the extracted netlist at tt, 27 C, 1.8 V. With `--at trace=1` it traces the last hold, which `make review-hold` reads.

The ac and loopgain benches give no figure when, at their operating point, the outputs are more than 10 mV apart, the output common mode is more than 10 mV from vocm, vcmi lies outside 0.1 V to vdd - 0.8 V, or the tail's VSD lies outside 0.15 to 0.45 V. Over the 30 points the schematic puts vcmi between 0.19 and 1.02 V and the tail's VSD between 0.19 and 0.29 V.

### Loop gain

The loopgain bench closes the loop of the MDAC in its hold phase. Each summing node carries Cs to the reference and Cf to the opposite output, each through an nfet switch whose gate is held at vdd above its lower terminal (benches/boot_switch.inc, standing for a bootstrapped switch), so the switches enter as their on-resistance at the point. The open top-plate reset switch adds its junction to the summing node, and each output carries the next stage's 1 pF. The summing nodes take their DC level from vcmi, and the output difference is nulled, by servos behind 1 GH, which are open over the sweep. Both CMFB control nodes are set by the ac bench's servos, so the output common mode sits at vocm at DC.

The probe (benches/middlebrook.inc) lies between each summing node and its OTA input. A differential voltage is injected first, which gives Tv, the returned difference over the injected one at the OTA inputs. The injection then moves to differential current sources on the OTA side, which gives Ti, the current into the summing-node side over the current into the OTA side. The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). ugf_loop_mhz is its first unity crossing and pm_deg is 180 degrees plus its phase there, both interpolated in log frequency between the sweep points. gain_margin_db is read where the phase first reaches -180 degrees. The bench gives no figure when the loop's gain at 100 Hz is not above 40 dB, when its phase there is more than 90 degrees from zero (the feedback is then not negative), when it has no unity crossing below 10 GHz, or when the operating-point checks fail. pm_voltage_deg, the margin of Tv alone, is printed for information and gates nothing, because it reads high by about Cin / (Cs + Cf) of the loop (10.8 to 14.4 degrees for the sized pair's 250 fF in the two-core CI run of commit 97969a3). tests/test_loopgain.py runs the probe on a differential loop of known gain, poles and feedback factor (tests/cases/loopgain/loop.inc) and compares it with the closed form. `--at cin_added=50f` adds capacitance at each OTA input.

### MDAC settling

benches/mdac.sp is the MDAC of the stage around the OTA, with the specified capacitors as ideal bench elements. Every switch that carries the signal, a reference or the precharge is an nfet whose gate is held at vdd above its lower terminal (benches/boot_switch.inc), standing for a bootstrapped switch, and the top-plate reset to vcmi is a plain 4 um nfet that opens one clock edge (0.5 ns) before the bottom-plate switches. Each period of the 25 MHz clock starts in a 1 ns gap, samples for 18 ns and holds for 18 ns. The measured period samples once and then holds for 40 ns.

The stage's input sits at the sub-ADC's threshold, vref/4 with vref = 1 V differential, where the decision D changes between 1 and 0 and the residue 2 vin - D vref between -0.5 V and +0.5 V. The periods before the measured one alternate the two decisions, and the measured one holds with D = 0, so its output steps from -0.5 V to +0.5 V. During sampling, switches of 100 um hold the outputs at the precharge level, which stands for the next release's precharge buffer and is the level where the hold before left them. You can leave outp and outn free during sampling, short them with an equalizing switch or precharge them. The first-stage equalizer holds g2p and g2n together while phi1 is high, so a switch that moves the outputs no longer drives the open-loop first stage to its rails, as it did before the equalizer (Design review findings, section Building the MDAC bench). In copies of the cmfb bench on the schematic, a 10 um equalizing switch across the outputs with the alternating input, or 10 um switches that moved each output by 0.5 V to a precharge level with a constant +0.7 V residue, kept the supply current at 0.92 to 1.06 mA and every node at least 0.14 V from a rail. These runs covered the five corners at 27 C and 1.8 V and ss, -40 C, 1.62 V, ff, 125 C, 1.98 V and fs, 125 C, 1.98 V. The bench's cm_error then reached 20.1 mV with the equalizing switch and 17.7 mV with the precharge, both at ff, 125 C, 1.98 V. These runs used the schematic only, so an output switch or a precharge buffer must still be checked on the extracted netlist. The copies are not committed.

settle_ns is the time from the start of phase 2's rising edge until the output difference stays within 1 mV of its final value, the mean of the hold's last 2 ns, read as the last downward crossing of the 1 mV error band (benches/settling.inc). final_error_pct is the final value's distance from +0.5 V in percent of the step, and step_low_v and step_high_v are the two ends of the step. The bench prints no figure when the output difference moves by more than 0.1 mV over the last 10 ns of the hold, when an output at either end of the step lies more than 0.35 V from vocm, when the precharged difference at the end of sampling is more than 5 mV from -0.5 V, or when the step is more than 20 mV from 1 V. The transient uses the trapezoidal rule: Gear integration at the bench's largest step of 0.5 ns read a 1.5 ns pole's settling 3.9 % short and the extracted MDAC at tt, 27 C, 1.62 V 0.43 ns short of the figure with 0.1 ns steps, where the trapezoidal rule read them 0.6 % and 0.01 ns short. tests/test_mdac.py runs the measurement on made-up steps (tests/cases/mdac/step.inc): a single pole gives tau ln(1000) within 1 %, a ringing series RLC the time of its last exit from the band, and each no-figure limit is tried just inside and just past, in both directions. `--at step=-1` and `--at offset_uv=...` set the step and the offset of the short form's run, which the control script used to overwrite with +1 and 0. `--at long=1` adds the opposite step and an input offset moved by plus and minus 3 mV in series with inp, which stands for three sigma of the pair until the offset bench measures it. It prints settle_run1_ns to settle_run3_ns, each only for a run whose set-up is right, and settle_worst_ns when all four are. With -3 mV the open-loop OTA drives its offset against the precharge switches, and the precharge reads 6.4 to 6.8 mV short at fs, -40 C, 1.62 V and ff, 125 C, 1.98 V (doc/design_review.rst, finding 7).

### Start from the schematic's operating point

Solved from nothing, an operating point of the extracted netlist takes several hundred iterations of gmin stepping, and each costs a factorisation of about 3750 equations. Every operating point of the ac, loopgain, cmfb and mdac benches on the extracted netlist therefore starts from the schematic's operating point at the same corner, temperature, supply and sample. skimdacsizer/start.py runs each of these benches for sign-off (the `command` form of signoff/mdac_ota.toml) in three steps:

1. The deck runs on the schematic netlist with `start_form=1`, which solves only its operating points, one for each DC state that the deck visits (each residue code, and the vocm step of the long form), and writes each to start_ops.txt. The cmfb bench also writes, after the line `start: parameters`, the CMFB shifts that it measured on the schematic for the run from each operating point.
2. start.spice is written from them: a `.nodeset` line for each net of the bench and for each net of mdac_ota that the extracted netlist names, with its value chosen by the parameters of the DC state. ngspice evaluates these lines again after `alterparam` and `reset`, so each residue starts from its own solution. Each parameter that the start form measured gets a `.param` line chosen the same way. The file is keyed by bench, corner, temperature, supply and sample, and it is read back and checked against the run before use.
3. The deck runs on the extracted netlist with start.spice included.

The command form was chosen because signoff tells a command the point that it runs (corner, temperature, supply and sample), and a deck alone cannot tell which process corner its models are. In this form signoff takes the printed figures as they are and checks the output for ngspice's errors, but it no longer reads the deck itself, so its checks of a deck's temperature and measure windows do not apply to these two benches (signoff notes this in every run). Nets that only sources or inductors touch are left out of the start, because KLU refuses a `.nodeset` on a net without a conductance and then runs nothing. That refusal, a missing or garbled start, or a start keyed for another point is an error of the run. When the schematic itself has no operating point, or a DC state of the run is missing from the start, the bench prints no figure and says why. Every operating point prints its iteration count, and each run prints op_count, op_iterations_max and its CPU time split into cpu_start_s (the schematic run), cpu_run_s (the extracted run) and cpu_script_s (the script itself). `--at start=0` runs a bench from no start, which `make review-start` uses for its comparison.

The mdac bench's transient starts the same way from the schematic's transient state. The start form runs the schematic up to the instant where the extracted run begins and writes the voltage of every node there to an ASCII raw file (start_tran_N.raw, which start_ops.txt names with its instant), and start.spice gives each net of the start an `.ic` line chosen by the parameters of the state. The extracted run then solves its operating point at that instant with those voltages held and simulates only what it measures, its sources written in the schematic's time from that instant on (the parameter t0). The run begins 4 ns into the measured period's sampling phase and simulates 56.5 ns. That instant lies where every capacitor plate is on a closed switch: in a non-overlap gap the refresh capacitors of the CMFBs float, their plates take their level from their parasitic capacitances, and the schematic's levels there are not the extracted netlist's (up to 240 mV apart at tt, 27 C, 1.62 V). A transient state that ends at another instant than the one it names, a missing or garbled raw file, or a start without the run's transient state is an error.

The ac bench's clocked transient does not take this start, although the plan asked for it, because idd_ma depends on the CMFB state that the start carries over. Built and run that way on the extracted netlist (commit 235edc5, 10 ns into phase 2 for one period), idd_ma read 1.110 mA at sf and 0.942 mA at fs, 27 C, 1.8 V, where six periods from the extracted operating point approach 1.006 and 1.029 mA. The transient therefore runs one period from the run's own operating point, whose CMFB control nodes the servos hold at their DC charge balance, and reads 0.988 and 1.003 mA there (1.8 and 2.5 % low) at the same cost. Its second period from the operating point, which the bench used to average over an 80 ns run, read 0.996 and 1.016 mA. These runs were copies of the extracted run decks with the averages of seven periods added, not committed.

The transient start carries the schematic's CMFB state into the extracted run, and the extracted netlist's periodic state differs from it. At the five points of `make review-start` (doc/review/start.md, commit 4de14b0) the mdac bench from the start ends its hold with the output common mode 14 to 43 mV higher than the same bench run through its four periods on the extracted netlist, and its settle_ns is 0.02 to 0.34 ns longer (a listed miss at tt, 27 C, 1.8 V, ss, -40 C, 1.62 V and ff, 125 C, 1.98 V against the review's 0.1 ns). In runs outside the review, at tt, 27 C, 1.98 V, eight periods on the extracted netlist gave 10.95 ns, four periods 11.02 ns and the start 11.76 ns, and at ss, 125 C the start was 0.47 and 0.57 ns long at 1.62 and 1.98 V. The start's error was on the long side at every point compared, at a fifth of the cost of the four periods.

The decks stay plain ngspice decks. Run by hand, a deck needs the models, the cell netlist and, for a start, a start.spice after it. Without a start file it solves its operating points from nothing.

The cmfb bench uses ngspice's KLU solver and the ac bench the default one. With the start, KLU failed dynamic gmin, true gmin and source stepping at the ac bench's operating point at tt, 27 C, 1.62 V (one run of a copy of the deck with the solver option changed, not committed). The cost of both solvers in the cmfb bench is in doc/review/cost.md.

The decks benches/switches.sp, benches/switch_track.sp and benches/headroom.sp serve the design-review runs only, and benches/levels.sp serves the budget.

## Open items

signoff/pending lists what is not met or not built yet, one row per item. Sign-off still runs and prints these rows, and its verdict is SIGNOFF OPEN while everything that fails is on the list. A row is removed once its item is met, and a missed item then fails the run.

## Repository

| folder | contents |
|---|---|
| skimdacsizer | the Python package (spec loader, gm/ID and switch tables, budget, sizer, circuit description, netlister, layout generator) |
| specs | stage specs in YAML |
| design | the committed sizes of mdac_ota (a copy of the sizer's output), the hand first cut and the wiring of the last extraction |
| benches | ngspice testbenches that sign-off runs |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests/cases | inputs that the project writes for the unit tests, the gm/ID tables in tests/cases/gmid and the switch tables in tests/cases/switch |
| tests/fixtures | fixed data that the unit tests read |
| tests/faults | fault patches that sign-off and the review runs plant in copies to show that their checks fail |
| doc | design review, budget, datasheet and results |

CI runs .ci/run from a fresh clone. It checks the tools, creates both Python environments, runs the sizer as a step of its own and then `make` and `make test`.

## Results

The figures below come from `signoff run signoff/mdac_ota.toml --only drc,lvs,pex,spec` on the extracted netlist (parasitics "rc") of the committed sizes, those of the pinned sizer, with signoff 1.6c, run in a copy of the working tree of the pinning change on the eight cores of its machine. The faults come from `--only faults` in another such copy.

| row | limit | worst figure | where |
|---|---|---|---|
| dc_gain | at least 70 dB | 80.2 dB (30 points, up to 85.2 dB) | sf, -40 C, 1.62 V |
| phase_margin | at least 60 deg | 67.3 deg (30 points, up to 79.9 deg) | ff, -40 C, 1.62 V |
| settling | at most 15 ns | 14.75 ns (20 points, from 9.48 ns), no figure at 10 points | ss, 125 C, 1.62 V |
| supply_current | at most 2 mA | 1.213 mA (5 corners, from 1.192 mA) | fs, 27 C, 1.8 V |
| cm_error | at most 25 mV | 23.27 mV (30 points, from 10.34 mV) | ss, -40 C, 1.62 V |
| area (stretch) | at most 20000 um2 | 23559 um2 (375.1 x 62.8 um), missed | bounding box |

DRC (KLayout deck and Magic full rules), LVS and RC extraction pass. The planted faults cmfb_sense_inverted and miller_cap_tenth are caught by cm_error and phase_margin: with the first the cmfb bench gives no figure at any of the 30 points (at sf, -40 C, 1.98 V the start's common mode lies 1.38 V from vocm), and with the second the phase margin is -7.6 to -0.6 deg. The settling row is met at the 20 points where the mdac bench gives a figure. It gives none at nine points at 1.98 V and at fs, 125 C, 1.62 V: at nine of them the output moves 0.105 to 0.187 mV over the last 10 ns of the hold, where the bench allows 0.1 mV, and at ff, -40 C, 1.98 V and three of the nine an output ends 0.95 to 0.98 V above vss, more than 0.35 V from vocm. Both come from the schematic's CMFB state, from which the extracted run starts: at ff, -40 C, 1.98 V one more period on the extracted netlist ends the hold 50 mV from vocm and gives 10.06 ns (`signoff sim ... mdac --at extracted_periods=1`, with the parameter added in a copy), but it doubles the bench's cost (Design review findings, section Sizes that depend on the host). The row therefore stays in signoff/pending, and with it input_pair_quarter_width, which signoff cannot plant while the row fails without it. The swing row has no bench yet, so the verdict is SIGNOFF OPEN. The cmfb bench ran one case again, four times as long, at two points: the constant +0.7 V residue at ss, -40 C, 1.62 V, whose common mode moved 1.4 and then 1.6 mV a period from the schematic's CMFB state (23.27 mV after twelve periods), and the alternating case at fs, 125 C, 1.98 V, whose ratio was 0.92 (10.67 mV after 40 periods); those two runs cost 296 and 398 CPU s, against 5117 CPU s for the 30. Over the 30 points the probed loop crosses unity at 90.1 to 165.1 MHz, its gain margin is 10.2 dB or more (ff, -40 C, 1.98 V), and the output common mode of its operating point is within 2.1 mV of vocm; at the worst point of phase_margin it crosses at 158.7 MHz with a gain margin of 10.4 dB. The open-loop phase margin at unity feedback, pm_open_deg, is 11.3 to 29.9 degrees over the 30 points, because the sizer compensates the OTA for the stage's beta of about 0.4 and not for unity feedback. Every operating point of the 125 extracted runs started from the schematic's and took 7 to 12 Newton iterations, but two of the cmfb bench at ff, 27 C, 1.98 V, which took 79 each.

The long form of the cmfb bench at tt, 27 C, 1.8 V (`make cmfb-long`, doc/review/cmfb_long.md, run before the start and before the equalizer, and not run again) ends its 4 us run -5.0 mV (end of sampling) and +2.6 mV (end of hold) from vocm, where the three-period extrapolation of the +0.7 V residue gives +1.2 and +9.9 mV. The 1 mV check of the long form is therefore a listed miss (7.3 mV). The short-form figure at that point, 9.8 mV, is larger than either end of the long run. The common mode settles by about 0.8 a period, so three periods see only the start of that slow mode (doc/design_review.rst, finding 17).

On the machine of the equalizer change (AMD EPYC, eight cores, no AVX-512) the two-core CI of commit 55c2104 (a clean clone, `taskset -c 0,1 bash .ci/run`, alone on the machine) took 3174 s: 41 s for the virtual environments, 474 s for the sizer, 173 s for the unit tests, 1729 s for the spec rows and 753 s for the faults. That is within the 60 minutes that CI may take and past the cost table's aim of 50. The same run of commit 262d0c3, which changes only documents and one test, took 3727 s (sizer 561 s, unit tests 197 s, spec rows 1828 s, faults 1087 s, where input_pair_quarter_width cost 1072 CPU s against 738), past the 60 minutes: the speed of this machine moves by a third between runs, so CI on two cores of it does not end within 60 minutes every time. There a run cost 64.1 CPU s for the cmfb bench, 26.7 s for mdac, 13.4 s for ac and 6.2 s for loopgain. In the fault phase input_pair_quarter_width reruns the mdac bench at all 30 points (738 CPU s) before signoff finds that it can catch nothing while the settling row fails without it; the other two faults share the second core (297 and 172 CPU s). `make review-cost` (doc/review/cost.md, run alone on two cores on the working tree of commit 55c2104) projects today's configuration at 51.2 minutes. It projects the whole sign-off at 62.1 minutes, past the limit, with the swing and offset benches still to come charged as ac runs and the plan's minutes for the fixed steps. Its section on a CI run is empty: it reads only the log of a run whose steps passed, and CI failed on [[rebuilt]] when it was made. The pinned sizes' extracted netlist is larger and their runs cost more (Design review findings, section Sizes that depend on the host); the cost table was not made again for them. The cmfb bench runs at reltol 3e-4 on KLU, and its deck names its comparison. The loop-gain bench ran on KLU until the pinned sizes, whose extracted operating point KLU's Newton iteration did not reach at ff, -40 C, 1.98 V, and it now runs on the default solver at 20 to 22 CPU s a run (cpu_run_s at three points of those sizes, run side by side on the eight cores of the machine of the pinning change). The mdac and ac benches stay on ngspice's default solver: on KLU the mdac bench's schematic start took 11 to 38 Newton iterations a time point, and one operating point of the ac bench took 731.

The runs that the design review asked for are in doc/review, each made by its make target (`make review` runs the five on the schematic, and `make cmfb-long`, `make review-parasitics`, `make review-start` and `make review-cost` run on the extracted netlist), and doc/design_review.rst lists every finding with the test or run that covers it. The known misses are listed there. The five schematic reviews and doc/sizing.md were made again for the pinned sizes; doc/review/start.md, doc/review/cost.md, doc/review/cmfb_long.md and doc/review/parasitics.md were made on the sizes before them and not made again. `make review-parasitics` fails on the present benches: it looks for the kit's model files and the DUT in the ac bench's run deck, which now includes both from signoff's header and the bench harness.
