import os
import sys

import numpy as np

from olatap import measure, rawfile, stimulus
from olatap.figures import report

ENABLES = [f"v(xdut.ce{k})" for k in range(8)] + [f"v(xdut.re{k})" for k in range(8)]
RESAMPLE_STEP = 0.1e-9


def load(folder):
    return rawfile.read(os.path.join(folder, "tap.raw"))


def trace(data, name):
    try:
        return data[name]
    except KeyError:
        raise measure.MeasureError(f"the run saved no {name}") from None


def window(data, span, name):
    start, stop = span
    points = int(round((stop - start) / RESAMPLE_STEP))
    return measure.resample(trace(data, "time"), trace(data, name), start, stop, points)


def differential(data, span, plus, minus):
    return window(data, span, plus) - window(data, span, minus)


def tone_bin(frequency, span):
    index = frequency * (span[1] - span[0])
    if abs(index - round(index)) > 1e-6:
        raise measure.MeasureError(f"{frequency:g} Hz is not coherent in the window")
    return int(round(index))


def gap_margin_ns(data, vdd):
    time = trace(data, "time")
    enables = [trace(data, name) for name in ENABLES]
    return 1e9 * measure.gap_margin(time, enables, trace(data, "v(clk)"), trace(data, "v(xdut.xclkdrv.wcharge)"), vdd / 2)


HEADROOM = {
    "tail_headroom_mv": ["xinbufp.xtail.msky130_fd_pr__nfet_01v8", "xinbufn.xtail.msky130_fd_pr__nfet_01v8"],
    "replica_headroom_mv": ["xbias.xrtail.msky130_fd_pr__nfet_01v8"],
    "pullup_headroom_mv": ["xoutbufp.xpullup.msky130_fd_pr__pfet_01v8", "xoutbufn.xpullup.msky130_fd_pr__pfet_01v8"],
}


def headroom_mv(data, span, devices):
    """Least |vds| - |vdsat| of a group of devices over the window, in mV."""
    time = trace(data, "time")
    inside = (time >= span[0]) & (time <= span[1])
    if not np.any(inside):
        raise measure.MeasureError("no time point in the headroom window")
    least = []
    for device in devices:
        vds = np.abs(trace(data, f"v(@m.xdut.{device}[vds])")[inside])
        vdsat = np.abs(trace(data, f"v(@m.xdut.{device}[vdsat])")[inside])
        least.append(np.min(vds - vdsat))
    return 1e3 * float(min(least))


PLATES = [f"x{side}{path}{node}" for side in "pn" for path in range(8) for node in ("b1", "b2", "a2")]


def plate_trace(data, plate, array="xdut.xarray"):
    """A floating plate of the array under its extracted name (xp0_b2) or, failing that, its schematic one (xp0.b2)."""
    instance, node = plate[:3], plate[3:]
    for name in (f"v({array}.{instance}_{node})", f"v({array}.{instance}.{node})"):
        if name in data:
            return data[name]
    raise measure.MeasureError(f"the run saved neither v({array}.{instance}_{node}) nor v({array}.{instance}.{node})")


def held_plate_mv(data, span):
    """Least voltage of any path's floating plates over the window, in mV."""
    time = trace(data, "time")
    inside = (time >= span[0]) & (time <= span[1])
    if not np.any(inside):
        raise measure.MeasureError("no time point in the plate window")
    return 1e3 * float(min(np.min(plate_trace(data, plate)[inside]) for plate in PLATES))


# offset spurs inside the 20 MHz band and the next two above it (10 to 40 MHz)
BAND_ORDERS = range(1, 5)


def tone(data, code, vdd):
    span = stimulus.TONE_WINDOW
    vin = differential(data, span, "v(inp)", "v(inn)")
    vout = differential(data, span, "v(outp)", "v(outn)")
    index = tone_bin(stimulus.TONE_HZ, span)
    per_path_rate = tone_bin(stimulus.PATH_RATE_HZ, span)
    return {
        "gain_db": measure.gain_db(vin, vout, index),
        "hd3_dbc": measure.harmonic_dbc(vout, index, 3),
        "offset_spur_dbc": measure.offset_spur_dbc(vout, index, per_path_rate, BAND_ORDERS),
        "latency_ns": 1e9 * measure.latency(vin, vout, index, stimulus.TONE_HZ, measure.nominal_delay(code)),
        "power_mw": measure.mean_power_mw(trace(data, "time"), trace(data, "i(vdd)"), vdd, *span),
        "gap_margin_ns": gap_margin_ns(data, vdd),
        "held_plate_mv": held_plate_mv(data, span),
        **{name: headroom_mv(data, span, devices) for name, devices in HEADROOM.items()},
    }


