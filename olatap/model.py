"""Behavioural model of the tap.

Path k of side s (s = p, n) holds, for a side's input x about the common mode, the sample

    v[s,k] = g[s,k] * (u(x) + r[s](x)) + o[s,k]
    u(x)   = (1 - eps) * (x filtered by 1 / (1 + j w tau)) + eps * (its own sample one path period earlier)

and the differential output is the held stream of v[p,k] - v[n,k]. Each term comes from a run at the
corner, and each carries only its own part:

  g, o   gain and offset of each path from its test-mode readings, used as they are. The output holds
         the tested path's sample through all eight slots, so a reading is the averaged step of one
         path period and is not scaled by eight. The readings are DC, so they hold the whole DC part of
         injection, of settling and of both followers.
  tau    time constant of the charge path (input follower and charge switches into the stack), from the
         settling of the differential stacked sample in the paths deck. It lags and rolls off the
         sampled input, which no DC reading can see.
  eps    exp(-W / tau), what is left at the close of the charge window W (whole-tap run) of the
         sample that the path held one path period earlier. At DC it is in g, so only its frequency
         dependence acts.
  r      charge injection beyond the straight line through the two test levels: a cubic fit of the
         jump of the stacked sample at the close of the charge window against the level, in the paths
         deck. It bends the gain of inputs larger than the test levels.
  kT/C   noise kT/C1 + kT/C2 sampled onto each stacked pair, with the bus reset's kT/Cbus shared onto
         it, referred to the input and spread over the Nyquist band. Capacitances are read from the
         netlist that the runs simulate.

Sample n is taken at the close of its charge window, t_c after the edge of slot n + 1, and read in slot
n + d. The output's transition from one sample to the next, taken from the in-use step of the whole-tap
run, gives within a slot (u from the clock edge)

    y(u) = alpha(u) * Y[n-1] + beta(u) * v[n],    Y[n] = alpha_late * Y[n-1] + beta_late * v[n]

where Y is the held level late in a slot and alpha_late is the output's memory of the previous sample.
The tap's response at the frequency f (w = 2 pi f, T the slot) is then

    H(f)    = mean(g) * (1 / (1 + j w tau)) * (1 - eps) / (1 - eps exp(-j w 8T)) * Hout(f) * exp(-j w ((d - 1) T - t_c))
    Hout(f) = [B(f) + A(f) exp(-j w T) beta_late / (1 - alpha_late exp(-j w T))] / T

with A and B the Fourier integrals of alpha and beta over one slot. The eight path gains put images of
a tone at f at 10k +- f MHz (k = 1 to 7) with |G_k / G_0| |Hout(f_image) / Hout(f)|, G_k being their
discrete Fourier coefficients, and the offsets O_k put spurs at 10k MHz of 2 |O_k| |Hout(10k MHz)|.
A trim code c scales the gain by the factor that the trim deck gives it against code 0.
"""

import dataclasses
import json
import math

import numpy as np
from scipy.constants import k as BOLTZMANN

