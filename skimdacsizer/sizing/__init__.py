"""mdac_ota sizer"""

import os

# Hold every numerical library to one thread before numpy loads, so that the sizes do not depend on the machine's cores
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

# Hold numpy's SIMD paths to AVX2 and OpenBLAS to its Haswell kernels before numpy loads, so that the sizes do not
# depend on the host's CPU. SLSQP on forward differences carries a change in the last bit of one evaluation into other
# sizes, and numpy's AVX-512 paths and OpenBLAS's per-core kernels round otherwise. A setting from outside is replaced.
PINNED = {"NPY_DISABLE_CPU_FEATURES": "X86_V4 AVX512_ICL AVX512_SPR", "OPENBLAS_CORETYPE": "Haswell"}
os.environ.update(PINNED)

import json
import math
import multiprocessing
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from skimdacsizer import budget
from skimdacsizer.budget import BudgetError, checks, design, model
from skimdacsizer.circuits.base import CAP_STEP, WIDTH_STEP
from skimdacsizer.tables import GM_ID_GRID, LENGTHS, VDS_GRID, TableError

# Reference current into ibias
REFERENCE_A = 10e-6

# Fingers of the reference device of each mirror family, which set the current step of its branches
# The nfet family's four fingers give a first-stage step of 2.5 uA, a sixteenth of the first cut's 40 uA branch.
REFERENCE_FINGERS = {"load1": 4, "tail": 2, "driver": 1, "load2": 4}

# Finger width of the pair and the cascodes, at most, and the widest finger of any device
SPLIT_WIDTH_UM = 5.0
MAX_WIDTH_UM = 8.0
MIN_WIDTH_UM = 0.42

# Lengths that the signal devices may take; 0.15 um is a model bin of its own with a short-channel knee
SIGNAL_LENGTHS = tuple(length for length in LENGTHS if length >= 0.3)

# Groups whose length the sizer picks, with the table device of each
GROUPS = {"pair": "pfet", "cascode_p": "pfet", "cascode_n": "nfet", "load1": "nfet", "driver": "pfet", "load2": "nfet",
          "tail": "pfet"}

# Level shifters whose density the sizer picks at their committed length
SHIFTERS = {"casn_diode": "nfet", "cascode_replica": "pfet"}

# Devices whose headroom is reported but not held by the optimiser
# MB11 sinks the cascode level shifter's current at vcasp. With its headroom held, the least margin over the points
# stayed at -0.37 (sf, -40 C, 1.62 V), because vcasp, the pair's drain and the tail share 1.62 V less two pfet VSG
# near 1.1 V there. In triode it sinks less and vcasp rises until it sinks what MB10 carries; the pair and cascode
# whose levels vcasp sets are held.
REPORTED_ONLY = ("MB11",)

# Switch finger widths of the switch tables and the finger counts tried, narrowest first
SWITCH_WIDTHS = (0.5, 0.75, 1.0, 2.0, 4.0, 7.0, 14.0)
SWITCH_FINGERS = (1, 2, 3, 4)

# The optimiser's guard above each aim, so that the sizes on the grid still meet it
GUARD = {"gain": 0.5, "phase_margin": 1.0, "gain_margin": 0.5, "settling": 0.3e-9, "headroom": 0.03}

# Weight of the drawn area in the objective, per um2 against a milliampere
AREA_WEIGHT = 2e-5

FEMTO = 1e-15
MICRO = 1e-6

# What the worker processes of a pool read, set before the pool starts
SHARED = {}


class SizingError(RuntimeError):
    pass


# numpy's dispatch targets and the OpenBLAS core of a pinned run
PINNED_TARGETS = ("X86_V3",)
PINNED_CORE = "Haswell"


def numerical_paths():
    """Return numpy's SIMD dispatch targets in use and the kernel core of each OpenBLAS loaded, as one line

    The sizes depend on these: SLSQP on forward differences carries a change in the last bit of one evaluation into
    other sizes, and numpy's paths and OpenBLAS's kernels are picked by the host's CPU unless pinned.
    """
    import ctypes

    import scipy.linalg  # noqa: F401  (loads scipy's OpenBLAS)
    from numpy._core import _multiarray_umath as umath

    targets = [name for name in umath.__cpu_dispatch__ if umath.__cpu_features__.get(name)]
    libraries = set()
    with open("/proc/self/maps") as maps:
        for line in maps:
            path = Path(line.split()[-1])
            if "openblas" in path.name and ".so" in path.name:
                libraries.add(path)
    cores = []
    for path in sorted(libraries):
        library = ctypes.CDLL(str(path))
        getter = (getattr(library, "scipy_openblas_get_corename64_", None)
                  or getattr(library, "scipy_openblas_get_corename", None))
        core = "unknown"
        if getter is not None:
            getter.restype = ctypes.c_char_p
            core = getter().decode()
        cores.append(f"{path.name.split('-')[0]} {core}")
    return f"numpy paths {' '.join(targets) or 'baseline'}; {', '.join(cores) or 'no OpenBLAS'}"


def check_pinned(line):
    """Raise SizingError unless the line of numerical_paths names the pinned paths and kernels alone"""
    head, _, tail = line.partition("; ")
    if not head.startswith("numpy paths ") or not tail:
        raise SizingError(f"cannot read the numerical paths from {line!r}")
    targets = head[len("numpy paths "):].split()
    if targets != list(PINNED_TARGETS):
        raise SizingError(f"numpy runs its {' '.join(targets)} paths where {' '.join(PINNED_TARGETS)} is pinned, so "
                          "the sizes would differ from a pinned run (numpy loaded before the sizer, or a host "
                          "without AVX2)")
    cores = [entry.rpartition(" ")[2] for entry in tail.split(", ")]
    if tail == "no OpenBLAS" or any(core != PINNED_CORE for core in cores):
        raise SizingError(f"OpenBLAS runs {tail} where {PINNED_CORE} kernels are pinned")