def delay(data, code, vdd):
    span = stimulus.DELAY_WINDOW
    vin = differential(data, span, "v(inp)", "v(inn)")
    vout = differential(data, span, "v(outp)", "v(outn)")
    bins = [tone_bin(index * stimulus.DELAY_GRID_HZ, span) for index in stimulus.DELAY_BINS]
    frequencies = np.array(stimulus.DELAY_BINS) * stimulus.DELAY_GRID_HZ
    nominal = measure.nominal_delay(code)
    response = measure.transfer(vin, vout, bins)
    middles, delays = measure.group_delay(frequencies, response, nominal)
    per_path_rate = tone_bin(stimulus.PATH_RATE_HZ, span)
    return {
        "gd_ripple_ns": 1e9 * measure.ripple(delays),
        "floor_uv": 1e6 * measure.floor_rms(vout, bins, per_path_rate, tone_bin(stimulus.DELAY_FLOOR_HZ, span)),
        "delay_error_ns": 1e9 * (delays.mean() - nominal),
        "gap_margin_ns": gap_margin_ns(data, vdd),
        **{f"gd_{int(middle // 1e3)}khz_ns": 1e9 * value for middle, value in zip(middles, delays)},
        **{f"pd_{int(frequency // 1e3)}khz_ns": 1e9 * value
           for frequency, value in zip(frequencies, measure.phase_delay(frequencies, response, nominal))},
    }


def delay_single(data, code, vdd):
    """Gain and phase delay of the one tone of a single-tone delay run, at the frequency that the deck carries."""
    span = stimulus.SINGLE_TONE_WINDOW
    frequency = 1e6 * setting(data, "v(tonemhz)")
    index = tone_bin(frequency, span)
    vin = differential(data, span, "v(inp)", "v(inn)")
    vout = differential(data, span, "v(outp)", "v(outn)")
    response = measure.transfer(vin, vout, [index])
    return {
        "gain_db": float(20 * np.log10(abs(response[0]))),
        "pd_ns": 1e9 * float(measure.phase_delay([frequency], response, measure.nominal_delay(code))[0]),
    }


def check_sequencer(data, span, vdd, names=("v(xdut.ce0)", "v(xdut.re0)")):
    """Each enable must rise once a path period, because d_cosim leaves them still if its library did not load."""
    time = trace(data, "time")
    inside = (time >= span[0]) & (time <= span[1])
    periods = int((span[1] - span[0]) / (measure.PATHS * measure.SLOT))
    for name in names:
        rises = measure.crossings(time[inside], trace(data, name)[inside], vdd / 2, rising=True)
        if abs(rises.size - periods) > 1:
            raise measure.MeasureError(f"{name} rose {rises.size} times in {periods} path periods")


def spur(data, code, vdd):
    span = stimulus.SPUR_WINDOW
    check_sequencer(data, span, vdd)
    vout = differential(data, span, "v(outp)", "v(outn)")
    index = tone_bin(stimulus.SPUR_HZ, span)
    per_path_rate = tone_bin(stimulus.PATH_RATE_HZ, span)
    return {
        "image_dbc": measure.image_dbc(vout, index, per_path_rate),
        "offset_spur_dbc": measure.offset_spur_dbc(vout, index, per_path_rate, BAND_ORDERS),
    }


def average(data, span, plus, minus):
    return float(np.mean(differential(data, span, plus, minus)))


def earlier(span, lag):
    return (span[0] - lag, span[1] - lag)


def step_gain(data, high, low, input_lag=0.0):
    """Output step over input step between two windows, with the input taken input_lag earlier."""
    output = average(data, high, "v(outp)", "v(outn)") - average(data, low, "v(outp)", "v(outn)")
    inputs = average(data, earlier(high, input_lag), "v(inp)", "v(inn)") - average(data, earlier(low, input_lag), "v(inp)", "v(inn)")
    if abs(inputs) < 1e-3:
        raise measure.MeasureError("the input levels did not step")
    return output / inputs