SIDES = ("p", "n")
PATHS = 8
CODES = 16


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Tap:
    gains: dict
    offsets: dict
    slot: float
    close: float
    window: float
    tau: float
    injection: dict
    test_level: float
    hold_step: float
    alpha: list
    beta: list
    late_from: float
    trim_db: list
    capacitors: dict
    bus_capacitance: float
    kelvin: float

    def __post_init__(self):
        for name in ("gains", "offsets", "injection", "capacitors"):
            missing = [side for side in SIDES if side not in getattr(self, name)]
            if missing:
                raise ModelError(f"{name} has no side {', '.join(missing)}")
        for side in SIDES:
            if len(self.gains[side]) != PATHS or len(self.offsets[side]) != PATHS:
                raise ModelError(f"side {side} needs {PATHS} gains and offsets")
            if len(self.injection.get(side, ())) != 4:
                raise ModelError(f"side {side} needs four injection coefficients")
        if len(self.trim_db) != CODES:
            raise ModelError(f"the trim curve needs {CODES} codes")
        if len(self.alpha) != len(self.beta) or len(self.alpha) < 2:
            raise ModelError("the hold shape needs alpha and beta on one grid")
        values = [self.slot, self.window, self.tau, self.test_level, self.hold_step, self.bus_capacitance, self.kelvin]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError("slot, window, tau, test level, hold step, bus capacitance and temperature must be positive")
        if not np.all(np.isfinite(np.concatenate([np.ravel(self.gains[side]) for side in SIDES]))):
            raise ModelError("a path gain is not finite")

    def differential_gains(self):
        return (np.asarray(self.gains["p"]) + np.asarray(self.gains["n"])) / 2

    def differential_offsets(self):
        return np.asarray(self.offsets["p"]) - np.asarray(self.offsets["n"])

    def late(self):
        grid = self.hold_step * (np.arange(len(self.alpha)) + 0.5)
        inside = grid >= self.late_from
        return float(np.mean(np.asarray(self.alpha)[inside])), float(np.mean(np.asarray(self.beta)[inside]))

    def residual(self):
        return math.exp(-self.window / self.tau)


