"""Phase law error model"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from tauquad import phase

PERIOD = 1e-9
SAMPLES = 8192
CODES = range(256)


class ModelError(ValueError):
    """An input that the model refuses."""


@dataclass
class Stage:
    """One stage of the chain: gain, poles, an optional zero, a high-pass and a limit.

    The stage filters its input linearly, then limits it to +/- limit with a tanh, so a large
    signal clips the way a differential pair does. A limit of zero means a linear stage.
    """
    gain: float = 1.0
    poles: list = field(default_factory=list)
    zero: float = 0.0
    coupling: float = 0.0
    limit: float = 0.0

    def check(self):
        values = [self.gain, self.zero, self.coupling, self.limit, *self.poles]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise ModelError(f"stage holds a value that is not a finite number: {self}")
        if self.gain <= 0 or any(v < 0 for v in values[1:]):
            raise ModelError(f"stage needs a positive gain and no negative time constant or limit: {self}")


def weights(code):
    """Signed I and Q weights of a code, out of 128."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < 256:
        raise ModelError(f"code {code!r} is not an integer from 0 to 255")
    x, quadrant = code % 64, code // 64
    large, small = 127 - 2 * x, 1 + 2 * x
    i_weight, q_weight = (large, small) if quadrant % 2 == 0 else (small, large)
    if quadrant in (1, 2):
        i_weight = -i_weight
    if quadrant in (2, 3):
        q_weight = -q_weight
    return i_weight, q_weight


def triangle(time, delay=0.0):
    """Unit triangle of the period, falling through zero at the delay, the way the I integrator does."""
    cycle = ((time - delay) / PERIOD + 0.25) % 1.0
    return np.where(cycle < 0.5, 1.0 - 4.0 * cycle, 4.0 * cycle - 3.0)


def summed(time, code, amplitude, offset=0.0):
    """Weighted sum of the I and Q triangles, with Q a quarter period late, in volts."""
    i_weight, q_weight = weights(code)
    i_wave = triangle(time)
    q_wave = triangle(time, PERIOD / 4)
    return amplitude * (i_weight * i_wave + q_weight * q_wave) / 128.0 + offset


def respond(wave, stage):
    """Steady-state response of one stage to one period of a periodic wave."""
    stage.check()
    spectrum = np.fft.rfft(wave)
    omega = 2 * math.pi * np.fft.rfftfreq(wave.size, PERIOD / wave.size)
    transfer = np.full(omega.shape, stage.gain, dtype=complex)

    # Apply each pole, the zero and the coupling
    for pole in stage.poles:
        transfer /= 1 + 1j * omega * pole
    transfer *= 1 + 1j * omega * stage.zero
    if stage.coupling:
        transfer *= 1j * omega * stage.coupling / (1 + 1j * omega * stage.coupling)
    output = np.fft.irfft(spectrum * transfer, wave.size)

    # Limit the large signal
    if stage.limit:
        output = stage.limit * np.tanh(output / stage.limit)
    return output


def fundamental_phase(time, wave):
    """Phase lag in degrees of the fundamental of the squared wave.

    A +/-1 square wave steps by +2 at each rising edge and by -2 at each falling edge, so its
    fundamental is (2 / (j w T)) times the sum of exp(-j w t) over rising edges less falling edges.
    The phase is therefore that of the mean of rising and falling edge phasors, the midpoint of the
    two crossings.
    """
    # Close the period, so a crossing between the last sample and the first is seen
    rising, falling = phase.crossings(np.append(time, PERIOD), np.append(wave, wave[0]), 0.0)
    if len(rising) != 1 or len(falling) != 1:
        raise ModelError(f"expected one rising and one falling crossing a period, found {len(rising)} and {len(falling)}")
    return edge_phase(rising[0], falling[0])


def edge_phase(rising, falling):
    """Phase lag in degrees of the fundamental of a square wave with one rising and one falling edge a period."""
    omega = 2 * math.pi / PERIOD
    phasor = np.exp(-1j * omega * rising) - np.exp(-1j * omega * falling)
    return math.degrees(-np.angle(phasor / 1j)) % 360.0