@dataclass(frozen=True)
class Choice:
    """What the optimiser picks: branch currents, Cc, the gm/ID of each group and shifter at the typical point, lengths"""

    first_a: float
    second_a: float
    cc_f: float
    gm_id: dict
    lengths: dict

    def vector(self):
        return [self.first_a / 40e-6, self.second_a / 400e-6, self.cc_f / 500e-15,
                *(self.gm_id[key] / 10 for key in (*GROUPS, *SHIFTERS))]

    def with_vector(self, values):
        keys = (*GROUPS, *SHIFTERS)
        return replace(self, first_a=values[0] * 40e-6, second_a=values[1] * 400e-6, cc_f=values[2] * 500e-15,
                       gm_id={key: values[3 + index] * 10 for index, key in enumerate(keys)})


@dataclass
class Context:
    """What every evaluation reads: the spec, its limits and aims, the tables, the wiring and the operating points"""

    spec: object
    limits: object
    tables: object
    switch_tables: object
    circuit: object
    wiring: dict
    wiring_sizes: dict
    anchors: dict
    anchor_sizes: dict
    hand_sizes: dict


def snap(value, step):
    return round(round(value / step) * step, 6)


def width_on_grid(value):
    return snap(max(value, MIN_WIDTH_UM), WIDTH_STEP)


def plate_side(capacitance, corner="typ"):
    """Return the side of a square MIM plate on the capacitor grid for a capacitance at a corner"""
    area, shrink = budget.MIM[corner]
    side = math.sqrt(capacitance / area) - shrink
    return snap(max(side, CAP_STEP), CAP_STEP)


def typical_table(context, device, length):
    point = context.limits.typical
    return context.tables.table(f"{device}_01v8", point.corner, point.temperature, length)


def density_of(context, key, device, length, gm_id, vds):
    """Return the current per width in uA/um of a device at gm/ID and drain voltage at the typical point"""
    try:
        return typical_table(context, device, length).value("id_w", gm_id, vds)
    except TableError as error:
        raise SizingError(f"{key}: {error}") from None


# Drain voltage at the typical point at which each group's gm/ID is read
TYPICAL_VDS = {"pair": 0.3, "cascode_p": 0.3, "cascode_n": 0.3, "load1": 0.3, "driver": 1.2, "load2": 0.6, "tail": 0.3,
               "casn_diode": 0.8, "cascode_replica": 1.0}


def split(total_um, pairs=False):
    """Split a total width into fingers of at most the split width, an even count for a device of two halves"""
    step = 2 if pairs else 1
    count = max(step, step * math.ceil(total_um / (SPLIT_WIDTH_UM * step)))
    return width_on_grid(total_um / count), count


def sizes(context, choice, switches=None, grid=True):
    """Return the parameter file's sizes for a choice, every value on the grid

    Off the grid, finger counts and widths are left as the choice gives them, so that the optimiser sees the sizes move
    smoothly with its variables.
    """
    found = {key: dict(value) for key, value in context.hand_sizes.items()}
    lengths = choice.lengths
    reference = REFERENCE_A / MICRO
    width_of = width_on_grid if grid else (lambda value: value)
    count_of = (lambda value: max(1, round(value))) if grid else (lambda value: value)

    def density(key):
        device = GROUPS.get(key) or SHIFTERS[key]
        length = lengths[key] if key in lengths else found[key]["l"]
        return density_of(context, key, device, length, choice.gm_id[key], TYPICAL_VDS[key])

    def family(group, keys, per_finger_ua, fingers):
        width = width_of(per_finger_ua / density(group))
        for key, count in zip(keys, fingers):
            found[key] = {"w": width, "l": lengths[group], "nf": count}

    # Mirror families, each finger of the reference carrying the current of a finger of its branches
    first_steps = count_of(choice.first_a / (REFERENCE_A / REFERENCE_FINGERS["load1"]))
    second_steps = count_of(choice.second_a / REFERENCE_A)
    family("load1", ("bias_diode", "bias_mirror", "load1"), reference / REFERENCE_FINGERS["load1"],
           (REFERENCE_FINGERS["load1"], REFERENCE_FINGERS["load1"], first_steps))
    family("tail", ("tail_diode", "casn_source", "tail"), reference / REFERENCE_FINGERS["tail"],
           (REFERENCE_FINGERS["tail"], REFERENCE_FINGERS["tail"] // 2,
            first_steps * 2 * REFERENCE_FINGERS["tail"] / REFERENCE_FINGERS["load1"]))
    family("driver", ("driver_replica", "driver_unit", "driver"), reference, (1, 1, second_steps))
    family("load2", ("load2_replica", "load2"), 2 * reference / REFERENCE_FINGERS["load2"],
           (REFERENCE_FINGERS["load2"], second_steps * REFERENCE_FINGERS["load2"] / 2))
    if grid:
        found["tail"]["nf"] = round(found["tail"]["nf"])
        found["load2"]["nf"] = round(found["load2"]["nf"])

    # Pair, its replica and the cascodes, each at its own density
    first_ua = first_steps * reference / REFERENCE_FINGERS["load1"]
    for key in ("pair", "cascode_p", "cascode_n"):
        total = first_ua / density(key)
        width, count = split(total, pairs=(key == "pair")) if grid else (total, 1)
        found[key] = {"w": width, "l": lengths[key], "nf": count}
    found["pair_replica"] = {"w": width_of(reference / 2 / density("pair")), "l": lengths["pair"], "nf": 2}

    # Level shifters at their committed lengths
    found["casn_diode"] = dict(found["casn_diode"], w=width_of(reference / 2 / density("casn_diode")), nf=1)
    found["cascode_replica"] = dict(found["cascode_replica"], w=width_of(reference / density("cascode_replica")), nf=1)

    # Compensation capacitor, square
    side = plate_side(choice.cc_f) if grid else math.sqrt(choice.cc_f / budget.MIM["typ"][0]) - budget.MIM["typ"][1]
    found["cc"] = {"w": side, "l": side}
    if switches:
        found.update(switches)
    return found


