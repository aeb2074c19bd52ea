"""Settling and gain budget of the MDAC stage"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from skimdacsizer.tables import CORNERS, TEMPERATURES

LIMITS = "signoff/mdac_ota.limits.toml"

# MDAC step of the settling row: a 1 V differential step, so each output moves 0.5 V, settled within 0.1 %
STEP_V = 1.0
SETTLING_BAND = 1e-3

# Aims of the optimiser, inside the limits of the specification
PHASE_MARGIN_AIM = (70.0, 75.0)
GAIN_MARGIN_AIM_DB = 10.0

# Switches charge their capacitor within this share of a clock phase
SWITCH_SHARE = 0.1

# cap_mim_m3_1 of the kit: capacitance per area in F/um2 and the growth of each side in um, by passive corner
MIM = {"typ": (2.00e-15, 0.150), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

# Step response sampling, by count
SETTLING_SAMPLES = 20000
REFINE_STEPS = 60
MODAL_CONDITION = 1e6


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temperature: int
    vdd: float

    def __str__(self):
        return f"{self.corner}, {self.temperature} C, {self.vdd:g} V"


@dataclass(frozen=True)
class Limits:
    settling_ns: float
    phase_margin_deg: float
    gain_db: float
    swing_v: float
    supply_current_ma: float
    cap_corner: dict
    typical: Point


def limits(path=LIMITS):
    """Read the bars and the passive corner of each process corner from the locked specification"""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"cannot read the specification {path}: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}

    def bar(name, side):
        if name not in rows or side not in rows[name]:
            raise BudgetError(f"{path} has no {side} for row {name}")
        return float(rows[name][side])

    corners = {entry.get("process"): entry for entry in data.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise BudgetError(f"{path} has no corner for process {', '.join(missing)}")
    cap_corner = {corner: corners[corner].get("cap", "typ") for corner in CORNERS}
    for corner, cap in cap_corner.items():
        if cap not in MIM:
            raise BudgetError(f"{path}: corner {corner} has capacitor corner {cap!r}, not one of {', '.join(MIM)}")
    typical = corners["tt"]
    return Limits(bar("settling", "max"), bar("phase_margin", "min"), bar("dc_gain", "min"), bar("swing", "min"),
                  bar("supply_current", "max"), cap_corner, Point("tt", int(typical["temp"]), float(typical["vdd"])))


def points(spec):
    """Return the 30 points of corner, temperature and supply for a stage spec"""
    low, high = spec.temperature
    temperatures = (int(low), 27, int(high))
    for temperature in (low, high):
        if temperature not in TEMPERATURES:
            raise BudgetError(f"temperature {temperature:g} C is not a table temperature ({', '.join(map(str, TEMPERATURES))} C)")
    return [Point(corner, temperature, vdd) for corner in CORNERS for temperature in temperatures for vdd in spec.supply.vdd]


def mim(width, length, cap_corner):
    """Return the capacitance of a cap_mim_m3_1 plate of width and length in um at a passive corner, in F"""
    if cap_corner not in MIM:
        raise BudgetError(f"capacitor corner {cap_corner!r} is not one of {', '.join(MIM)}")
    if width <= 0 or length <= 0:
        raise BudgetError(f"MIM plate {width:g} x {length:g} um is not positive")
    density, growth = MIM[cap_corner]
    return density * (width + growth) * (length + growth)


# Relations of the flip-around stage

def feedback_factor(cs, cf, cin):
    return cf / (cs + cf + cin)


def effective_load(cload, cs, cf, cin, cout):
    """Return the load of the OTA in hold: CL, Cf in series with Cs and Cin, and the output's own capacitance"""
    return cload + cf * (cs + cin) / (cs + cf + cin) + cout


def hold_time(fs):
    return 0.5 / fs


def required_gain_db(bits, beta):
    """Return the DC gain that keeps the gain error 1 / (A beta) below 2^-N"""
    if bits < 1 or not 0 < beta <= 1:
        raise BudgetError(f"no gain budget for {bits} bits at beta = {beta:g}")
    return 20 * math.log10(2 ** bits / beta)


def single_pole_constants(band=SETTLING_BAND):
    """Return the time constants that a loop without ringing needs to settle within the band"""
    if not 0 < band < 1:
        raise BudgetError(f"error band {band:g} is not between 0 and 1")
    return math.log(1 / band)


def required_gm(ceff, beta, time, band=SETTLING_BAND):
    """Return the OTA transconductance that settles a single-pole stage within the band in the given time"""
    if time <= 0:
        raise BudgetError(f"settling time {time:g} s is not positive")
    return ceff / beta * single_pole_constants(band) / time


def required_unity_gain_hz(constants, beta, time):
    """Return the OTA unity-gain frequency whose loop time constant fits the constants into the given time"""
    if time <= 0:
        raise BudgetError(f"no time is left for linear settling ({time * 1e9:.2f} ns)")
    return constants / (2 * math.pi * beta * time)


def slewing_time(step, rate):
    if rate <= 0:
        raise BudgetError(f"slew rate {rate:g} V/s is not positive")
    return step / rate


# Settling of a linear system from its step response

@dataclass
class Response:
    """Sampled step response, normalised to run from 0 to 1, with its slope in 1/s and its settling time in s"""

    times: np.ndarray
    values: np.ndarray
    slopes: np.ndarray
    settling: float


