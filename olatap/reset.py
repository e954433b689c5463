"""Figures of the reset bench: output slots after a release of RST_N that hold a sample from before it."""
import sys

import numpy as np

from olatap import measure, post, rawfile
from olatap.figures import report

# a slot matches a level when it lies within this fraction of the step from the zero level to the
# fresh samples, which is many times the paths' spread of offsets
TOLERANCE = 0.25


def slot_levels(time, output, edges):
    """Start, end and held level of every whole slot between rising clock edges, over its late part."""
    levels = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.linspace(start + post.HELD_FROM, stop, 40, endpoint=False)
        levels.append(np.interp(grid, time, output).mean())
    return np.asarray(edges[:-1]), np.asarray(edges[1:]), np.array(levels)


def classify(levels, zero, fresh):
    """Each level as 'zero', 'fresh' or 'stale', the last being a level that matches neither."""
    step = abs(fresh - zero)
    kinds = []
    for level in levels:
        if abs(level - zero) <= TOLERANCE * step:
            kinds.append("zero")
        elif abs(level - fresh) <= TOLERANCE * step:
            kinds.append("fresh")
        else:
            kinds.append("stale")
    return kinds


def reset_figures(time, output, inputs, clock, reset, vdd):
    """Slots after the last release of RST_N, against the zero level held in reset and the last slots' level.

    The zero level is the mean of the slots whose late part lies inside the reset, the earlier level that
    of the two slots before it, and the fresh level that of the last two slots. The run must show the
    earlier and fresh levels well apart from each other and from zero, and the fresh level must be the
    earlier one scaled by the input's step, or it cannot tell a stale slot from a muted or fresh one.
    """
    time = np.asarray(time, dtype=float)
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    falls = measure.crossings(time, reset, vdd / 2, rising=False)
    rises = measure.crossings(time, reset, vdd / 2, rising=True)
    if falls.size == 0 or rises.size == 0 or rises[-1] < falls[-1]:
        raise measure.MeasureError("RST_N is never asserted and then released")
    asserted, released = falls[-1], rises[-1]

    starts, stops, levels = slot_levels(time, output, edges)
    before = levels[stops <= asserted]
    inside = levels[(starts + post.HELD_FROM >= asserted) & (stops <= released)]
    after = levels[starts >= released]
    if before.size < 2 or inside.size < 1 or after.size < 4:
        raise measure.MeasureError("the run needs two slots before the reset, one held level inside it and four slots after the release")

    zero = float(inside.mean())
    earlier = float(before[-2:].mean())
    fresh = float(after[-2:].mean())
    step = abs(fresh - zero)
    if step < 10e-3 or abs(earlier - zero) < 2 * TOLERANCE * step or abs(earlier - fresh) < 2 * TOLERANCE * step:
        raise measure.MeasureError(f"the levels before the reset ({1e3 * earlier:.1f} mV), in it ({1e3 * zero:.1f} mV) "
                                   f"and at the end ({1e3 * fresh:.1f} mV) lie too close to tell a stale slot")

    # input levels behind the earlier and the last slots
    level_before = np.interp(asserted - 2 * measure.SLOT, time, inputs)
    level_after = np.interp(time[-1] - 2 * measure.SLOT, time, inputs)
    if abs(level_before) < 10e-3:
        raise measure.MeasureError("the input carries no level before the reset")
    expected = zero + (earlier - zero) * level_after / level_before
    if abs(fresh - expected) > TOLERANCE * step:
        raise measure.MeasureError(f"the last slots hold {1e3 * fresh:.1f} mV, not the fresh samples' {1e3 * expected:.1f} mV")

    kinds = classify(after, zero, fresh)
    if kinds[-1] != "fresh":
        raise measure.MeasureError("the last slot does not hold a fresh sample")
    first_fresh = starts[starts >= released][kinds.index("fresh")]
    return {
        "stale_slots": kinds.count("stale"),
        "muted_slots": kinds.count("zero"),
        "fresh_slots": kinds.count("fresh"),
        "first_fresh_ns": 1e9 * (first_fresh - released),
        "earlier_level_mv": 1e3 * earlier,
        "zero_level_mv": 1e3 * zero,
        "fresh_level_mv": 1e3 * fresh,
    }


def figures_of(folder):
    data = post.load(folder)
    vdd = post.setting(data, "v(vdd)")
    output = post.trace(data, "v(outp)") - post.trace(data, "v(outn)")
    inputs = post.trace(data, "v(inp)") - post.trace(data, "v(inn)")
    return reset_figures(post.trace(data, "time"), output, inputs, post.trace(data, "v(clk)"), post.trace(data, "v(rst_n)"), vdd)


def main():
    return report("olatap.reset", figures_of, (measure.MeasureError, rawfile.RawError))


if __name__ == "__main__":
    sys.exit(main())
