"""Small-signal model of the two-stage OTA in the MDAC hold"""

import math
from dataclasses import dataclass

import numpy as np

from skimdacsizer.budget import SETTLING_BAND, BudgetError, Response, step_response

# Nodes of the half circuit
SUM, PAIR, FIRST, BUFFER, OUT = range(5)

# Frequency sweep of the loop gain, by count
SWEEP_START_HZ = 1e3
SWEEP_STOP_HZ = 1e12
SWEEP_POINTS = 2400
BISECTIONS = 60


@dataclass(frozen=True)
class HalfCircuit:
    """Small-signal values of one half of the OTA in SI units

    gm1 and gds1 belong to the input pair, gm2 and gds2 to the pfet cascode, gm3 and gds3 to the nfet cascode, gds4 to
    the first-stage load, gm5 and gds5 to the second-stage driver and gds6 to its load. c_pair is the capacitance of
    the pair's drain, c_first that of the first-stage output to ground, c_buffer that of the nfet cascode's source,
    c_bridge the driver's gate-drain capacitance, c_out the output's own capacitance to ground and cc the compensation
    capacitor.
    """

    gm1: float
    gds1: float
    gm2: float
    gds2: float
    gm3: float
    gds3: float
    gds4: float
    gm5: float
    gds5: float
    gds6: float
    c_pair: float
    c_first: float
    c_buffer: float
    c_bridge: float
    c_out: float
    cc: float
    cin: float

    def check(self):
        for name, value in vars(self).items():
            if not math.isfinite(value) or value < 0 or (value == 0 and name.startswith("g")):
                raise BudgetError(f"small-signal value {name} = {value!r} is not usable")
        return self


@dataclass
class Loop:
    gain_db: float
    unity_gain_hz: float
    crossover_hz: float
    phase_margin_deg: float
    gain_margin_db: float
    response: Response

    @property
    def settling_s(self):
        return self.response.settling


@dataclass(frozen=True)
class OpenLoop:
    gain_db: float
    unity_gain_hz: float
    phase_margin_deg: float


def matrices(half, cs, cf, cload):
    """Return the conductance and capacitance matrices of the half circuit and the pair's transconductance

    The pair's current enters its drain node, and the caller places the pair's control: the summing node when the
    loop is closed, or a test source when it is broken.
    """
    half.check()
    size = OUT + 1
    g = np.zeros((size, size))
    c = np.zeros((size, size))

    # Pair's output conductance to the tail, an AC ground for a differential signal
    g[PAIR, PAIR] += half.gds1

    # Common-gate device from source to drain, with its gate at AC ground
    def common_gate(source, drain, gm, gds):
        g[source, source] += gm + gds
        g[source, drain] -= gds
        g[drain, source] -= gm + gds
        g[drain, drain] += gds

    common_gate(PAIR, FIRST, half.gm2, half.gds2)
    common_gate(BUFFER, FIRST, half.gm3, half.gds3)
    g[BUFFER, BUFFER] += half.gds4

    # Second stage
    g[OUT, FIRST] += half.gm5
    g[OUT, OUT] += half.gds5 + half.gds6

    # Capacitors
    def bridge(a, b, value):
        c[a, a] += value
        c[b, b] += value
        c[a, b] -= value
        c[b, a] -= value

    c[SUM, SUM] += cs + half.cin
    bridge(SUM, OUT, cf)
    c[PAIR, PAIR] += half.c_pair
    c[FIRST, FIRST] += half.c_first
    bridge(FIRST, OUT, half.c_bridge)
    c[BUFFER, BUFFER] += half.c_buffer
    bridge(BUFFER, OUT, half.cc)
    c[OUT, OUT] += half.c_out + cload
    return g, c, half.gm1


def dc_gain(half):
    """Return the OTA's differential DC gain, from the pair's gate to the output"""
    g, _, gm = matrices(half, 1.0, 1.0, 0.0)
    inner = g[1:, 1:]
    drive = np.zeros(OUT)
    drive[PAIR - 1] = gm
    return abs(np.linalg.solve(inner, drive)[OUT - 1])


def responses(half, cs, cf, cload):
    """Return a function of frequency that gives the return ratio of the loop broken at the pair's gate and the OTA's gain"""
    g, c, gm = matrices(half, cs, cf, cload)
    drive = np.zeros(OUT + 1, dtype=complex)
    drive[PAIR] = gm

    def at(frequency):
        nodes = np.linalg.solve(g + 2j * math.pi * frequency * c, drive)
        return -nodes[SUM], -nodes[OUT]

    return at


def sweep(half, cs, cf, cload, frequencies):
    """Return the return ratio and the OTA's gain at every frequency of an array, solved together"""
    g, c, gm = matrices(half, cs, cf, cload)
    drive = np.zeros((len(frequencies), OUT + 1, 1), dtype=complex)
    drive[:, PAIR, 0] = gm
    systems = g[None] + 2j * math.pi * np.asarray(frequencies)[:, None, None] * c[None]
    nodes = np.linalg.solve(systems, drive)[:, :, 0]
    return -nodes[:, SUM], -nodes[:, OUT]