# Keys whose finger width the mirror families and shifters set, and which must stay drawable
FINGER_KEYS = ("bias_diode", "tail_diode", "driver_replica", "load2_replica", "pair_replica", "casn_diode",
               "cascode_replica")


def currents(sizes_now):
    """Return the design current of each biased device in A, from the mirror ratios of a set of sizes"""
    reference = REFERENCE_A

    def ratio(key, base):
        return sizes_now[key]["w"] * sizes_now[key]["nf"] / (sizes_now[base]["w"] * sizes_now[base]["nf"])

    mirror = reference * ratio("bias_mirror", "bias_diode")
    first = reference * ratio("load1", "bias_diode")
    second = mirror * ratio("driver", "driver_replica")
    unit = mirror * ratio("driver_unit", "driver_replica")
    shifted = mirror * ratio("casn_source", "tail_diode")

    # The tail carries what both loads sink, and each output load what its driver sources
    return {"M4P": first, "M3P": first, "M6P": second, "M6R": 2 * unit, "MB0": reference, "MB1": mirror, "MB3": mirror,
            "MB7": mirror, "MB11": mirror, "MB13": shifted, "MT": 2 * first, "M1P": first, "M2P": first, "M5P": second,
            "M5RP": unit, "MB2": mirror, "MB4": mirror, "MB12": shifted, "MB6": mirror, "MB10": mirror,
            "MB5": 2 * mirror, "MB9": mirror}


@dataclass
class Prediction:
    point: budget.Point
    loop: model.Loop
    settling_s: float
    slewing_s: float
    beta: float
    beta_loop: tuple
    bare_loop: tuple
    open_loop: model.OpenLoop
    supply_a: float
    headroom: list
    devices: dict
    levels: dict


# Devices whose gate-source voltage moves a level of the stack, by the name the levels bench prints
SHIFTED = ("M5P", "M3P", "MB13", "M2P", "MB10", "M1P", "MB6", "M6R")


def table_of(context, kind, point, length):
    return context.tables.table(f"{kind}_01v8", point.corner, point.temperature, length)


def operating(context, table, name, density, vds):
    """Return gm/ID and the table values of a device at a current density and drain voltage"""
    try:
        gm_id = checks.gm_id_at(table, density, vds, clamp=True)
        return gm_id, table.point(gm_id, vds)
    except (BudgetError, TableError) as error:
        raise SizingError(f"{name} at {table}: {error}") from None


def predict(context, sizes_now, point):
    """Return the devices and the stack's levels at one point for a set of sizes, from the tables and the anchor run

    Each device's current is its design current times the ratio that the anchor run showed at this point. A level of
    the stack moves from the anchor run's by the change of the gate-source voltages beneath it, read from the tables.
    """
    circuit = context.circuit
    figures = context.anchors[point]
    anchor_currents = currents(context.anchor_sizes)
    new_currents = currents(sizes_now)
    size_key = {name: circuit.device(name).size for name in design.BIASED}

    def width(sizes_set, name):
        entry = sizes_set[size_key[name]]
        return entry["w"] * entry["nf"]

    def current(name):
        return new_currents[name] * figures[f"{name.lower()}_id"] / anchor_currents[name]

    # Gate-source voltage change of each shifting device at its anchor drain voltage
    shift = {}
    for name in SHIFTED:
        kind = circuit.device(name).kind
        vds = figures[f"{name.lower()}_vds"]
        old_table = table_of(context, kind, point, context.anchor_sizes[size_key[name]]["l"])
        new_table = table_of(context, kind, point, sizes_now[size_key[name]]["l"])
        _, old = operating(context, old_table, name, figures[f"{name.lower()}_id"] / MICRO / width(context.anchor_sizes, name), vds)
        _, new = operating(context, new_table, name, current(name) / MICRO / width(sizes_now, name), vds)
        shift[name] = new["vgs"] - old["vgs"]

    # Levels of the stack
    levels = {net: figures[net] for net in ("outp", "vocm", "vcmi", "vcasp", "vcasn", "tail", "spp", "g2p", "cp", "vlr")}
    levels["g2p"] = figures["g2p"] - shift["M5P"]
    levels["vcasn"] = figures["vcasn"] + shift["MB13"]
    levels["cp"] = figures["cp"] + shift["MB13"] - shift["M3P"]
    levels["vcasp"] = figures["vcasp"] - shift["MB10"]
    levels["spp"] = figures["spp"] - shift["MB10"] + shift["M2P"]
    levels["vcmi"] = figures["vcmi"] - shift["MB6"]
    levels["tail"] = figures["tail"] - shift["MB6"] + shift["M1P"]
    levels["vlr"] = figures["vlr"] + shift["M6R"]
    vdd = point.vdd
    drains = {"M6P": levels["outp"], "M5P": vdd - levels["outp"], "M3P": levels["g2p"] - levels["cp"],
              "M4P": levels["cp"], "M2P": levels["spp"] - levels["g2p"], "M1P": levels["tail"] - levels["spp"],
              "MT": vdd - levels["tail"], "MB13": levels["vcasn"], "MB11": levels["vcasp"], "MB7": levels["vcmi"],
              "MB6": figures["mb6_vds"] + shift["MB6"], "MB10": figures["mb10_vds"] + shift["MB10"],
              "M6R": levels["vlr"], "M5RP": vdd - levels["vlr"]}

    # Devices at their new currents and drain voltages
    devices = {}
    for name in design.BIASED:
        item = circuit.device(name)
        entry = sizes_now[item.size]
        total = entry["w"] * entry["nf"]
        vds = drains.get(name, figures[f"{name.lower()}_vds"])
        device = design.Device(name, item.kind, entry["l"], total, current(name), vds, math.nan, {}, math.nan)
        if name not in design.TRIODE:
            # A device squeezed below the drain grid keeps the values at the grid's edge for the small-signal model
            # and fails its headroom
            table = table_of(context, item.kind, point, entry["l"])
            device.gm_id, device.values = operating(context, table, name, device.current / MICRO / total,
                                                    max(vds, VDS_GRID[0]))
        devices[name] = device
    return devices, levels