def modes(dynamics, start):
    """Return the rates and the weighted mode shapes of dx/dt = dynamics x from start, or None for a repeated pole

    A matrix whose eigenvectors are nearly parallel loses in its modal form the accuracy that the band needs, so it is
    stepped with the matrix exponential instead.
    """
    rates, vectors = np.linalg.eig(dynamics)
    if np.linalg.cond(vectors) >= MODAL_CONDITION:
        return None
    return rates, vectors * np.linalg.solve(vectors, start.astype(complex))


def trajectory(dynamics, start, step, count, shapes=None):
    """Return the states of dx/dt = dynamics x from start at count + 1 instants a step apart"""
    if shapes is not None:
        rates, weighted = shapes
        times = step * np.arange(count + 1)
        return (np.exp(np.outer(times, rates)) @ weighted.T).real
    advance = expm(dynamics * step)
    states = np.empty((count + 1, len(start)))
    states[0] = start
    for index in range(count):
        states[index + 1] = advance @ states[index]
    return states


def step_response(dynamics, start, output, band=SETTLING_BAND, final=None, samples=None):
    """Return the step response of output . x for dx/dt = dynamics x from start, and when it stays within band

    The final value is the projection of the start onto the steady state, unless given. Samples are taken by count over
    a span set by the slowest decaying mode, and the last crossing of the band is refined by bisection.
    """
    dynamics = np.asarray(dynamics, dtype=float)
    start = np.asarray(start, dtype=float)
    output = np.asarray(output, dtype=float)
    rates = -np.linalg.eigvals(dynamics).real
    if np.any(rates < -1e-9 * np.max(np.abs(rates))):
        raise BudgetError("the system grows without bound, so it never settles")
    decaying = rates[rates > 1e-9 * np.max(np.abs(rates))]
    if not len(decaying):
        raise BudgetError("the system has no decaying mode")
    initial = output @ start
    if final is None:
        final = output @ expm(dynamics * 50 / decaying.min()) @ start
    size = final - initial
    if size == 0:
        raise BudgetError("the step response has no size to settle")

    # Sample over a span long enough for the slowest mode to shrink far below the band
    samples = samples or SETTLING_SAMPLES
    span = 3 * math.log(100 / band) / decaying.min()
    step = span / samples
    shapes = modes(dynamics, start)
    states = trajectory(dynamics, start, step, samples, shapes)
    values = (states @ output - initial) / size
    slopes = states @ (dynamics.T @ output) / size
    outside = np.nonzero(np.abs(values - 1) > band)[0]
    times = step * np.arange(samples + 1)
    if not len(outside):
        return Response(times, values, slopes, 0.0)
    last = outside[-1]
    if last == samples:
        raise BudgetError("the step response is still outside the band at the end of the span")

    # Refine the last crossing between the last sample outside and the next one
    def state(time):
        if shapes is None:
            return expm(dynamics * time) @ start
        rates, weighted = shapes
        return (weighted @ np.exp(rates * time)).real

    low, high = times[last], times[last + 1]
    for _ in range(REFINE_STEPS):
        middle = 0.5 * (low + high)
        value = (output @ state(middle) - initial) / size
        if abs(value - 1) > band:
            low = middle
        else:
            high = middle
    return Response(times, values, slopes, high)


def settling_time(dynamics, start, output, band=SETTLING_BAND, final=None):
    return step_response(dynamics, start, output, band, final).settling


def slewed_settling(response, step, rate):
    """Return the settling time and the time spent slewing for an output step that starts slew-limited

    The output ramps at the slew rate until the linear response of the same step asks for no more than that rate, and
    then follows the rest of the linear response.
    """
    if step <= 0:
        raise BudgetError(f"step {step!r} V is not positive")
    if rate <= 0:
        raise BudgetError(f"slew rate {rate!r} V/s is not positive")
    fast = np.nonzero(step * response.slopes > rate)[0]
    if not len(fast):
        return response.settling, 0.0
    handover = fast[-1] + 1
    if handover >= len(response.times) or response.times[handover] >= response.settling:
        raise BudgetError("the output is still slew-limited when the linear response has settled")
    slewing = step * response.values[handover] / rate
    return slewing + response.settling - response.times[handover], slewing


def two_pole_constants(phase_margin, band=SETTLING_BAND):
    """Return the settling time in loop time constants of a two-pole loop with the given phase margin

    The loop gain is wt / (s (1 + s / p2)). The time constant is 1 / wt, the single-pole figure of the same loop, and p2
    follows from the phase margin at the crossover.
    """
    if not 0 < phase_margin < 90:
        raise BudgetError(f"phase margin {phase_margin:g} deg is outside 0 to 90 deg")
    ratio = math.tan(math.radians(90 - phase_margin))
    crossover = 1 / math.sqrt(1 + ratio * ratio)
    pole = crossover / ratio

    # Closed loop 1 / (1 + s + s^2 / p2) with wt = 1, as y'' = p2 (u - y - y') for a unit step
    dynamics = [[0.0, 1.0, 0.0], [-pole, -pole, pole], [0.0, 0.0, 0.0]]
    return settling_time(dynamics, [0.0, 0.0, 1.0], [1.0, 0.0, 0.0], band, final=1.0)


def paper_gain_db(bits=15, beta=0.5):
    """Return the paper's gain requirement of its gain correction for a 15-bit ADC, with beta = 1/2"""
    return required_gain_db(bits, beta)