def _crossing(function, low, high):
    """Bisect on a log frequency scale for a sign change of function between low and high"""
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop(half, cs, cf, cload, band=SETTLING_BAND, sweep_points=SWEEP_POINTS, samples=None):
    """Return gain, unity-gain frequency, loop crossover, margins and step settling of the closed half circuit

    Fewer sweep points and step samples give a coarser answer for an optimiser's many calls; the crossings are still
    refined by bisection.
    """
    at = responses(half, cs, cf, cload)
    frequencies = np.geomspace(SWEEP_START_HZ, SWEEP_STOP_HZ, sweep_points)
    ratios, gains = sweep(half, cs, cf, cload, frequencies)
    phases = np.degrees(np.unwrap(np.angle(ratios)))
    if abs(ratios[0]) <= 1:
        raise BudgetError(f"the loop gain is {abs(ratios[0]):.3g} at {SWEEP_START_HZ:g} Hz, so the loop never crosses over")
    if ratios[0].real <= 0:
        raise BudgetError(f"the loop gain at {SWEEP_START_HZ:g} Hz has a phase of {phases[0]:.0f} deg, so the feedback is not negative")

    # Crossover of the loop and unity gain of the OTA
    below = np.nonzero(np.abs(ratios) < 1)[0]
    if not len(below):
        raise BudgetError(f"the loop gain stays above 1 up to {SWEEP_STOP_HZ:g} Hz")
    index = below[0]
    crossover = _crossing(lambda f: abs(at(f)[0]) - 1, frequencies[index - 1], frequencies[index])
    under = np.nonzero(np.abs(gains) < 1)[0]
    if not len(under):
        raise BudgetError(f"the OTA gain stays above 1 up to {SWEEP_STOP_HZ:g} Hz")
    unity = _crossing(lambda f: abs(at(f)[1]) - 1, frequencies[under[0] - 1], frequencies[under[0]])

    # Phase at the crossover, unwrapped from the sweep point below it
    phase = phases[index - 1] + math.degrees(np.angle(at(crossover)[0] / ratios[index - 1]))
    margin = 180 + phase

    # Gain margin where the unwrapped phase first reaches -180 degrees, if it does within the sweep
    gain_margin = math.inf
    past = np.nonzero(phases <= -180)[0]
    if len(past):
        place = past[0]
        base = ratios[place - 1]
        turn = _crossing(lambda f: phases[place - 1] + math.degrees(np.angle(at(f)[0] / base)) + 180,
                         frequencies[place - 1], frequencies[place])
        gain_margin = -20 * math.log10(abs(at(turn)[0]))

    # Step of the input capacitor's far plate, as the reference switches in the hold
    g, c, gm = matrices(half, cs, cf, cload)
    g[PAIR, SUM] -= gm
    inverse = np.linalg.inv(c)
    start = inverse @ np.array([cs, 0.0, 0.0, 0.0, 0.0])
    output = np.zeros(OUT + 1)
    output[OUT] = 1.0
    response = step_response(-inverse @ g, start, output, band, samples=samples)
    return Loop(20 * math.log10(dc_gain(half)), unity, crossover, margin, gain_margin, response)


def dc_phase(phases):
    """Return the phase at DC, the multiple of 180 degrees nearest the sweep's first phase

    The first-stage pole can lie near the sweep's start, so the first phase is already some degrees past the DC phase,
    which the benches read at 10 Hz.
    """
    return 180 * round(phases[0] / 180)


def open_loop(half, cload, sweep_points=SWEEP_POINTS):
    """Return gain, unity-gain frequency and open-loop phase margin of the OTA alone with a load on each output"""
    at = responses(half, 0.0, 0.0, cload)
    frequencies = np.geomspace(SWEEP_START_HZ, SWEEP_STOP_HZ, sweep_points)
    gains = sweep(half, 0.0, 0.0, cload, frequencies)[1]
    phases = np.degrees(np.unwrap(np.angle(gains)))
    under = np.nonzero(np.abs(gains) < 1)[0]
    if abs(gains[0]) <= 1 or not len(under):
        raise BudgetError("the OTA gain does not cross unity within the sweep")
    index = under[0]
    unity = _crossing(lambda f: abs(at(f)[1]) - 1, frequencies[index - 1], frequencies[index])
    phase = phases[index - 1] + math.degrees(np.angle(at(unity)[1] / gains[index - 1]))
    return OpenLoop(20 * math.log10(dc_gain(half)), unity, 180 + phase - dc_phase(phases))


def scaled_loop(half, cload, beta, sweep_points=SWEEP_POINTS):
    """Return the crossover and phase margin of the OTA's open-loop gain times a feedback factor, as the ac bench reads them"""
    at = responses(half, 0.0, 0.0, cload)
    frequencies = np.geomspace(SWEEP_START_HZ, SWEEP_STOP_HZ, sweep_points)
    gains = beta * sweep(half, 0.0, 0.0, cload, frequencies)[1]
    phases = np.degrees(np.unwrap(np.angle(gains)))
    under = np.nonzero(np.abs(gains) < 1)[0]
    if abs(gains[0]) <= 1 or not len(under):
        raise BudgetError(f"the gain times {beta:g} does not cross unity within the sweep")
    index = under[0]
    crossover = _crossing(lambda f: beta * abs(at(f)[1]) - 1, frequencies[index - 1], frequencies[index])
    phase = phases[index - 1] + math.degrees(np.angle(at(crossover)[1] / (gains[index - 1] / beta)))
    return crossover, 180 + phase - dc_phase(phases)