def scaled_wiring(context, sizes_now):
    """Return the wiring of each modelled net, scaled by the square root of the width of the devices on it

    A device that has no size in the wiring file, which the extracted layout therefore did not hold, is left out of both
    sums until the next `make wiring`.
    """
    circuit = context.circuit
    found = {}
    for net, wire in context.wiring.items():
        def attached(sizes_set):
            total = 0.0
            for item in circuit.transistors:
                if net in (item.d, item.g, item.s) and item.size in context.wiring_sizes:
                    entry = sizes_set[item.size]
                    total += entry["w"] * entry["nf"]
            for item in circuit.capacitors:
                if net in (item.top, item.bottom):
                    entry = sizes_set[item.size]
                    total += entry["w"] + entry["l"]
            return total

        before = attached(context.wiring_sizes)
        found[net] = wire * math.sqrt(attached(sizes_now) / before) if before > 0 else wire
    return found


# Clock rate for which the settling row of the specification is written
LIMIT_CLOCK_HZ = 25e6

# Load of the ac bench on each output, CL plus Cs in series with Cf
AC_LOAD = 1.25e-12

# Supply-side devices and the count of each; the reference current that enters at ibias is added to them
SUPPLIED = {"MT": 1, "M5P": 2, "M5RP": 2, "MB2": 1, "MB4": 1, "MB5": 1, "MB12": 1}

KNEES = {}


def knee_of(table, gm_id):
    """Return the knee of a table at gm/ID, read on a 0.01 grid of gm/ID and kept for later calls"""
    key = (table.path, round(gm_id, 2))
    if key not in KNEES:
        try:
            KNEES[key] = checks.knee(table, round(gm_id, 2))
        except (BudgetError, TableError) as error:
            raise SizingError(f"{table}: {error}") from None
    return KNEES[key]


def share(table, gm_id, vds):
    """Return gm/gds at a drain voltage over its flat value, the flat value interpolated between knees 0.01 apart"""
    below = math.floor(gm_id * 100) / 100
    fraction = (gm_id - below) * 100
    flat = (1 - fraction) * knee_of(table, below)[1] + fraction * knee_of(table, below + 0.01)[1]
    return table.value("gm_gds", gm_id, vds) / flat


# Sweep points and step samples of the optimiser's coarse evaluations
COARSE = {"sweep_points": 300, "samples": 3000}


def evaluate(context, sizes_now, point, coarse=False):
    """Return the sizer's figures at one point, coarse for the optimiser's calls and full for the reported figures"""
    detail = COARSE if coarse else {"sweep_points": model.SWEEP_POINTS, "samples": None}
    stage = context.spec.stage
    devices, levels = predict(context, sizes_now, point)
    cap_corner = context.limits.cap_corner[point.corner]
    circuit = replace(context.circuit, sizes=sizes_now)
    wires = scaled_wiring(context, sizes_now)
    try:
        half = design.half_circuit(circuit, devices, point, cap_corner, wires)
        loop = model.loop(half, stage.cs, stage.cf, stage.cload, **detail)
        beta = budget.feedback_factor(stage.cs, stage.cf, half.cin)
        ceff = budget.effective_load(stage.cload, stage.cs, stage.cf, half.cin, half.c_out)
        slew_first = devices["MT"].current / (2 * half.cc)
        slew_second = devices["M6P"].current / (ceff + half.cc)
        settling, slewing = budget.slewed_settling(loop.response, budget.STEP_V / 2, min(slew_first, slew_second))
        open_loop = beta_loop = bare_loop = None
        if not coarse:
            # The ac bench's set-up has no wiring on the schematic, so the wiring is taken out for its figures
            open_half = replace(half, c_first=half.c_first - wires[design.WIRED["first"]],
                                c_buffer=half.c_buffer - wires[design.WIRED["buffer"]],
                                c_out=half.c_out - wires[design.WIRED["out"]])
            open_loop = model.open_loop(open_half, AC_LOAD)
            bare_loop = model.scaled_loop(open_half, AC_LOAD, beta)
            beta_loop = model.scaled_loop(half, AC_LOAD, beta)
    except BudgetError as error:
        raise SizingError(f"at {point}: {error}") from None

    # Headroom of every biased device, and of the output devices at both ends of the swing
    swing = context.limits.swing_v / 4
    judged = []
    for name, device in devices.items():
        if name in design.TRIODE:
            continue
        if device.vds < VDS_GRID[0]:
            # Below the tables' drain grid the device is in triode, and the share falls with the drain voltage so
            # that the optimiser sees which way leads out
            judged.append((name, "operating point", device.vds, (device.vds - VDS_GRID[0]) / VDS_GRID[0]))
            continue
        table = table_of(context, device.kind, point, device.length)
        judged.append((name, "operating point", device.vds, share(table, device.gm_id, device.vds)))
    for name, where, vds in (("M6P", "output low", levels["outp"] - swing),
                             ("M5P", "output high", point.vdd - levels["outp"] - swing)):
        device = devices[name]
        table = table_of(context, device.kind, point, device.length)
        gm_id, _ = operating(context, table, name, device.current / MICRO / device.width, vds)
        judged.append((name, where, vds, share(table, gm_id, vds)))

    # Supply current, the reference included
    supply = REFERENCE_A + sum(count * devices[name].current for name, count in SUPPLIED.items())
    return Prediction(point, loop, settling, slewing, beta, beta_loop, bare_loop, open_loop, supply, judged, devices,
                      levels)