def law(chain, amplitude=0.15, offset=0.0, codes=CODES):
    """Phase of every code through the chain, unwrapped against the linear law."""
    if not math.isfinite(amplitude) or amplitude <= 0 or not math.isfinite(offset):
        raise ModelError(f"amplitude {amplitude!r} and offset {offset!r} must be finite, amplitude positive")
    codes = list(codes)
    time = np.arange(SAMPLES) * PERIOD / SAMPLES
    phases = []
    for code in codes:
        wave = summed(time, code, amplitude, offset)
        for stage in chain:
            wave = respond(wave, stage)
        phases.append(fundamental_phase(time, wave))
    return codes, phase.unwrap(codes, phases)


def law_error(chain, amplitude=0.15, offset=0.0, codes=CODES):
    """Error of every code against the linear law, with one common offset removed, in degrees."""
    codes, phases = law(chain, amplitude, offset, codes)
    return codes, phase.errors(codes, phases)


def chain_share(chain, front, amplitude=0.15, codes=CODES):
    """Error at the chain's output less the error at the summing node, code by code."""
    codes, at_output = law(list(front) + list(chain), amplitude, codes=codes)
    _, at_node = law(front, amplitude, codes=codes)
    difference = np.array(at_output) - np.array(at_node)
    return codes, list(difference - difference.mean()), phase.errors(codes, at_node)


# Stage tables from the converter chain bench, schematic, code 32
# Each stage's gain is the ratio of slopes at its crossing and its pole is the lag it adds. The
# inverter pole is a stand-in fitted to its 100 ps decision, since the inverter is not linear.
TABLES = {
    "ss_cold": dict(amplitude=0.153, front=[Stage(poles=[50e-12])], chain=[
        Stage(gain=2.97, poles=[37e-12], limit=0.34),
        Stage(gain=2.58, poles=[41e-12], limit=0.27),
        Stage(gain=1.96, poles=[29e-12], limit=0.58),
        Stage(gain=0.86, coupling=0.8e-9),
        Stage(gain=8.0, poles=[55e-12], limit=0.5)]),
    "ss_hot": dict(amplitude=0.120, front=[Stage(poles=[50e-12])], chain=[
        Stage(gain=2.54, poles=[34e-12], limit=0.36),
        Stage(gain=2.28, poles=[38e-12], limit=0.26),
        Stage(gain=1.90, poles=[32e-12], limit=0.58),
        Stage(gain=0.87, coupling=0.8e-9),
        Stage(gain=8.0, poles=[60e-12], limit=0.5)]),
}



# Block-fed model
# The model below takes its parts from block simulations at the corner and sample that signoff
# gives (tauquad.blocks): the triangles at the mixer inputs from the front end, each slice's
# transfer from DC sweeps of the mixers, the summing node's response from .ac, and the
# converter's lag from a transient of the converter behind the model's own summing-node waves.

SLICE_WEIGHTS = [1, 2, 4] + [8] * 15
FIT_DEGREE = 7


def time_grid():
    return np.arange(SAMPLES) * PERIOD / SAMPLES


def steering_word(weight):
    """Steering word n of a signed odd weight, with 2n - 127 = weight."""
    magnitude = abs(weight)
    return 64 + (magnitude - 1) // 2 if weight > 0 else 63 - (magnitude - 1) // 2


def word_bits(word):
    """Slice bits of a word: three binary bits, then fifteen thermometer bits."""
    if not 0 <= word < 128:
        raise ModelError(f"word {word} is not from 0 to 127")
    return [(word >> k) & 1 for k in range(3)] + [int(k < word >> 3) for k in range(15)]


def segment_bits(code):
    """I and Q slice bits of a code, as the decoder registers them."""
    i_weight, q_weight = weights(code)
    return word_bits(steering_word(i_weight)), word_bits(steering_word(q_weight))


def finite(name, values):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is empty or holds a value that is not a number")
    return values


