"""Input-referred noise of the tap at 5 MHz, estimated from static .noise runs.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise of the held output is put together from three parts that add in power. The sampled
part is the variance of the stacked sample in track, as .noise integrates it, spread over
the 40 MHz Nyquist band of the 80 MHz output and referred to the input through the track
gain. The reset part is the kT/C of each bus at its reset, which the read shares with the
stack, referred and spread in the same way. The read part is the output density at 5 MHz
with a path stacked on its bus, referred to the input through the static tap gain.

This is an estimate. It leaves out the source resistance's own noise, the noise of the
switch drives, and any noise carried from one slot into the next. The static tap gain has
no reset dip and no hold, which lower the real gain by about 0.7 dB, so the read part reads
that much low. The sampled part is taken as white over the band, which holds while the
input followers' flicker noise stays small against their folded thermal noise.
"""

import math
import os
import re
import sys

from scipy.constants import k as BOLTZMANN
from scipy.constants import zero_Celsius

from olatap.figures import report

CLOCK_HZ = 80e6
FIGURES = (
    "track_gain",
    "bus_cap_ff",
    "stacked_bus_cap_ff",
    "read_gain",
    "track_noise_uv",
    "read_density_nv",
    "celsius",
)
LINE = re.compile(r"\s*(\w+)\s*=\s*(\S*)\s*")


class NoiseError(ValueError):
    pass


def spread(variance, clock_hz=CLOCK_HZ):
    """Density in V/rtHz of a white sampled sequence of this variance over its Nyquist band."""
    return math.sqrt(variance / (clock_hz / 2))


def kt_over_c(capacitance, kelvin):
    return BOLTZMANN * kelvin / capacitance


def in_power(*parts):
    return math.sqrt(sum(part * part for part in parts))


def parse(text):
    printed = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        if match and match.group(1) in FIGURES:
            printed.setdefault(match.group(1), []).append(match.group(2))

    figures = {}
    for name in FIGURES:
        values = printed.get(name)
        if not values:
            raise NoiseError(f"the run printed no {name}")
        if len(values) > 1:
            raise NoiseError(f"the run printed {name} {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise NoiseError(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{name} is {value}")
        if name != "celsius" and value <= 0:
            raise NoiseError(f"{name} = {value:g} must be positive")
        figures[name] = value

    if figures["stacked_bus_cap_ff"] <= figures["bus_cap_ff"]:
        raise NoiseError("the stack adds no capacitance to the bus")
    if figures["celsius"] <= -zero_Celsius:
        raise NoiseError(f"celsius = {figures['celsius']:g} is below absolute zero")
    return figures


def estimate(figures):
    track_gain = figures["track_gain"]
    bus = 1e-15 * figures["bus_cap_ff"]
    stacked = 1e-15 * figures["stacked_bus_cap_ff"]
    stack = stacked - bus
    kelvin = figures["celsius"] + zero_Celsius

    sampled = spread((1e-6 * figures["track_noise_uv"]) ** 2) / track_gain

    # both buses are reset, and the read leaves bus / stack of that charge's voltage on the stacked sample
    reset = spread(2 * kt_over_c(bus, kelvin) * (bus / stack) ** 2) / track_gain

    tap_gain = track_gain * (stack / stacked) * figures["read_gain"]
    read = 1e-9 * figures["read_density_nv"] / tap_gain

    return {
        "noise_nv": 1e9 * in_power(sampled, reset, read),
        "sampled_nv": 1e9 * sampled,
        "reset_nv": 1e9 * reset,
        "read_nv": 1e9 * read,
        "tap_gain_db": 20 * math.log10(tap_gain),
    }


def run_log(folder):
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as log:
            return log.read()
    except OSError as error:
        raise NoiseError(f"cannot read the run's log: {error}") from None


def main():
    return report("olatap.noise", lambda folder: estimate(parse(run_log(folder))), (NoiseError,))


if __name__ == "__main__":
    sys.exit(main())