def settling_allowed(context):
    """Return the settling time of the specification's row, scaled by the hold time of the stage's clock"""
    return context.limits.settling_ns * 1e-9 * LIMIT_CLOCK_HZ / context.spec.stage.fs


def aims(context, point, beta, guard=True):
    """Return what the sizer holds each figure to at a point: the plan's aims, and the limits where it has none"""
    stage = context.spec.stage
    slack = GUARD if guard else {key: 0.0 for key in GUARD}
    return {"gain": budget.required_gain_db(stage.bits, beta) + slack["gain"],
            "phase_margin": budget.PHASE_MARGIN_AIM[0] + slack["phase_margin"],
            "gain_margin": budget.GAIN_MARGIN_AIM_DB + slack["gain_margin"],
            "settling": settling_allowed(context) - slack["settling"],
            "headroom": checks.HEADROOM_SHARE + slack["headroom"],
            "supply": context.limits.supply_current_ma * 1e-3}


def margins(context, prediction, guard=True):
    """Return each constraint's margin at a point, scaled so that 1 is a comfortable pass and below 0 a miss

    Each entry is (name, margin, figure, aim).
    """
    aim = aims(context, prediction.point, prediction.beta, guard)
    loop = prediction.loop
    found = [("gain", (loop.gain_db - aim["gain"]) / 10, loop.gain_db, aim["gain"]),
             ("phase_margin", (loop.phase_margin_deg - aim["phase_margin"]) / 10, loop.phase_margin_deg,
              aim["phase_margin"]),
             ("gain_margin", (min(loop.gain_margin_db, 60.0) - aim["gain_margin"]) / 10, loop.gain_margin_db,
              aim["gain_margin"]),
             ("settling", (aim["settling"] - prediction.settling_s) / aim["settling"], prediction.settling_s,
              aim["settling"])]
    for name, where, vds, ratio in prediction.headroom:
        if name in REPORTED_ONLY:
            continue
        found.append((f"headroom {name} {where}", ratio - aim["headroom"], ratio, aim["headroom"]))
    if prediction.point == context.limits.typical:
        found.append(("supply_current", (aim["supply"] - prediction.supply_a) / aim["supply"], prediction.supply_a,
                      aim["supply"]))
    return found


# Size keys of the devices that the sizer's model leaves out
# The first-stage equalizer keeps the first cut's size and is off in the hold phase, where the sizer reads every
# figure. The sizer models the OTA without it: its rounds' netlists leave it out, and so does the objective's area.
# The area that sizing reports counts it. With it in the levels netlists, its off-state leakage moved MT's current at
# tt, 125 C, 1.62 V in the sixth digit, and the optimiser ended at other sizes.
OUTSIDE_MODEL = ("equalizer_n", "equalizer_p")


def area(context, sizes_now, leave_out=()):
    """Return the drawn gate and plate area in um2, less the transistors of the size keys in leave_out"""
    total = 0.0
    for item in context.circuit.transistors:
        if item.size in leave_out:
            continue
        entry = sizes_now[item.size]
        total += entry["w"] * entry["nf"] * entry["l"]
    for item in context.circuit.capacitors:
        entry = sizes_now[item.size]
        total += entry["w"] * entry["l"]
    return total


def choice_of(context, sizes_now):
    """Return the choice that a set of sizes holds, its gm/ID read at the typical point"""
    design_currents = currents(sizes_now)
    size_of = {"pair": "M1P", "cascode_p": "M2P", "cascode_n": "M3P", "load1": "M4P", "driver": "M5P", "load2": "M6P",
               "tail": "MT", "casn_diode": "MB13", "cascode_replica": "MB10"}
    gm_id = {}
    for key, name in size_of.items():
        entry = sizes_now[key]
        device = (GROUPS.get(key) or SHIFTERS[key])
        table = typical_table(context, device, entry["l"])
        gm_id[key] = checks.gm_id_at(table, design_currents[name] / MICRO / (entry["w"] * entry["nf"]), TYPICAL_VDS[key])
    typical = budget.mim(sizes_now["cc"]["w"], sizes_now["cc"]["l"], "typ")
    return Choice(design_currents["M4P"], design_currents["M5P"], typical, gm_id,
                  {key: sizes_now[key]["l"] for key in GROUPS})


# Variable bounds of the optimiser, in the scaled units of Choice.vector
BOUNDS = [(0.25, 5.0), (0.25, 3.0), (0.2, 4.0)] + [(GM_ID_GRID[0] / 10 + 0.05, GM_ID_GRID[-1] / 10 - 0.1)] * 9
ITERATIONS = 80
STEP = 5e-3
# Objective tolerance in mA, a tenth of the first stage's current step
TOLERANCE = 2e-4
# Margin under which a constraint's worst point joins the optimiser's points
NEAR = 0.15
ACTIVE_ROUNDS = 4
FAILED = -1.0
PROGRESS = 100
# Iterations of a length trial, and the share by which a trial must lower the objective to be kept
TRIAL_ITERATIONS = 12
LENGTH_GAIN = 0.01


@dataclass
class Outcome:
    choice: Choice
    objective: float
    worst: tuple
    evaluations: int