@dataclass
class Triangles:
    """Differential I and Q triangles at the mixer inputs over one period, and their levels."""
    i: np.ndarray
    q: np.ndarray
    i_level: float
    q_level: float

    def check(self):
        for name in ("i", "q"):
            wave = finite(f"the {name} triangle", getattr(self, name))
            if wave.shape != (SAMPLES,):
                raise ModelError(f"the {name} triangle holds {wave.size} samples, not {SAMPLES}")
            if np.ptp(wave) < 1e-3:
                raise ModelError(f"the {name} triangle is flat")
        finite("the triangle levels", [self.i_level, self.q_level])

    def figures(self):
        """Peak of each triangle, and the lag of Q's fundamental behind I's less a quarter period."""
        i_phase, q_phase = (np.angle(np.fft.rfft(wave)[1]) for wave in (self.i, self.q))
        lag = math.degrees(i_phase - q_phase) % 360.0
        return {"triangle_peak_i_mv": 1e3 * np.ptp(self.i) / 2, "triangle_peak_q_mv": 1e3 * np.ptp(self.q) / 2,
                "quadrature_error_deg": (lag - 90.0 + 180.0) % 360.0 - 180.0}


@dataclass
class MixerTable:
    """One mixer's slices from DC sweeps, and the summing node's .ac response.

    plus and minus hold each slice's current into ARRAY_P less ARRAY_N along the sweep, with the
    slice on its plus and on its minus pair, so each carries the slice's own current and pair
    offset. level is the summing node's differential level along the sweep with every slice on
    its plus pair, and response its .ac transfer at 1 to 64 GHz.
    """
    sweep: np.ndarray
    level: np.ndarray
    plus: np.ndarray
    minus: np.ndarray
    response: np.ndarray

    def check(self):
        sweep = finite("the sweep", self.sweep)
        if sweep.ndim != 1 or sweep.size < FIT_DEGREE + 2 or np.any(np.diff(sweep) <= 0):
            raise ModelError("the sweep is too short or does not rise")
        if finite("the summing level", self.level).shape != sweep.shape:
            raise ModelError("the summing level and the sweep differ in length")
        for name in ("plus", "minus"):
            if finite(f"the {name} slice currents", getattr(self, name)).shape != (len(SLICE_WEIGHTS), sweep.size):
                raise ModelError(f"expected {len(SLICE_WEIGHTS)} {name} slice currents of {sweep.size} points")
        if finite("the .ac response", self.response).ndim != 1 or self.response.size < 2:
            raise ModelError("the .ac response needs the harmonics from 1 GHz")

    def fit(self, curve):
        return np.polynomial.Polynomial.fit(self.sweep, curve, FIT_DEGREE)

    def transresistance(self):
        """Summing node's volts per ampere of slice current, from the sweep with every slice on plus."""
        slope, _ = np.polyfit(self.plus.sum(axis=0), self.level, 1)
        if not slope != 0:
            raise ModelError("the summing node does not follow the slice currents")
        return slope

    def shares(self, wave):
        """Each slice's current along an input wave, on its plus and on its minus pair."""
        if np.max(np.abs(wave)) > np.max(np.abs(self.sweep)) * 1.0001:
            raise ModelError("the triangle runs outside the mixers' sweep")
        plus = np.array([self.fit(current)(wave) for current in self.plus])
        minus = np.array([self.fit(current)(wave) for current in self.minus])
        return plus, minus

    def shaping(self):
        """Summing node's response at each harmonic, against its DC gain."""
        gain = self.fit(self.level).deriv()(0.0)
        if not abs(gain) > 0:
            raise ModelError("the summing level does not move with the input")
        return self.response / gain