HELD_FROM = 5e-9


def held_level(data, span, path, vdd):
    """Differential output and input over the slots of a window in which the path's sample is held in use.

    A path's sample is on the output in the slot whose read enable is its own, from the read until the
    next one, so the late part of each such slot (from HELD_FROM after the clock edge) is averaged, for
    every slot whose late part is centred in the window.
    """
    time = trace(data, "time")
    edges = measure.crossings(time, trace(data, "v(clk)"), vdd / 2, rising=True)
    enable = trace(data, f"v(xdut.re{path})")
    output = trace(data, "v(outp)") - trace(data, "v(outn)")
    inputs = trace(data, "v(inp)") - trace(data, "v(inn)")
    outputs, levels = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        middle = 0.5 * (start + HELD_FROM + stop)
        if not span[0] <= middle <= span[1] or np.interp(start + HELD_FROM, time, enable) < vdd / 2:
            continue
        grid = np.linspace(start + HELD_FROM, stop, 40, endpoint=False)
        outputs.append(np.interp(grid, time, output).mean())
        levels.append(np.interp(grid, time, inputs).mean())
    if not outputs:
        raise measure.MeasureError(f"path {path} is never read in the window {span[0]:.3g}..{span[1]:.3g} s")
    return float(np.mean(outputs)), float(np.mean(levels))


def path_in_use_gain(data, high, low, path, vdd):
    out_high, in_high = held_level(data, high, path, vdd)
    out_low, in_low = held_level(data, low, path, vdd)
    if abs(in_high - in_low) < 1e-3:
        raise measure.MeasureError("the input levels did not step")
    return (out_high - out_low) / (in_high - in_low)


def test_readings(data, windows, paths, vdd, input_lag=0.0):
    """In-use DC gain, and each tested path's test-mode reading against its own gain in use.

    The output holds the tested path's sample through all eight slots, so a reading is the averaged step
    as it is. In use the same path's sample is held in one slot of eight, so the difference between the
    two is the error of the reading alone, whatever the paths' mismatch. Where the input steps inside an
    output window, input_lag takes the input over the slots in which the held samples were taken.
    """
    in_use = step_gain(data, *windows[0], input_lag)
    if in_use <= 0:
        raise measure.MeasureError("the tap does not pass a dc step")
    figures = {"in_use_gain_db": 20 * np.log10(in_use)}
    errors = []
    for path, (high, low) in zip(paths, windows[1:]):
        reading = step_gain(data, high, low, input_lag)
        own = path_in_use_gain(data, *windows[0], path, vdd)
        if reading <= 0 or own <= 0:
            raise measure.MeasureError(f"path {path} gives no step in test mode or in use")
        figures[f"path{path}_gain_db"] = 20 * np.log10(reading)
        figures[f"path{path}_in_use_db"] = 20 * np.log10(own)
        errors.append(figures[f"path{path}_gain_db"] - figures[f"path{path}_in_use_db"])
    figures["testmode_error_db"] = max(abs(error) for error in errors)
    return figures


def testmode(data, code, vdd):
    return test_readings(data, stimulus.testmode_windows(), range(measure.PATHS), vdd)


TONE_WINDOWS = ((0.3e-6, 0.7e-6), (0.7e-6, 1.1e-6))


def tone_windows(data, code, vdd):
    """Gain and HD3 of the tone in an early and a late window of one run, and how far HD3 moved between them."""
    figures = {}
    for label, span in zip(("early", "late"), TONE_WINDOWS):
        vin = differential(data, span, "v(inp)", "v(inn)")
        vout = differential(data, span, "v(outp)", "v(outn)")
        index = tone_bin(stimulus.TONE_HZ, span)
        figures[f"gain_{label}_db"] = measure.gain_db(vin, vout, index)
        figures[f"hd3_{label}_dbc"] = measure.harmonic_dbc(vout, index, 3)
    figures["hd3_shift_db"] = abs(figures["hd3_late_dbc"] - figures["hd3_early_dbc"])
    return figures


def gap(data, code, vdd):
    return {"gap_margin_ns": gap_margin_ns(data, vdd)}


