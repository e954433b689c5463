import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from olatap import measure, model, post, rawfile, stimulus
from olatap.figures import command

DECKS = {
    "trim": ("bench/model_trim.spice", "trim.raw"),
    "paths": ("bench/model_paths.spice", "paths.raw"),
    "testmode": ("bench/model_testmode.spice", "tap.raw"),
    "tone": ("bench/model_tone.spice", "tap.raw"),
}
FAILED = re.compile(r"^(Error|ERROR)|[Ee]rror:|simulation\(s\) aborted|[Tt]imestep too small", re.M)

# trim target, each side's peak of the 400 mVpp tone, and the grid of the predicted curves
TARGET_DB = 1.0
TONE_AMPLITUDE = 0.1
FREQUENCIES = np.linspace(0, 20e6, 81)

# the stacked sample is read 0.25 ns before the charge gate's mid-rail and 0.6 ns after it, clear of
# its 100 ps edge and ahead of the read
BEFORE_CLOSE = 0.25e-9
AFTER_CLOSE = 0.6e-9
AFTER_OPEN = 0.15e-9
LEAST_SETTLING_STEP = 10e-3
HOLD_STEP = 0.1e-9


class BenchError(ValueError):
    pass


ERRORS = (BenchError, measure.MeasureError, rawfile.RawError, model.ModelError)


# codes that a run may be handed, each with the largest that its pins carry
CODES = {"code": ("delay", 7), "trim": ("trim", 15)}


def check_codes(environ):
    """Delay and trim codes handed to a run must be whole numbers in range, because a deck turns them into pin levels."""
    for name, (label, top) in CODES.items():
        text = environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not (value.is_integer() and 0 <= value <= top):
            raise BenchError(f"{label} code {text} is not a whole number from 0 to {top}")


def environment():
    check_codes(os.environ)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return values


def read_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def compose(deck, header, netlist, settings=None):
    """The deck with the corner's models and cells included after its title line, and settings in its .param lines."""
    lines = read_text(deck).split("\n")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]).replace("$ROOT", os.getcwd())
    for name, value in (settings or {}).items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise BenchError(f"{deck} sets {name} in {count} .param lines")
    return text