@dataclass
class Converter:
    """Converter's lag behind the summing node, at codes of the first quadrant by position."""
    positions: list
    lags_deg: list

    def check(self):
        if len(self.positions) != len(self.lags_deg) or len(self.positions) < 2:
            raise ModelError("the converter needs a lag at two positions or more")
        finite("the converter's lags", self.lags_deg)
        if list(self.positions) != sorted(set(self.positions)) or self.positions[0] != 0 or self.positions[-1] != 63:
            raise ModelError("the converter's positions must rise from 0 to 63")

    def lag(self, code):
        return float(np.interp(code % 64, self.positions, self.lags_deg))


def summing_waves(triangles, mixer_i, mixer_q, codes=CODES):
    """Summing-node wave of each code, with the node's response applied."""
    triangles.check()
    mixer_i.check()
    mixer_q.check()
    parts = []
    for wave, mixer in ((triangles.i, mixer_i), (triangles.q, mixer_q)):
        plus, minus = mixer.shares(wave)
        parts.append((plus, minus, mixer.transresistance(), mixer.shaping()))
    waves = {}
    for code in codes:
        spectrum = np.zeros(SAMPLES // 2 + 1, dtype=complex)
        for bits, (plus, minus, transresistance, shaping) in zip(segment_bits(code), parts):
            # Sum each slice on the pair its bit selects
            bits = np.array(bits)
            level = transresistance * (bits @ plus + (1 - bits) @ minus)

            # Filter by the summing node, keeping harmonics up to the .ac's last
            harmonics = np.fft.rfft(level)
            count = min(shaping.size, spectrum.size - 1)
            spectrum[0] += harmonics[0]
            spectrum[1:count + 1] += harmonics[1:count + 1] * shaping[:count]
        waves[code] = np.fft.irfft(spectrum, SAMPLES)
    return waves


def summing_phase(wave):
    """Phase of the squared wave about its mean, as the AC-coupled converter squares it."""
    return fundamental_phase(time_grid(), wave - np.mean(wave))


def predict(triangles, mixer_i, mixer_q, converter, codes=CODES):
    """Summing-node and output phase of every code, unwrapped against the linear law."""
    converter.check()
    codes = list(codes)
    waves = summing_waves(triangles, mixer_i, mixer_q, codes)
    at_node = [summing_phase(waves[code]) for code in codes]
    at_output = [p + converter.lag(code) for p, code in zip(at_node, codes)]
    return codes, phase.unwrap(codes, at_node), phase.unwrap(codes, at_output)


def main():
    parser = argparse.ArgumentParser(description="Phase law of ideal triangles through a chain of stages.")
    parser.add_argument("--pole", type=float, action="append", default=[], help="a pole in ps, one per option")
    parser.add_argument("--zero", type=float, default=0.0, help="a zero in ps")
    parser.add_argument("--coupling", type=float, default=0.0, help="a coupling time constant in ns")
    parser.add_argument("--offset", type=float, default=0.0, help="an input offset in mV")
    parser.add_argument("--amplitude", type=float, default=150.0, help="peak of a single triangle in mV")
    parser.add_argument("--corner", choices=sorted(TABLES), help="run the stage table of a corner instead")
    arguments = parser.parse_args()
    if arguments.corner:
        table = TABLES[arguments.corner]
        print(f"model: running 256 codes through the {arguments.corner} stage table", flush=True)
        codes, share, node = chain_share(table["chain"], table["front"], table["amplitude"])
        worst = int(np.argmax(np.abs(share)))
        print(f"chain_error_max_deg = {abs(share[worst]):.4g}")
        print(f"worst_code = {codes[worst]}")
        print(f"sum_error_max_deg = {max(abs(e) for e in node):.4g}")
        return
    stage = Stage(poles=[p * 1e-12 for p in arguments.pole], zero=arguments.zero * 1e-12,
                  coupling=arguments.coupling * 1e-9)
    print("model: running 256 codes", flush=True)
    codes, errors = law_error([stage], arguments.amplitude * 1e-3, arguments.offset * 1e-3)
    worst = int(np.argmax(np.abs(errors)))
    print(f"error_max_deg = {abs(errors[worst]):.4g}")
    print(f"worst_code = {codes[worst]}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: refused: {error}", file=sys.stderr)
        sys.exit(1)