def measure(context, choice, points):
    """Return the objective and every constraint entry, each as (point, entry), of a choice off the grid"""
    sizes_now = sizes(context, choice, grid=False)
    predictions = [evaluate(context, sizes_now, point, coarse=True) for point in points]
    found = [(prediction.point, item) for prediction in predictions for item in margins(context, prediction)]
    for size_key in FINGER_KEYS:
        width = sizes_now[size_key]["w"]
        found.append((None, (f"width {size_key}", (MAX_WIDTH_UM - width) / MAX_WIDTH_UM, width, MAX_WIDTH_UM)))
        found.append((None, (f"width {size_key} least", (width - MIN_WIDTH_UM) / MIN_WIDTH_UM, width, MIN_WIDTH_UM)))
    typical = next(p for p in predictions if p.point == context.limits.typical)
    return typical.supply_a / 1e-3 + AREA_WEIGHT * area(context, sizes_now, OUTSIDE_MODEL), found


def measured(task):
    """Measure one vector in a worker, with the context that the pool was started with"""
    base, points, vector = task
    return Problem(SHARED["context"], base, points).compute(vector)


class Problem:
    """The optimiser's view of one choice of lengths at a set of points, each evaluation kept for the next call

    The gradient is taken by forward differences, each step evaluated in a worker of its own when cores allow.
    """

    def __init__(self, context, base, points, log=None, pool=None):
        self.context = context
        self.base = base
        self.points = list(points)
        self.log = log or (lambda text: None)
        self.pool = pool
        self.kept = {}
        self.count = 0
        self.width = None
        self.best = None

    def compute(self, key):
        try:
            objective, found = measure(self.context, self.base.with_vector(key), self.points)
            return objective, [item[1] for _, item in found], found, None
        except (SizingError, BudgetError, TableError) as error:
            return None, None, None, str(error)

    def figures(self, vector):
        key = tuple(float(value) for value in vector)
        if key not in self.kept:
            self.keep(key, self.compute(key))
        return self.kept[key]

    def keep(self, key, result):
        self.count += 1
        self.kept[key] = result
        if result[1] is not None and (self.best is None or min(result[1]) > min(self.kept[self.best][1])):
            self.best = key
        if result[2] is not None and self.width is None:
            self.width = len(result[1])
        if self.count % PROGRESS == 0 and result[2] is not None:
            point, item = min(result[2], key=lambda pair: pair[1][1])
            self.log(f"evaluation {self.count}: worst {item[0]} at {point}, margin {item[1]:+.3f}, "
                     f"objective {result[0]:.4f}")

    def gradients(self, vector):
        """Return the objective's gradient and the constraints' Jacobian by forward differences"""
        base = tuple(float(value) for value in vector)
        steps = [tuple(value + (STEP if index == place else 0.0) for index, value in enumerate(base))
                 for place in range(len(base))]
        missing = [step for step in [base, *steps] if step not in self.kept]
        if self.pool and len(missing) > 1:
            results = self.pool.map(measured, [(self.base, self.points, step) for step in missing])
        else:
            results = map(self.compute, missing)
        for step, result in zip(missing, results):
            self.keep(step, result)
        objective, values = self.objective(base), self.constraints(base)
        gradient = np.array([(self.objective(step) - objective) / STEP for step in steps])
        jacobian = np.array([(self.constraints(step) - values) / STEP for step in steps]).T
        return gradient, jacobian

    def objective(self, vector):
        objective, _, _, _ = self.figures(vector)
        return 1e3 if objective is None else objective

    def constraints(self, vector):
        _, values, _, _ = self.figures(vector)
        if values is None:
            return np.full(self.width or 1, FAILED)
        return np.array(values)


def worst(found):
    """Return the (point, entry) with the least margin"""
    return min(found, key=lambda pair: pair[1][1])


def optimise(context, choice, points, log=None, pool=None, iterations=None):
    """Minimise supply current and area over the continuous variables at a set of points, for fixed lengths

    A start that misses a constraint is first moved to where the least margin is greatest, with the least margin as
    one more variable, because SLSQP finds no way out of a start that is far from every constraint.
    """
    problem = Problem(context, choice, points, log, pool)
    iterations = iterations or ITERATIONS
    low, high = np.array([bound[0] for bound in BOUNDS]), np.array([bound[1] for bound in BOUNDS])
    start = np.clip(np.array(choice.vector()), low, high)
    first = problem.figures(start)
    if first[1] is None or min(first[1]) < 0:
        floor = min(first[1]) if first[1] is not None else FAILED
        result = minimize(lambda z: -z[-1], np.append(start, floor), method="SLSQP",
                          jac=lambda z: np.append(np.zeros(len(z) - 1), -1.0),
                          bounds=BOUNDS + [(None, None)],
                          constraints=[{"type": "ineq", "fun": lambda z: problem.constraints(z[:-1]) - z[-1],
                                        "jac": lambda z: np.hstack([problem.gradients(z[:-1])[1],
                                                                    -np.ones((problem.width or 1, 1))])}],
                          options={"maxiter": iterations, "ftol": TOLERANCE})
        start = np.clip(result.x[:-1], low, high)
        found = problem.figures(start)[2]
        if found is None and problem.best is not None:
            # Report the evaluated vector with the greatest least margin when the last step left the tables
            start = np.array(problem.best)
            found = problem.figures(start)[2]
        if found is None or worst(found)[1][1] < 0:
            return Outcome(choice.with_vector(start), math.inf,
                           worst(found) if found else (None, ("evaluation", FAILED, None, None)), problem.count)
    result = minimize(problem.objective, start, method="SLSQP", bounds=BOUNDS,
                      jac=lambda vector: problem.gradients(vector)[0],
                      constraints=[{"type": "ineq", "fun": problem.constraints,
                                    "jac": lambda vector: problem.gradients(vector)[1]}],
                      options={"maxiter": iterations, "ftol": TOLERANCE})
    vector = np.clip(result.x, low, high)
    objective, values, found, error = problem.figures(vector)
    if found is None or worst(found)[1][1] < -1e-3:
        # Keep the feasible start when the second phase ends outside the constraints
        vector = start
        objective, values, found, error = problem.figures(vector)
    if found is None:
        return Outcome(choice.with_vector(vector), math.inf, (None, ("evaluation", FAILED, error, None)),
                       problem.count)
    return Outcome(choice.with_vector(vector), objective, worst(found), problem.count)