def start(name, folder, text):
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(where, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    return {"name": name, "where": where, "process": process, "log": log, "began": time.monotonic()}


def finish(run):
    status = run["process"].wait()
    run["log"].close()
    log = os.path.join(run["where"], "run.log")
    print(f"{run['name']} run: {time.monotonic() - run['began']:.0f} s", file=sys.stderr)
    if status != 0 or FAILED.search(read_text(log)):
        raise BenchError(f"the {run['name']} run failed (see {log})")
    return rawfile.read(os.path.join(run["where"], DECKS[run["name"]][1]))


def simulate(name, folder, header, netlist, settings=None):
    return finish(start(name, folder, compose(DECKS[name][0], header, netlist, settings)))


def stop(run):
    if run["process"].poll() is None:
        run["process"].terminate()
        run["process"].wait()
    run["log"].close()


# slot averages

def slot_mean(data, trace, slot, period, start=0.0):
    grid = slot * period + np.linspace(start, period, 40, endpoint=False)
    if grid[0] < data["time"][0] or grid[-1] > data["time"][-1]:
        raise measure.MeasureError(f"slot {slot} lies outside the run")
    return float(np.mean(np.interp(grid, data["time"], trace)))


def held(data, trace, slot, period=stimulus.SLOT):
    return slot_mean(data, trace, slot, period, post.HELD_FROM)


def difference(data, plus, minus):
    return post.trace(data, plus) - post.trace(data, minus)


# trim deck

def trim_code(data, slot, vdd):
    bits = [held(data, post.trace(data, f"v(trim{bit})"), slot) > vdd / 2 for bit in range(4)]
    return sum(bit << index for index, bit in enumerate(bits))


def trim_gains(data):
    """Tap gain at each trim code, from the held output at the two levels and the input of the slot before."""
    vdd = post.setting(data, "v(vdd)")
    output = difference(data, "v(outp)", "v(outn)")
    inputs = difference(data, "v(inp)", "v(inn)")
    gains = []
    for code, slots in stimulus.trim_read_slots().items():
        for slot in slots:
            if trim_code(data, slot, vdd) != code:
                raise measure.MeasureError(f"slot {slot} reads trim code {trim_code(data, slot, vdd)}, not {code}")
        high, low = slots
        step_in = slot_mean(data, inputs, high - 1, stimulus.SLOT) - slot_mean(data, inputs, low - 1, stimulus.SLOT)
        if step_in < 1e-3:
            raise measure.MeasureError("the input of the trim deck did not step")
        gains.append((held(data, output, high) - held(data, output, low)) / step_in)
    gains = np.array(gains)
    if np.any(gains <= 0):
        raise measure.MeasureError("a trim code does not pass the step")
    return gains


def trim_figures(gains):
    levels = 20 * np.log10(gains)
    rises = np.diff(levels)
    return {
        "trim_range_db": levels[0] - levels[-1],
        "trim_step_db": float(np.max(-rises)),
        "trim_rise_db": float(np.max(rises)),
        **{f"trim{code}_db": level - levels[0] for code, level in enumerate(levels)},
    }


# paths deck

def edges(data, name, vdd, rising):
    return measure.crossings(data["time"], post.trace(data, name), vdd / 2, rising=rising)


def settling_time_constant(time, trace, start, stop):
    """Time constant of the decay from 10 % to 1 % of the error at the start, against the value at the stop."""
    grid = np.linspace(start, stop, 4000)
    error = np.abs(np.interp(grid, time, trace) - np.interp(stop, time, trace))
    if error[0] <= 0:
        raise measure.MeasureError("no settling step in the window")
    times = []
    for fraction in (0.1, 0.01):
        crossed = measure.crossings(grid, error, fraction * error[0], rising=False)
        if crossed.size == 0:
            raise measure.MeasureError(f"the stacked sample does not settle to {fraction:.0%} in its window")
        times.append(crossed[0])
    return (times[1] - times[0]) / math.log(10), error[0]


def stacked(data, side, path):
    """Each side's stacked sample over two: the mean voltage of C1 (b1 on VREF) and C2 (b2 on a2)."""
    plate = {node: post.plate_trace(data, f"x{side}{path}{node}", "xarray") for node in ("b1", "b2", "a2")}
    return ((plate["b1"] - post.trace(data, "v(vref)")) + (plate["b2"] - plate["a2"])) / 2


def paths_terms(data):
    """Charge-path time constant and each side's input-referred injection cubic from the paths deck."""
    time = data["time"]
    vdd = post.setting(data, "v(vdd)")
    level = (post.trace(data, "v(inp)") - post.trace(data, "v(inn)")) / 2
    samples = {side: {"x": [], "before": [], "jump": []} for side in model.SIDES}
    constants = []
    for slot in stimulus.PATHS_LEVEL_SLOTS:
        path = slot % 2
        opens = edges(data, f"v(ch{path})", vdd, True)
        closes = edges(data, f"v(ch{path})", vdd, False)
        opened = opens[(opens > slot * stimulus.SLOT) & (opens < (slot + 0.5) * stimulus.SLOT)]
        closed = closes[(closes > (slot + 1) * stimulus.SLOT) & (closes < (slot + 1.5) * stimulus.SLOT)]
        if opened.size != 1 or closed.size != 1:
            raise measure.MeasureError(f"path {path} has no single charge window in slot {slot}")
        close = closed[0]
        for side, sign in zip(model.SIDES, (1, -1)):
            trace = stacked(data, side, path)
            samples[side]["x"].append(sign * np.interp(close, time, level))
            samples[side]["before"].append(np.interp(close - BEFORE_CLOSE, time, trace))
            samples[side]["jump"].append(np.interp(close + AFTER_CLOSE, time, trace) - samples[side]["before"][-1])
        together = stacked(data, "p", path) - stacked(data, "n", path)
        constant, step = settling_time_constant(time, together, opened[0] + AFTER_OPEN, close - BEFORE_CLOSE)
        if step > LEAST_SETTLING_STEP:
            constants.append(constant)
    if not constants:
        raise measure.MeasureError("no charge window of the paths deck starts far enough from its level")

    injection = {}
    for side, values in samples.items():
        x = np.array(values["x"])
        if np.ptp(x) < 0.1:
            raise measure.MeasureError(f"the input of side {side} did not span the levels")
        track = np.polyfit(x, values["before"], 1)[0]
        if track <= 0:
            raise measure.MeasureError(f"side {side} does not track its input")
        injection[side] = list(np.polyfit(x, np.array(values["jump"]) / track, 3)[::-1])
    return {"tau": float(np.median(constants)), "injection": injection}


# whole-tap test-mode run

def read_path(data, slot, vdd, period):
    moment = slot * period + post.HELD_FROM
    reading = [k for k in range(8) if np.interp(moment, data["time"], post.trace(data, f"v(xdut.re{k})")) > vdd / 2]
    if len(reading) != 1:
        raise measure.MeasureError(f"slot {slot} reads paths {reading}, not one")
    return reading[0]


def slot_wave(data, trace, slot, period):
    grid = slot * period + HOLD_STEP * (np.arange(int(round(period / HOLD_STEP))) + 0.5)
    return np.interp(grid, data["time"], trace)


def hold_shape(data, vdd, period):
    """alpha(u) and beta(u) over one slot from the in-use levels and the first read after the step.

    Through level A the output is sigma(u) times each path's held level, both taken from the output
    at zero input z. In the first slot of level B it starts from the last held level of A, so
    alpha(u) = [(y - z) - sigma (s - z)] / (Y_A - s), with s the reading path's own held level at B.
    """
    output = difference(data, "v(outp)", "v(outn)")
    spans = [(first * period, last * period) for first, last in stimulus.MODEL_IN_USE]
    slots = {read_path(data, slot, vdd, period): slot for slot in range(*stimulus.MODEL_IN_USE[0])}
    if len(slots) != 8:
        raise measure.MeasureError("the in-use window of level A does not read every path once")

    levels = []
    for path in range(8):
        (high, x_high), (low, x_low) = (post.held_level(data, span, path, vdd) for span in spans)
        if abs(high - low) < 1e-3 or abs(x_high - x_low) < 1e-3:
            raise measure.MeasureError(f"path {path} does not step between the in-use levels")
        levels.append((high, high - (high - low) / (x_high - x_low) * x_high))
    zero = float(np.mean([level[1] for level in levels]))
    sigma = np.mean([(slot_wave(data, output, slots[path], period) - zero) / (high - zero) for path, (high, _) in enumerate(levels)], axis=0)

    first_read = stimulus.MODEL_STEP_SLOT + 1
    target = post.held_level(data, spans[1], read_path(data, first_read, vdd, period), vdd)[0]
    previous = held(data, output, first_read - 1, period)
    wave = slot_wave(data, output, first_read, period)
    alpha = ((wave - zero) - sigma * (target - zero)) / (previous - target)
    crossed = np.nonzero((wave - previous) / (held(data, output, first_read, period) - previous) >= 0.5)[0]
    if crossed.size == 0:
        raise measure.MeasureError("the output never reaches the new level")
    return {"alpha": alpha, "beta": sigma - alpha, "delay": HOLD_STEP * (crossed[0] + 0.5)}


def side_readings(data, windows, lag, output, source):
    """Gain and offset of one side from a path's two windows, the input taken lag earlier."""
    outputs = [post.window(data, span, output).mean() for span in windows]
    inputs = [post.window(data, post.earlier(span, lag), source).mean() for span in windows]
    middle = np.mean([post.window(data, post.earlier(span, lag), "v(inp)").mean() + post.window(data, post.earlier(span, lag), "v(inn)").mean() for span in windows]) / 2
    gain = (outputs[0] - outputs[1]) / (inputs[0] - inputs[1])
    return gain, np.mean(outputs) - gain * (np.mean(inputs) - middle)


def testmode_terms(data):
    vdd = post.setting(data, "v(vdd)")
    if post.setting(data, "v(code)") != 1:
        raise measure.MeasureError("the test-mode run is not at delay code 1")
    clock = edges(data, "v(clk)", vdd, True)
    period = float(np.median(np.diff(clock)))
    if abs(period / stimulus.SLOT - 1) > 0.01:
        raise measure.MeasureError(f"the clock runs at {1e9 * period:.3g} ns, not the slot of the schedule")
    span = (stimulus.MODEL_IN_USE[0][0] * period, stimulus.MODEL_IN_USE[1][1] * period)
    post.check_sequencer(data, span, vdd)

    # sampling edge and charge window of path 0
    opens = edges(data, "v(xdut.ch0)", vdd, True)
    closes = edges(data, "v(xdut.ch0)", vdd, False)
    pairs = [(start, closes[closes > start][0]) for start in opens if np.any(closes > start)]
    if not pairs:
        raise measure.MeasureError("path 0's charge window never closes")
    window = float(np.median([close - start for start, close in pairs]))
    close = float(np.median([np.mod(close, period) for _, close in pairs]))

    shape = hold_shape(data, vdd, period)
    lag = period + shape["delay"]
    in_use = tuple((first * period, last * period) for first, last in stimulus.MODEL_IN_USE)
    tests = {path: tuple((first * period + shape["delay"], (first + 8) * period + shape["delay"]) for first in firsts)
             for path, firsts in stimulus.model_test_windows().items()}
    figures = post.test_readings(data, [in_use] + [tests[path] for path in range(8)], range(8), vdd, lag)

    gains = {side: [] for side in model.SIDES}
    offsets = {side: [] for side in model.SIDES}
    for path in range(8):
        for side, output, source in (("p", "v(outp)", "v(inp)"), ("n", "v(outn)", "v(inn)")):
            gain, offset = side_readings(data, tests[path], lag, output, source)
            gains[side].append(gain)
            offsets[side].append(offset)
    test_level = abs(post.window(data, post.earlier(tests[0][0], lag), "v(inp)").mean() - post.window(data, post.earlier(tests[0][1], lag), "v(inp)").mean()) / 2
    return {
        "figures": figures,
        "gains": gains,
        "offsets": offsets,
        "slot": period,
        "close": close,
        "window": window,
        "test_level": float(test_level),
        "alpha": list(shape["alpha"]),
        "beta": list(shape["beta"]),
        "hold_delay": shape["delay"],
        "simulated": float(data["time"][-1]),
    }


# whole-tap tone

def tone_gain_db(data, trim):
    vdd = post.setting(data, "v(vdd)")
    span = stimulus.MODEL_TONE_WINDOW
    post.check_sequencer(data, span, vdd)
    for slot in (int(span[0] / stimulus.SLOT), int(span[1] / stimulus.SLOT) - 1):
        if trim_code(data, slot, vdd) != trim:
            raise measure.MeasureError(f"the tone runs at trim code {trim_code(data, slot, vdd)}, not {trim}")
    vin = post.differential(data, span, "v(inp)", "v(inn)")
    vout = post.differential(data, span, "v(outp)", "v(outn)")
    return measure.gain_db(vin, vout, post.tone_bin(stimulus.TONE_HZ, span))


# capacitances from the netlist and the corner's models

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", re.I)
SCALE = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def parameter(text, name):
    match = re.search(rf"(?i)\b{name}=(\S+)", text)
    if not match:
        raise BenchError(f"no {name}= in {text.strip()!r}")
    return spice_number(match.group(1))


def mim_density(header):
    """Capacitance a square micrometre and the edge bias of cap_mim_m3_1 at the corner, from its parameter file."""
    match = re.search(r"(?m)^\.include (\S*parameters_cap_\w+\.spice)", header)
    factor = re.search(r"(?m)^\.param corner_factor=(\S+)", header)
    if not match or not factor:
        raise BenchError("the header names no capacitor parameters or corner factor")
    text = read_text(match.group(1))
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"(?m)^\.param {name} = \{{([^}}]*)\}}", text)
        if not found:
            raise BenchError(f"{match.group(1)} has no {name}")
        expression = found.group(1).replace("corner_factor", factor.group(1))
        if not re.fullmatch(r"[0-9.eE+\-*/() ]+", expression):
            raise BenchError(f"cannot evaluate {name} = {expression}")
        values.append(eval(expression, {"__builtins__": {}}))
    return values[0], values[1] * 1e6


