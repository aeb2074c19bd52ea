"""Headroom and switch checks"""

import math
from dataclasses import dataclass

from skimdacsizer.budget import SWITCH_SHARE, BudgetError
from skimdacsizer.tables import GM_ID_GRID, VDS_GRID, TableError, bracket

# Drain scan for the knee of gm/gds, by count
KNEE_STEP_V = 0.005
KNEE_ELASTICITY = 1.0

# A device keeps at least this share of its flat gm/gds
HEADROOM_SHARE = 0.5


@dataclass(frozen=True)
class Headroom:
    vds: float
    vdsat: float
    gm_gds: float
    flat: float
    knee_v: float

    @property
    def share(self):
        return self.gm_gds / self.flat

    @property
    def passed(self):
        return self.gm_gds >= HEADROOM_SHARE * self.flat


@dataclass(frozen=True)
class SwitchCheck:
    level: float
    resistance: float
    capacitance: float
    phase: float

    @property
    def time_constant(self):
        return self.resistance * self.capacitance

    @property
    def limit(self):
        return SWITCH_SHARE * self.phase

    @property
    def passed(self):
        return self.time_constant <= self.limit


def reach(table, vds):
    """Return the least and greatest gm/ID that the table holds at a drain voltage"""
    place = bracket(VDS_GRID, vds)
    if place is None:
        raise BudgetError(f"vds {vds:g} V is outside {table} (vds {VDS_GRID[0]:g} to {VDS_GRID[-1]:g} V)")
    spans = [table.span(index) for index in sorted(set(place))]
    if not all(spans):
        raise BudgetError(f"{table} holds no row at vds {vds:g} V")
    return max(span[0] for span in spans), min(span[1] for span in spans)


def gm_id_at(table, density, vds, clamp=False):
    """Return the gm/ID at which the table's current per width equals density (uA/um) at a drain voltage

    The tables interpolate log(ID/W) linearly in gm/ID between grid rows, so a binary search over the rows and one
    linear step give the exact point. With clamp, a density past the table's ends takes
    the gm/ID of that end, as the optimiser needs a value on its way back.
    """
    if not density > 0:
        raise BudgetError(f"current density {density!r} uA/um is not positive")
    low, high = reach(table, vds)
    rows = [value for value in GM_ID_GRID if low - 1e-9 <= value <= high + 1e-9]
    if rows[0] < low:
        rows[0] = low
    if rows[-1] > high:
        rows[-1] = high
    target = math.log(density)

    def level(gm_id):
        return math.log(table.value("id_w", gm_id, vds))

    first, last = 0, len(rows) - 1
    top, bottom = level(rows[first]), level(rows[last])
    if not bottom <= target <= top:
        if not clamp:
            raise BudgetError(f"{density:.4g} uA/um at vds {vds:g} V is outside {table} "
                              f"({math.exp(bottom):.4g} to {math.exp(top):.4g} uA/um there)")
        return rows[0] if target > top else rows[-1]
    while last - first > 1:
        middle = (first + last) // 2
        value = level(rows[middle])
        if value > target:
            first, top = middle, value
        else:
            last, bottom = middle, value
    if top == bottom:
        return rows[first]
    return rows[first] + (top - target) / (top - bottom) * (rows[last] - rows[first])


def knee(table, gm_id):
    """Return the drain voltage and gm/gds where gm/gds stops rising faster than the drain voltage

    Below the knee gm/gds rises faster than VDS as the device leaves triode. Above it the rise comes from channel-length
    modulation and DIBL, and the tables show no plateau up to 1.8 V. The value at the knee is the flat value.
    """
    spans = [(vds, table.span(index)) for index, vds in enumerate(VDS_GRID)]
    inside = [vds for vds, span in spans if span and span[0] <= gm_id <= span[1]]
    if not inside:
        raise BudgetError(f"gm/ID {gm_id:g} is outside {table} at every drain voltage")
    start = inside[0]
    count = int(round((VDS_GRID[-1] - start) / KNEE_STEP_V))
    previous_vds, previous = start, table.value("gm_gds", gm_id, start)
    for index in range(1, count + 1):
        vds = start + index * KNEE_STEP_V
        value = table.value("gm_gds", gm_id, vds)
        elasticity = math.log(value / previous) / math.log(vds / previous_vds)
        if elasticity <= KNEE_ELASTICITY:
            if index == 1:
                raise BudgetError(f"{table} is past its knee at the lowest drain voltage {start:g} V for gm/ID {gm_id:g}")
            return vds, value
        previous_vds, previous = vds, value
    raise BudgetError(f"{table} shows no knee of gm/gds below {VDS_GRID[-1]:g} V for gm/ID {gm_id:g}")


def headroom(table, gm_id, vds):
    """Judge a device at gm/ID and |VDS| by its gm/gds against half its flat value"""
    try:
        knee_v, flat = knee(table, gm_id)
        return Headroom(vds, table.value("vdsat", gm_id, vds), table.value("gm_gds", gm_id, vds), flat, knee_v)
    except TableError as error:
        raise BudgetError(str(error)) from None


def switch(resistance, capacitance, phase, level):
    """Judge a switch by its on-resistance times the capacitance it charges against a share of the clock phase"""
    for name, value in (("on-resistance", resistance), ("capacitance", capacitance), ("clock phase", phase)):
        if not (math.isfinite(value) and value > 0):
            raise BudgetError(f"switch at {level:g} V has a {name} of {value!r}")
    return SwitchCheck(level, resistance, capacitance, phase)