def all_points(context, sizes_now, points, guard=True):
    """Return every point's prediction and margins for a set of sizes"""
    predictions = [evaluate(context, sizes_now, point) for point in points]
    return predictions, [(prediction.point, item) for prediction in predictions
                         for item in margins(context, prediction, guard)]


def least_per_constraint(found):
    """Return, for each constraint, the point and entry with the least margin; the first of equal margins is kept"""
    if not found:
        raise SizingError("no constraint to pick a worst point from")
    picked = {}
    for point, item in found:
        if not math.isfinite(item[1]):
            raise SizingError(f"{item[0]} at {point} has no usable margin: {item[1]!r}")
        if item[0] not in picked or item[1] < picked[item[0]][1][1]:
            picked[item[0]] = (point, item)
    return picked


def worst_points(context, sizes_now, points):
    """Return the point where each constraint is least met"""
    return least_per_constraint(all_points(context, sizes_now, points)[1])


def solve(context, choice, points, log=None, cores=1):
    """Optimise at the points that bind, adding each point that the result misses, until all points hold"""
    if cores > 1:
        SHARED["context"] = context
        with multiprocessing.get_context("fork").Pool(cores) as pool:
            return solve_with(context, choice, points, log, pool)
    return solve_with(context, choice, points, log, None)


def solve_with(context, choice, points, log, pool):
    log = log or (lambda text: None)
    typical = context.limits.typical
    try:
        picked = worst_points(context, sizes(context, choice, grid=False), points)
        active = sorted({point for point, item in picked.values() if item[1] < NEAR} | {typical},
                        key=points_order(points))
    except SizingError:
        active = [typical]
    outcome = None
    for step in range(ACTIVE_ROUNDS):
        outcome = optimise(context, choice if outcome is None else outcome.choice, active, log, pool)
        try:
            picked = worst_points(context, sizes(context, outcome.choice, grid=False), points)
        except SizingError as error:
            log(f"step {step + 1}: {len(active)} points, evaluation failed: {error}")
            break
        name, (point, item) = min(picked.items(), key=lambda pair: pair[1][1][1])
        log(f"step {step + 1}: {len(active)} points, {outcome.evaluations} evaluations, worst {name} at {point}, "
            f"margin {item[1]:+.3f}, objective {outcome.objective:.4f}")
        missed = {point for point, item in picked.values() if item[1] < 0} - set(active)
        if not missed:
            break
        active = sorted(set(active) | missed, key=points_order(points))
    return outcome


def points_order(points):
    order = {point: index for index, point in enumerate(points)}
    return lambda point: order.get(point, -1)


# Switch size keys that the switch rule sets
SWITCH_KEYS = ("switch1", "switch2", "switch2_p")


def switch_levels(context, prediction):
    """Return the level of every switched net at a point: the stack's predicted levels, the rest from the anchor run"""
    levels = {name: value for name, value in context.anchors[prediction.point].items() if "_" not in name}
    levels["g2p"] = levels["g2n"] = prediction.levels["g2p"]
    levels["vlr"] = prediction.levels["vlr"]
    return levels


def switch_miss(context, sizes_now, predictions, nets):
    """Return the first point where a switch on one of the nets misses a tenth of the phase, or None"""
    circuit = replace(context.circuit, sizes=sizes_now)
    phase = budget.hold_time(context.spec.stage.fs)
    swing = context.limits.swing_v / 4
    for prediction in predictions:
        point = prediction.point
        if point.vdd not in context.spec.supply.vdd:
            continue
        results = design.judge_switches(circuit, context.switch_tables, point, switch_levels(context, prediction),
                                        context.limits.cap_corner[point.corner], phase, swing)
        for net, names, result in results:
            if net in nets and not result.passed:
                return net, point, result
    return None


def choose_switches(context, sizes_now, predictions):
    """Give the switches the least gate area whose on-resistance meets a tenth of the phase at every point

    The first-stage CMFB's switches take one size. The second stage's nfet size also serves the output switches, whose
    pfet is chosen with it, so the two are chosen together for the least gate area of all their instances.
    """
    candidates = sorted(((width, fingers) for width in SWITCH_WIDTHS for fingers in SWITCH_FINGERS),
                        key=lambda pair: (pair[0] * pair[1], pair[1]))
    groups = design.switch_groups(replace(context.circuit, sizes=sizes_now))
    count = {key: sum(item.size == key for item in context.circuit.transistors) for key in SWITCH_KEYS}

    def nets_of(key, complementary=None):
        return {net for net, nfets, pfets, _, _ in groups
                if key in nfets + pfets and (complementary is None or bool(pfets) == complementary)}

    def with_sizes(**entries):
        return {**sizes_now, **{key: dict(sizes_now[key], w=width, nf=fingers)
                                for key, (width, fingers) in entries.items()}}

    def widest_miss(key, nets, **others):
        width, fingers = candidates[-1]
        net, point, result = switch_miss(context, with_sizes(**others, **{key: (width, fingers)}), predictions, nets)
        return SizingError(f"switch {key} on {net} misses a tenth of the phase at {point} at its widest: "
                           f"{result.time_constant * 1e9:.2f} ns against {result.limit * 1e9:.2f} ns")

    # First-stage CMFB switches
    first = next((pair for pair in candidates
                  if switch_miss(context, with_sizes(switch1=pair), predictions, nets_of("switch1")) is None), None)
    if first is None:
        raise widest_miss("switch1", nets_of("switch1"))

    # Second-stage nfet and the output pfet, together
    plain, output = nets_of("switch2", complementary=False), nets_of("switch2_p")
    best = None
    for nfet in candidates:
        if switch_miss(context, with_sizes(switch2=nfet), predictions, plain) is not None:
            continue
        for pfet in candidates:
            if best and count["switch2"] * nfet[0] * nfet[1] + count["switch2_p"] * pfet[0] * pfet[1] >= best[0]:
                break
            if switch_miss(context, with_sizes(switch2=nfet, switch2_p=pfet), predictions, output) is None:
                best = (count["switch2"] * nfet[0] * nfet[1] + count["switch2_p"] * pfet[0] * pfet[1], nfet, pfet)
                break
    if best is None:
        raise widest_miss("switch2_p", output, switch2=candidates[-1])
    chosen = {"switch1": first, "switch2": best[1], "switch2_p": best[2]}
    return {key: dict(sizes_now[key], w=width, nf=fingers) for key, (width, fingers) in chosen.items()}


