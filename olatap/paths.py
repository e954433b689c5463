import os
import sys

import numpy as np

from olatap import measure, rawfile
from olatap.figures import report

SLOT = 12.5e-9
PATHS = 8
LOW_CYCLE = 2
HIGH_CYCLE = 4
SIDES = {"p": ("v(busp)", "v(inp)"), "n": ("v(busn)", "v(inn)")}

# the bus is read just before the read window closes, the input at the close of the charge window
READ_LEAD = 0.1e-9
CHARGE_LAG = 0.1e-9
LEAST_STEP = 1e-3

# an input that moves between a path's sample and its read reaches the held stack through the off
# charge switches, so every reading used must see a still input
STILL = 0.05


def read_time(path, cycle):
    return (cycle * PATHS + path + 2) * SLOT - READ_LEAD


def charge_time(path, cycle):
    return (cycle * PATHS + path + 1) * SLOT + CHARGE_LAG


def sample(data, name, moment):
    try:
        time = data["time"]
        trace = data[name]
    except KeyError as error:
        raise measure.MeasureError(f"the run saved no {error.args[0]}") from None
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasureError(f"{moment:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    return float(np.interp(moment, time, trace))


def above_reference(data, name, moment):
    return sample(data, name, moment) - sample(data, "v(vref)", moment)


def steps(data):
    """Input and bus steps of each path, from its low and its high read.

    Both are taken against VREF at their own moment, because the stack is referred to C1's bottom plate
    at the read and the input to VREF at the close of the charge window, and VREF still moves a little.
    """
    result = {}
    for side, (bus, source) in SIDES.items():
        for path in range(PATHS):
            step_in = above_reference(data, source, charge_time(path, HIGH_CYCLE)) - above_reference(data, source, charge_time(path, LOW_CYCLE))
            if abs(step_in) < LEAST_STEP:
                raise measure.MeasureError(f"the input of side {side} did not step")
            for cycle in (LOW_CYCLE, HIGH_CYCLE):
                moved = above_reference(data, source, read_time(path, cycle)) - above_reference(data, source, charge_time(path, cycle))
                if abs(moved) > STILL * abs(step_in):
                    raise measure.MeasureError(f"the input of side {side} moved between the sample and the read of path {path} in cycle {cycle}")
            step_out = above_reference(data, bus, read_time(path, HIGH_CYCLE)) - above_reference(data, bus, read_time(path, LOW_CYCLE))
            result[f"{side}{path}"] = (step_in, step_out)
    return result


def figures(measured):
    gains = {name: step_out / step_in for name, (step_in, step_out) in measured.items()}
    values = np.array(list(gains.values()))
    if np.any(values <= 0):
        raise measure.MeasureError("a path does not pass the step with its sign")
    mean = values.mean()

    # differential gain of each path: P less N at the bus over P less N at the input
    differential = []
    for path in range(PATHS):
        in_p, out_p = measured[f"p{path}"]
        in_n, out_n = measured[f"n{path}"]
        differential.append((out_p - out_n) / (in_p - in_n))
    differential = np.array(differential)
    if np.any(differential <= 0):
        raise measure.MeasureError("a path does not pass the differential step with its sign")

    result = {
        "stacked_gain": mean,
        "gain_spread_pct": 100 * (values.max() - values.min()) / mean,
        "differential_gain": differential.mean(),
        "differential_spread_pct": 100 * (differential.max() - differential.min()) / differential.mean(),
    }
    result.update({f"gain_{name}": value for name, value in gains.items()})
    result.update({f"differential_gain_{path}": value for path, value in enumerate(differential)})
    return result


def main(argv):
    return report("olatap.paths", lambda folder: figures(steps(rawfile.read(os.path.join(folder, "paths.raw")))),
                  (measure.MeasureError, rawfile.RawError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
