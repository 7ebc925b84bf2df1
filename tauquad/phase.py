"""Phase measurement"""

import math
from dataclasses import dataclass

import numpy as np

STEP_DEG = 360.0 / 256.0
DRIFT_LIMIT_DEG = 0.1


class MeasurementError(ValueError):
    """A window that the measurement refuses."""


@dataclass
class Window:
    phase_deg: float
    duty_pct: float
    shortest_pulse_ps: float
    drift_deg: float
    periods: int


def crossings(time, voltage, threshold):
    """Rising and falling threshold crossings, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal one-dimensional arrays")
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(time)):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    # Interpolate each sign change of v - threshold
    above = voltage > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    rising = at[~above[index]]
    falling = at[above[index]]
    return rising, falling


def _fundamental(rising, falling, start, stop, frequency):
    """Complex fundamental of the +1/-1 square wave between start and stop."""
    omega = 2 * math.pi * frequency
    edges = sorted([(t, +1) for t in rising] + [(t, -1) for t in falling])
    level = -edges[0][1]
    integral = 0j
    previous = start
    for t, direction in edges + [(stop, 0)]:
        # Integrate exp(-j w t) over each flat piece
        integral += level * (np.exp(-1j * omega * previous) - np.exp(-1j * omega * t)) / (1j * omega)
        previous = t
        if direction:
            level = direction
    return integral * 2 / (stop - start)


def _edges_in(rising, falling, start, stop):
    rising = np.asarray([t for t in rising if start <= t < stop])
    falling = np.asarray([t for t in falling if start <= t < stop])
    return rising, falling


def check_edges(rising, falling, periods):
    """Refuse missing, doubled or out-of-order edges."""
    if len(rising) != periods or len(falling) != periods:
        raise MeasurementError(
            f"expected {periods} rising and {periods} falling edges, found {len(rising)} and {len(falling)}")
    first_rising = rising[0] < falling[0]
    order = np.empty(2 * periods)
    order[0::2], order[1::2] = (rising, falling) if first_rising else (falling, rising)
    if np.any(np.diff(order) <= 0):
        raise MeasurementError("rising and falling edges do not alternate")


def measure(time, voltage, threshold, start, periods, frequency, reference_time):
    """Phase lag, duty cycle and shortest pulse over whole periods after start.

    The window opens in the middle of the first low pulse after start, away from every edge,
    and spans the given number of periods. The phase is the lag in degrees, in [0, 360), of the
    fundamental of the squared output against a cosine of the given frequency whose peak lies
    at reference_time.
    """
    if periods < 2 or periods % 2:
        raise MeasurementError("the window needs an even number of whole periods, two or more")
    period = 1.0 / frequency
    time = np.asarray(time, dtype=float)
    if time.size == 0 or time[0] > start or time[-1] < start + (periods + 1.5) * period:
        raise MeasurementError(f"waveform covers {time[0] if time.size else 0:.4g} to "
                               f"{time[-1] if time.size else 0:.4g} s, window needs {start:.4g} to "
                               f"{start + (periods + 1.5) * period:.4g} s")

    # Open the window in the middle of the first low pulse
    rising, falling = crossings(time, voltage, threshold)
    first_falling = falling[(falling > start) & (falling < start + period)]
    later_rising = rising[rising > first_falling[0]] if first_falling.size else rising[:0]
    if not first_falling.size or not later_rising.size or later_rising[0] > start + period * 2:
        raise MeasurementError(f"no whole low pulse within two periods after {start:.4g} s")
    earlier_falling, first_rising = first_falling, later_rising
    start = 0.5 * (earlier_falling[-1] + first_rising[0])
    stop = start + periods * period
    if time[-1] < stop:
        raise MeasurementError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, window is "
                               f"{start:.4g} to {stop:.4g} s")

    # Check the edges inside the window
    rising, falling = _edges_in(rising, falling, start, stop)
    check_edges(rising, falling, periods)

    # Fit the fundamental over the whole window and over each half
    def lag(a, b):
        r, f = _edges_in(rising, falling, a, b)
        c = _fundamental(r, f, a, b, frequency)
        return math.degrees(-np.angle(c * np.exp(1j * 2 * math.pi * frequency * reference_time)))

    middle = start + periods // 2 * period
    first, second = lag(start, middle), lag(middle, stop)
    drift = (second - first + 180.0) % 360.0 - 180.0
    if abs(drift) > DRIFT_LIMIT_DEG:
        raise MeasurementError(f"phase drifts by {drift:.3f} deg between the halves of the window")

    # Take duty and pulse widths from the same crossings
    high = [f - r for r, f in _pairs(rising, falling)]
    low = [r - f for f, r in _pairs(falling, rising)]
    duty = 100.0 * sum(high) / (len(high) * period)
    return Window(phase_deg=lag(start, stop) % 360.0, duty_pct=duty,
                  shortest_pulse_ps=1e12 * min(high + low), drift_deg=drift, periods=periods)


def _pairs(leading, trailing):
    """Each leading edge with the first trailing edge after it."""
    pairs = []
    for t in leading:
        later = trailing[trailing > t]
        if later.size:
            pairs.append((t, later[0]))
    return pairs


def unwrap(codes, phases):
    """Unwrap phases across codes in any order, against the linear law from the first."""
    codes = list(codes)
    phases = [float(p) for p in phases]
    if len(codes) != len(phases) or not codes:
        raise MeasurementError("codes and phases must be equal, non-empty lists")
    result = []
    for code, phase in zip(codes, phases):
        expected = phases[0] + STEP_DEG * (code - codes[0])
        result.append(phase + 360.0 * round((expected - phase) / 360.0))
    return result


def errors(codes, phases):
    """Error of each unwrapped phase against the linear law, with the mean offset removed."""
    ideal = np.array([STEP_DEG * (code + 0.5) for code in codes])
    difference = np.array(phases, dtype=float) - ideal
    return list(difference - difference.mean())


def smallest_step(phases):
    """Smallest step between consecutive phases, in the order given."""
    if len(phases) < 2:
        raise MeasurementError("a step needs two phases")
    return min(b - a for a, b in zip(phases[:-1], phases[1:]))


def largest_error(values):
    """Largest magnitude in a list of errors."""
    if not values:
        raise MeasurementError("no error to rank")
    return max(abs(v) for v in values)


def duty_extremes(duties):
    """Lowest and highest duty cycle of a list."""
    if not duties:
        raise MeasurementError("no duty cycle to rank")
    return min(duties), max(duties)