def hold(tap, frequency):
    """Hout(f): the held output's response to the sample stream, from the hold shape."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[..., None]
    grid = tap.hold_step * (np.arange(len(tap.alpha)) + 0.5)
    rotation = np.exp(-1j * omega * grid) * tap.hold_step
    a = np.sum(np.asarray(tap.alpha) * rotation, axis=-1)
    b = np.sum(np.asarray(tap.beta) * rotation, axis=-1)
    alpha_late, beta_late = tap.late()
    delay = np.exp(-1j * omega[..., 0] * tap.slot)
    return (b + a * delay * beta_late / (1 - alpha_late * delay)) / tap.slot


def settling(tap, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    eps = tap.residual()
    return (1 - eps) / (1 - eps * np.exp(-1j * omega * PATHS * tap.slot)) / (1 + 1j * omega * tap.tau)


def response(tap, frequency, code):
    """H(f) of the tap at delay code d, without trim."""
    if not 1 <= code <= 7:
        raise ModelError(f"delay code {code} has no delay")
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    latency = np.exp(-1j * omega * ((code - 1) * tap.slot - tap.close))
    return tap.differential_gains().mean() * settling(tap, frequency) * hold(tap, frequency) * latency


def group_delay(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("group delay needs two or more rising frequencies")
    return -np.gradient(np.unwrap(np.angle(values)), 2 * np.pi * frequency)


def injection_factor(tap, amplitude):
    """Gain of a tone of this amplitude on each side against the test levels, from the injection's cubic.

    The test readings hold the straight line through the two test levels, so only the cubic's bend
    about that line reaches the fundamental: c3 (3/4 A^2 - a^2).
    """
    bends = [tap.injection[side][3] * (0.75 * amplitude**2 - tap.test_level**2) for side in SIDES]
    return 1 + float(np.mean(bends))


def tone_gain_db(tap, frequency, amplitude, trim, code=1):
    """Gain of a differential tone of this amplitude (each side's peak) at a trim code."""
    if not 0 <= trim < CODES:
        raise ModelError(f"trim code {trim} does not exist")
    gain = abs(response(tap, frequency, code)) * injection_factor(tap, amplitude)
    return 20 * math.log10(gain) + tap.trim_db[trim]


def trim_search(tap, frequency, amplitude, target_db):
    """The trim code whose predicted gain lies nearest the target, and that gain."""
    gains = [tone_gain_db(tap, frequency, amplitude, code) for code in range(CODES)]
    best = int(np.argmin([abs(gain - target_db) for gain in gains]))
    return best, gains[best]


def fourier(values):
    values = np.asarray(values, dtype=float)
    return np.fft.fft(values) / values.size


def images_dbc(tap, frequency):
    """Mismatch images of a tone at f, at k x 10 MHz - f and + f for k = 1 to 7, in dBc."""
    coefficients = fourier(tap.differential_gains())
    rate = 1 / (PATHS * tap.slot)
    own = abs(hold(tap, frequency))
    images = {}
    for k in range(1, PATHS):
        for sign, label in ((-1, "minus"), (1, "plus")):
            image = k * rate + sign * frequency
            ratio = abs(coefficients[k] / coefficients[0]) * abs(hold(tap, abs(image))) / own
            images[f"{k}_{label}"] = 20 * math.log10(max(ratio, 1e-30))
    return images


def offset_spurs_dbc(tap, frequency, amplitude):
    """Spurs of the path offsets at k x 10 MHz against a differential tone of this amplitude (each side's peak).

    The held output is continuous, so its line at k x 10 MHz has the one-sided amplitude 2 |O_k| |Hout|
    for every k from 1 to 7, k = 4 included, as the tone has against its own peak. Only the sample
    stream, which the model never measures, has a single Nyquist bin at 40 MHz.
    """
    coefficients = fourier(tap.differential_offsets())
    rate = 1 / (PATHS * tap.slot)
    tone = abs(response(tap, frequency, 1)) * 2 * amplitude
    return {str(k): 20 * math.log10(max(2 * abs(coefficients[k]) * abs(hold(tap, k * rate)), 1e-30) / tone) for k in range(1, PATHS)}


def kt_noise(tap):
    """Input-referred sampled noise: differential rms (V) and its density over the Nyquist band (V/rtHz)."""
    variance = 0.0
    for side in SIDES:
        first, second = (np.asarray(tap.capacitors[side][name], dtype=float) for name in ("c1", "c2"))
        if first.size != PATHS or second.size != PATHS or np.any(first <= 0) or np.any(second <= 0):
            raise ModelError(f"side {side} needs two positive capacitors a path")
        stack = first * second / (first + second)
        sampled = BOLTZMANN * tap.kelvin * (1 / first + 1 / second) / 4
        reset = BOLTZMANN * tap.kelvin * tap.bus_capacitance / (4 * stack**2)
        variance += float(np.mean(sampled + reset))
    return math.sqrt(variance), math.sqrt(variance * 2 * tap.slot)


def predictions(tap, frequencies, tone_hz, amplitude, spur_hz):
    """Every curve and level that the model predicts, for model.json."""
    curves = {code: response(tap, frequencies, code) for code in range(1, 8)}
    noise_rms, noise_density = kt_noise(tap)
    return {
        "frequencies_hz": list(map(float, frequencies)),
        "gain_db": {str(code): list(20 * np.log10(np.abs(values))) for code, values in curves.items()},
        "group_delay_ns": {str(code): list(1e9 * group_delay(frequencies, values)) for code, values in curves.items()},
        "trim_gain_db": [tone_gain_db(tap, tone_hz, amplitude, code) for code in range(CODES)],
        "images_dbc": images_dbc(tap, spur_hz),
        "offset_spurs_dbc": offset_spurs_dbc(tap, spur_hz, amplitude),
        "kt_noise_uv": 1e6 * noise_rms,
        "kt_noise_nv": 1e9 * noise_density,
    }


REQUIRED = ("corner", "parameters", "figures", "frequencies_hz", "gain_db", "group_delay_ns", "trim_gain_db", "images_dbc")


def save(path, corner, tap, figures, predicted):
    record = {"corner": corner, "parameters": dataclasses.asdict(tap), "figures": figures, **predicted}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1, default=lambda value: value.tolist())


def load(path):
    """A model.json with every field that the datasheet reads, and the Tap of its parameters."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    missing = [name for name in REQUIRED if name not in record]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    try:
        tap = Tap(**record["parameters"])
    except TypeError as error:
        raise ModelError(f"{path}: {error}") from None
    codes = [str(code) for code in range(1, 8)]
    if sorted(record["gain_db"]) != codes or sorted(record["group_delay_ns"]) != codes:
        raise ModelError(f"{path} needs gain and group delay for delay codes 1 to 7")
    if len(record["trim_gain_db"]) != CODES:
        raise ModelError(f"{path} needs the gain at {CODES} trim codes")
    return record, tap