def capacitors(netlist, header):
    """C1 and C2 of every path and side from the drawn array (or the path schematic), and each bus's load at trim code 0."""
    per_area, bias = mim_density(header)
    array = subcircuit(netlist, "olatap_array")
    found = {side: {"c1": [0.0] * 8, "c2": [0.0] * 8} for side in model.SIDES}
    count = 0
    for name, bottom in (("c1", r"vref"), ("c2", r"x[pn]\d_a2")):
        pattern = rf"(?im)^x\S*\s+x([pn])(\d)_{'b1' if name == 'c1' else 'b2'}\s+{bottom}\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$"
        for side, path, rest in re.findall(pattern, array):
            found[side.lower()][name][int(path)] = per_area * (parameter(rest, "w") + bias) * (parameter(rest, "l") + bias)
            count += 1
    if count == 0:
        path = subcircuit(netlist, "olatap_array_path")
        for name, plate in (("c1", "b1"), ("c2", "b2")):
            line = re.search(rf"(?im)^x\S*\s+{plate}\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", path)
            if not line:
                raise BenchError(f"the path schematic has no MIM on {plate}")
            capacitance = per_area * (parameter(line.group(1), "w") + bias) * (parameter(line.group(1), "l") + bias)
            for side in model.SIDES:
                found[side][name] = [capacitance] * 8
    elif count != 32:
        raise BenchError(f"the array has {count} path capacitors, not 32")

    loads = []
    for bus in ("busp", "busn"):
        loads.append(sum(spice_number(line.split()[3]) for line in array.splitlines()
                         if re.match(r"(?i)c\S*\s", line) and bus in (node.lower() for node in line.split()[1:3])))
    trim = sum(spice_number(line.split()[3]) for line in subcircuit(netlist, "olatap_trim").splitlines() if re.match(r"(?i)c\S*\s", line))
    return found, float(np.mean(loads)) + trim