SHORT_TESTMODE_PATHS = (2, 5)
SHORT_TESTMODE_PLATEAU = 350e-9
SHORT_TESTMODE_SETTLE = 240e-9


def short_testmode_windows():
    """Averaging windows of the high and low levels, in use and then for each path alone, one path period each."""
    windows = []
    for pair in range(1 + len(SHORT_TESTMODE_PATHS)):
        levels = []
        for level in range(2):
            start = (2 * pair + level) * SHORT_TESTMODE_PLATEAU + SHORT_TESTMODE_SETTLE
            levels.append((start, start + measure.PATHS * measure.SLOT))
        windows.append(tuple(levels))
    return windows


def testmode_short(data, code, vdd):
    return test_readings(data, short_testmode_windows(), SHORT_TESTMODE_PATHS, vdd)


# production test averages the second path period after each change of level, because the first read
# after the tested path's charge keeps part of the level that the output held before, and test mode
# holds that read for the whole first period
DOCUMENTED_PERIOD = 2


def reading_paths(data, slot, vdd):
    """Paths whose read enable is high in the held part of a slot."""
    moment = slot * measure.SLOT + HELD_FROM
    return [k for k in range(measure.PATHS) if np.interp(moment, trace(data, "time"), trace(data, f"v(xdut.re{k})")) > vdd / 2]


def tester(data, code, vdd):
    """One path's test-mode reading over each of the two path periods after a change of level, against its own DC gain in use.

    A period runs from the first read of the path's sample to the next one. The held part of each slot
    (from HELD_FROM after the clock edge) is averaged, and the input over the slots before the path's
    next charge, clear of the next step.
    """
    path = stimulus.TESTER_PATH
    period = measure.PATHS * measure.SLOT
    own = path_in_use_gain(data, *[(first * measure.SLOT, last * measure.SLOT) for first, last in stimulus.TESTER_IN_USE], path, vdd)
    if own <= 0:
        raise measure.MeasureError(f"path {path} gives no step in use")
    figures = {f"path{path}_in_use_db": 20 * np.log10(own)}
    for number, name in enumerate(("first", "second"), start=1):
        outputs, inputs = [], []
        for first in stimulus.TESTER_FIRST_READS:
            first += (number - 1) * measure.PATHS
            for slot in range(first, first + measure.PATHS):
                expected = [] if slot == first + measure.PATHS - 1 else [path]
                if reading_paths(data, slot, vdd) != expected:
                    raise measure.MeasureError(f"slot {slot} reads paths {reading_paths(data, slot, vdd)}, not {expected}")
            start = first * measure.SLOT
            outputs.append(average(data, (start + HELD_FROM, start + period), "v(outp)", "v(outn)"))
            inputs.append(average(data, (start, start + period - measure.SLOT), "v(inp)", "v(inn)"))
        if abs(inputs[0] - inputs[1]) < 1e-3:
            raise measure.MeasureError("the input levels did not step")
        reading = (outputs[0] - outputs[1]) / (inputs[0] - inputs[1])
        if reading <= 0:
            raise measure.MeasureError(f"path {path} gives no step in test mode")
        figures[f"{name}_period_db"] = 20 * np.log10(reading)
        figures[f"{name}_period_error_db"] = figures[f"{name}_period_db"] - figures[f"path{path}_in_use_db"]
        if number == DOCUMENTED_PERIOD:
            figures["documented_error_db"] = abs(figures[f"{name}_period_error_db"])
    return figures


BENCHES = {"tone": tone, "delay": delay, "delay_single": delay_single, "spur": spur, "testmode": testmode, "testmode_short": testmode_short, "gap": gap, "tone_windows": tone_windows, "tester": tester}


def setting(data, name):
    """A bench setting that the deck carries as a constant node, so the figures follow the run itself."""
    values = trace(data, name)
    if np.ptp(values) > 1e-9:
        raise measure.MeasureError(f"{name} is not constant")
    return float(values[0])


def figures_of(bench, folder):
    data = load(folder)
    code = int(round(setting(data, "v(code)")))
    vdd = setting(data, "v(vdd)")
    return BENCHES[bench](data, code, vdd)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m olatap.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    return report(f"olatap.post {bench}", lambda folder: figures_of(bench, folder), (measure.MeasureError, rawfile.RawError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