WIRING = "design/mdac_ota.wiring.json"


def read_wiring(path=WIRING):
    """Return the wiring of each modelled net in F and the sizes that the extraction was built from"""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise SizingError(f"cannot read the wiring of the last extraction from {path}: {error.strerror}") from None
    except ValueError as error:
        raise SizingError(f"{path} is not JSON: {error}") from None
    wiring, reference = data.get("wiring_ff"), data.get("sizes")
    if not isinstance(wiring, dict) or not isinstance(reference, dict):
        raise SizingError(f"{path} needs wiring_ff and sizes")
    found = {}
    for net in design.WIRED.values():
        value = wiring.get(net)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value >= 0:
            raise SizingError(f"{path} gives no usable wiring for {net}: {value!r}")
        found[net] = value * FEMTO
    return found, reference


def show(name, value):
    """Format a constraint's figure in its unit"""
    if name == "settling":
        return f"{value * 1e9:.2f} ns"
    if name == "supply_current":
        return f"{value * 1e3:.3f} mA"
    if name.startswith("width"):
        return f"{value:.3f} um"
    if name.startswith("headroom"):
        return f"{value:.2f} of flat gm/gds"
    unit = {"gain": "dB", "phase_margin": "deg", "gain_margin": "dB"}[name]
    return f"{value:.2f} {unit}"


def summary(context, predictions, sizes_now):
    """Return the predicted figures at every point in a form that the report reads"""
    typical = next(p for p in predictions if p.point == context.limits.typical)
    rows = []
    for prediction in predictions:
        point = prediction.point
        loop = prediction.loop
        rows.append({
            "corner": point.corner, "temperature": point.temperature, "vdd": point.vdd,
            "gain_db": loop.gain_db, "loop_crossover_mhz": loop.crossover_hz / 1e6,
            "loop_phase_margin_deg": loop.phase_margin_deg,
            "gain_margin_db": None if math.isinf(loop.gain_margin_db) else loop.gain_margin_db,
            "settling_ns": prediction.settling_s * 1e9, "slewing_ns": prediction.slewing_s * 1e9,
            "ugf_beta_mhz": prediction.beta_loop[0] / 1e6, "pm_beta_deg": float(prediction.beta_loop[1]),
            "ugf_beta_bare_mhz": prediction.bare_loop[0] / 1e6, "pm_beta_bare_deg": float(prediction.bare_loop[1]),
            "ugf_mhz": prediction.open_loop.unity_gain_hz / 1e6,
            "pm_open_deg": float(prediction.open_loop.phase_margin_deg),
            "supply_ma": prediction.supply_a * 1e3, "beta": prediction.beta,
            "headroom": {f"{name} {where}": share_value for name, where, _, share_value in prediction.headroom},
        })
    return {"supply_ma": typical.supply_a * 1e3, "area_um2": area(context, sizes_now), "points": rows}


def search_lengths(context, choice, points, cores=1, log=None):
    """Try the table lengths next to each group's in turn, keeping a length that lowers the objective

    Each trial optimises the continuous variables again for a few iterations at the points where the best choice
    binds, so that a length is judged near its own best currents and gm/ID. The best lengths are then solved in full.
    """
    log = log or (lambda text: None)
    best = solve(context, choice, points, log, cores)
    if math.isinf(best.objective):
        return best
    log(f"lengths {format_lengths(best.choice.lengths)}: objective {best.objective:.4f}")
    picked = worst_points(context, sizes(context, best.choice, grid=False), points)
    active = sorted({point for point, item in picked.values() if item[1] < NEAR} | {context.limits.typical},
                    key=points_order(points))
    SHARED["context"] = context
    pool = multiprocessing.get_context("fork").Pool(cores) if cores > 1 else None
    try:
        changed = False
        for group in GROUPS:
            place = SIGNAL_LENGTHS.index(best.choice.lengths[group])
            for index in (place - 1, place + 1):
                if not 0 <= index < len(SIGNAL_LENGTHS):
                    continue
                lengths = dict(best.choice.lengths, **{group: SIGNAL_LENGTHS[index]})
                outcome = optimise(context, replace(best.choice, lengths=lengths), active, None, pool,
                                   TRIAL_ITERATIONS)
                point, item = outcome.worst
                log(f"lengths {format_lengths(lengths)}: objective {outcome.objective:.4f}, worst {item[0]} at "
                    f"{point}, margin {item[1]:+.3f}")
                if outcome.objective < best.objective * (1 - LENGTH_GAIN):
                    best, changed = outcome, True
    finally:
        if pool:
            pool.close()
            pool.join()
    return solve(context, best.choice, points, log, cores) if changed else best


def format_lengths(lengths):
    return ", ".join(f"{key} {value:g}" for key, value in lengths.items())