def kelvin(header):
    match = re.search(r"(?m)^\.temp (\S+)", header)
    if not match:
        raise BenchError("the header sets no temperature")
    return spice_number(match.group(1)) + 273.15


# benches

def finite(figures):
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"no finite value for {', '.join(bad)}")
    return figures


def trim_bench(env):
    data = simulate("trim", env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    return finite(trim_figures(trim_gains(data)))


def fitted(folder, header_file, netlist_file):
    """The model fitted at the corner of the header, with the test-mode run's terms and the trim deck's gains."""
    header, netlist = read_text(header_file), read_text(netlist_file)

    # the test-mode run is the long one, so the block decks run beside it
    testmode = start("testmode", folder, compose(DECKS["testmode"][0], header_file, netlist_file))
    try:
        gains = trim_gains(simulate("trim", folder, header_file, netlist_file))
        paths = paths_terms(simulate("paths", folder, header_file, netlist_file))
    except ERRORS:
        stop(testmode)
        raise
    readings = testmode_terms(finish(testmode))

    found, bus = capacitors(netlist, header)
    tap = model.Tap(
        gains=readings["gains"], offsets=readings["offsets"], slot=readings["slot"], close=readings["close"],
        window=readings["window"], tau=paths["tau"], injection=paths["injection"], test_level=readings["test_level"],
        hold_step=HOLD_STEP, alpha=readings["alpha"], beta=readings["beta"], late_from=post.HELD_FROM,
        trim_db=list(20 * np.log10(gains / gains[0])), capacitors=found, bus_capacitance=bus, kelvin=kelvin(header))
    return tap, readings, gains


def model_bench(env):
    folder, header_file, netlist_file = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    tap, readings, gains = fitted(folder, header_file, netlist_file)

    model_gain = model.tone_gain_db(tap, stimulus.TONE_HZ, TONE_AMPLITUDE, 0)
    code, trimmed_model = model.trim_search(tap, stimulus.TONE_HZ, TONE_AMPLITUDE, TARGET_DB)
    tone = simulate("tone", folder, header_file, netlist_file, {"trim": code})
    trimmed = tone_gain_db(tone, code)

    predicted = model.predictions(tap, FREQUENCIES, stimulus.TONE_HZ, TONE_AMPLITUDE, stimulus.SPUR_HZ)
    delays = {code: np.array(values) for code, values in predicted["group_delay_ns"].items()}
    figures = {
        "model_gain_db": model_gain,
        "trim_code": code,
        "trimmed_model_gain_db": trimmed_model,
        "trimmed_gain_db": trimmed,
        "gain_error_db": abs(trimmed_model - trimmed),
        "testmode_error_db": readings["figures"]["testmode_error_db"],
        "model_image_dbc": max(predicted["images_dbc"].values()),
        "model_offset_spur_dbc": max(predicted["offset_spurs_dbc"].values()),
        "model_delay_error_ns": float(np.mean(delays["1"]) - 0.5 * 1e9 * tap.slot),
        "model_gd_ripple_ns": max(float(np.max(np.abs(values - values.mean()))) for values in delays.values()),
        "kt_noise_nv": predicted["kt_noise_nv"],
        "charge_tau_ns": 1e9 * tap.tau,
        "sample_close_ns": 1e9 * tap.close,
        "hold_delay_ns": 1e9 * readings["hold_delay"],
        "hold_memory_pct": 100 * tap.late()[0],
        "simulated_us": 1e6 * (readings["simulated"] + float(tone["time"][-1])),
        **{name: value for name, value in readings["figures"].items() if name != "testmode_error_db"},
        **trim_figures(gains),
    }
    model.save(os.path.join(folder, "model.json"), env["SIGNOFF_CORNER"], tap, finite(figures), predicted)
    return figures


# production test trims at 27 C and 1.8 V, and the code is held to the coldest temperature and the
# lowest supply. tlogic there is dfrtp_1's slower clock-to-output arc at 10 fF in ff_n40C_1v65, the
# kit's nearest Liberty
HELD = {"temp": -40, "vdd": 1.62, "tlogic": 0.32e-9}


def held_header(text):
    """The corner's header at the temperature, supply and logic delay where the trimmed code is held."""
    for pattern, value in ((r"^\.temp \S+$", f".temp {HELD['temp']}"), (r"^\.param vdd=\S+$", f".param vdd={HELD['vdd']}"),
                           (r"^\.param tlogic=\S+$", f".param tlogic={HELD['tlogic']}")):
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise BenchError(f"the header has {count} lines that match {pattern}")
    return text


def held_bench(env):
    """Trim code searched on test-mode readings at the corner, and the tap's gain with that code held."""
    folder, header_file, netlist_file = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    tap, readings, _ = fitted(folder, header_file, netlist_file)
    code, trimmed_model = model.trim_search(tap, stimulus.TONE_HZ, TONE_AMPLITUDE, TARGET_DB)

    held_file = os.path.join(folder, "held.spice")
    with open(held_file, "w") as handle:
        handle.write(held_header(read_text(header_file)))
    tone = simulate("tone", folder, held_file, netlist_file, {"trim": code})
    if abs(post.setting(tone, "v(vdd)") - HELD["vdd"]) > 1e-6:
        raise BenchError(f"the held tone ran at {post.setting(tone, 'v(vdd)')} V, not {HELD['vdd']} V")
    return finite({
        "trim_code": code,
        "trimmed_model_gain_db": trimmed_model,
        "held_gain_db": tone_gain_db(tone, code),
        "testmode_error_db": readings["figures"]["testmode_error_db"],
    })


BENCHES = {"model": model_bench, "trim": trim_bench, "held": held_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m olatap.model_bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return command(f"olatap.model_bench {argv[1]}", lambda: BENCHES[argv[1]](environment()), ERRORS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
