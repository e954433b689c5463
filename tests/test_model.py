import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from olatap import measure, model, model_bench, rawfile, stimulus
from test_rawfile import write_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SLOT = 12.5e-9
STEP = 0.1e-9


def ideal_tap(gains=(1.0,) * 8, offsets=None, memory=0.0, read=2.5e-9, close=0.3e-9, tau=1e-13, injection=0.0, trim_db=None):
    """A tap whose output jumps to each new sample at read and keeps memory of the last one."""
    grid = STEP * (np.arange(125) + 0.5)
    return model.Tap(
        gains={"p": list(gains), "n": list(gains)},
        offsets=offsets or {"p": [0.0] * 8, "n": [0.0] * 8},
        slot=SLOT, close=close, window=10e-9, tau=tau,
        injection={side: [0.0, 0.0, 0.0, injection] for side in "pn"},
        test_level=0.05, hold_step=STEP,
        alpha=list(np.where(grid < read, 1.0, memory)), beta=list(np.where(grid < read, 0.0, 1 - memory)),
        late_from=5e-9, trim_db=list(trim_db if trim_db is not None else -0.25 * np.arange(16)),
        capacitors={side: {"c1": [1e-12] * 8, "c2": [1e-12] * 8} for side in "pn"},
        bus_capacitance=1e-18, kelvin=300.0)


def zoh_db(frequency):
    return 20 * math.log10(abs(np.sinc(frequency * SLOT)))


# the model

def test_gain_of_equal_paths_is_the_hold_alone():
    tap = ideal_tap()
    assert model.tone_gain_db(tap, 5e6, 0.1, 0) == pytest.approx(zoh_db(5e6), abs=1e-3)
    assert model.tone_gain_db(tap, 5e6, 0.1, 4) == pytest.approx(zoh_db(5e6) - 1.0, abs=1e-3)


def test_a_factor_of_two_in_the_gains_is_six_db():
    low = model.tone_gain_db(ideal_tap(), 5e6, 0.1, 0)
    high = model.tone_gain_db(ideal_tap(gains=(2.0,) * 8), 5e6, 0.1, 0)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_each_side_counts_half():
    tap = ideal_tap()
    tap.gains["p"] = [3.0] * 8
    assert model.tone_gain_db(tap, 5e6, 0.1, 0) == pytest.approx(zoh_db(5e6) + 20 * math.log10(2), abs=1e-3)


def test_equal_paths_have_no_image():
    assert max(model.images_dbc(ideal_tap(), 3e6).values()) < -200


@pytest.mark.parametrize("high", [0, 5])
def test_one_path_one_percent_high_gives_its_images(high):
    gains = [1.0] * 8
    gains[high] = 1.01
    images = model.images_dbc(ideal_tap(gains=gains), 3e6)
    share = 0.01 / 8 / (1 + 0.01 / 8)
    for k in range(1, 8):
        for label, image in (("minus", 10e6 * k - 3e6), ("plus", 10e6 * k + 3e6)):
            expected = 20 * math.log10(share) + zoh_db(image) - zoh_db(3e6)
            assert images[f"{k}_{label}"] == pytest.approx(expected, abs=0.01)
    assert max(images, key=images.get) == "1_minus"


def test_group_delay_of_a_plain_hold():
    tap = ideal_tap(read=2.5e-9, close=0.3e-9)
    frequencies = np.linspace(0, 20e6, 81)
    for code in (1, 4, 7):
        delays = model.group_delay(frequencies, model.response(tap, frequencies, code))
        expected = (code - 1) * SLOT - 0.3e-9 + 2.5e-9 + SLOT / 2
        assert np.max(np.abs(delays - expected)) < 1e-12


def test_later_sampling_edge_shortens_the_delay():
    frequencies = np.linspace(0, 20e6, 81)
    early = model.group_delay(frequencies, model.response(ideal_tap(close=0.2e-9), frequencies, 1))
    late = model.group_delay(frequencies, model.response(ideal_tap(close=0.7e-9), frequencies, 1))
    assert np.allclose(early - late, 0.5e-9, atol=1e-12)


def test_memory_of_the_last_sample_adds_its_own_group_delay():
    memory = 0.02
    frequencies = np.linspace(0, 20e6, 81)
    delays = model.group_delay(frequencies, model.response(ideal_tap(memory=memory), frequencies, 1))
    phase = 2 * np.pi * frequencies * SLOT
    own = SLOT * memory * (np.cos(phase) - memory) / (1 - 2 * memory * np.cos(phase) + memory**2)
    plain = -0.3e-9 + 2.5e-9 + SLOT / 2
    assert np.max(np.abs(delays - plain - own)) < 5e-12
    assert own[0] == pytest.approx(SLOT * memory / (1 - memory))


def test_charge_time_constant_delays_and_rolls_off():
    frequencies = np.linspace(0, 20e6, 81)
    fast = model.response(ideal_tap(), frequencies, 1)
    slow = model.response(ideal_tap(tau=1e-9), frequencies, 1)
    delays = model.group_delay(frequencies, slow) - model.group_delay(frequencies, fast)
    # exp(-10) of the sample one path period back is left at the close of the 10 ns window
    residual = math.exp(-10)
    assert delays[0] == pytest.approx(1e-9 + 8 * SLOT * residual / (1 - residual), rel=1e-4)
    assert abs(slow[-1] / fast[-1]) == pytest.approx(1 / math.hypot(1, 2 * math.pi * 20e6 * 1e-9), rel=1e-6)


def test_offsets_are_p_less_n():
    tap = ideal_tap(offsets={"p": [1e-3] + [0.0] * 7, "n": [0.0] * 8})
    assert tap.differential_offsets()[0] == pytest.approx(1e-3)
    tap = ideal_tap(offsets={"p": [0.0] * 8, "n": [1e-3] + [0.0] * 7})
    assert tap.differential_offsets()[0] == pytest.approx(-1e-3)


def test_offset_spurs_of_one_path():
    # one path e high puts e/4 at every 10k MHz, 40 MHz included, against the tone's 0.2 V peak
    tap = ideal_tap(offsets={"p": [2e-3] + [0.0] * 7, "n": [0.0] * 8})
    spurs = model.offset_spurs_dbc(tap, 3e6, 0.1)
    for k in range(1, 8):
        expected = 20 * math.log10(2e-3 / 4 * abs(np.sinc(k / 8)) / (0.2 * abs(np.sinc(3e6 * SLOT))))
        assert spurs[str(k)] == pytest.approx(expected, abs=0.01)


def held_stream(offset, memory, read_steps=25, frequency=3e6, points=10000):
    """Differential output on the 0.1 ns grid of a tone of 0.2 V peak and one path offset by offset.

    Each slot shows the last held level until the read, then the new one, which keeps memory of the
    last, as ideal_tap describes. The stream runs four path periods before its record starts.
    """
    per_slot = int(round(SLOT / STEP))
    lead = 4 * 8
    samples = np.arange(-lead, points // per_slot + 1)
    values = 0.2 * np.sin(2 * np.pi * frequency * samples * SLOT) + offset * (np.mod(samples, 8) == 0)
    levels = np.empty_like(values)
    level = 0.0
    for index, value in enumerate(values):
        level = memory * level + (1 - memory) * value
        levels[index] = level
    steps = np.arange(points)
    slot, within = steps // per_slot + lead, steps % per_slot
    return np.where(within >= read_steps, levels[slot], levels[slot - 1])


@pytest.mark.parametrize("memory, read", [(0.0, 2.5e-9), (0.4, 3.7e-9)])
def test_offset_spurs_agree_with_the_spur_measurement(memory, read):
    tap = ideal_tap(offsets={"p": [3e-3] + [0.0] * 7, "n": [0.0] * 8}, memory=memory, read=read)
    predicted = model.offset_spurs_dbc(tap, 3e6, 0.1)
    stream = held_stream(3e-3, memory, read_steps=int(round(read / STEP)))
    # a 1 us record: the tone in bin 3, the path rate in bin 10
    for k in range(1, 8):
        assert predicted[str(k)] == pytest.approx(measure.worst_spur_dbc(stream, 3, [10 * k]), abs=0.01)
    assert max(predicted.values()) == pytest.approx(measure.offset_spur_dbc(stream, 3, 10), abs=0.01)


def test_kt_noise_of_two_one_picofarad_capacitors():
    rms, density = model.kt_noise(ideal_tap())
    assert rms == pytest.approx(math.sqrt(BOLTZMANN * 300 / 1e-12), rel=1e-4)
    assert density == pytest.approx(rms / math.sqrt(40e6), rel=1e-6)


def test_injection_bends_a_large_tone():
    flat = model.tone_gain_db(ideal_tap(), 5e6, 0.1, 0)
    bent = model.tone_gain_db(ideal_tap(injection=10.0), 5e6, 0.1, 0)
    assert bent - flat == pytest.approx(20 * math.log10(1 + 10.0 * (0.75 * 0.01 - 0.0025)), abs=1e-9)
    assert model.tone_gain_db(ideal_tap(injection=-10.0), 5e6, 0.1, 0) < flat


@pytest.mark.parametrize("offset, code", [(0.1, 12), (-0.1, 11)])
def test_trim_search_takes_the_nearest_code(offset, code):
    # trim code c lowers the gain by c/4 dB, so the 1 dB target lies between codes 11 and 12
    base = 20 * math.log10(10 ** ((3.875 + offset) / 20) / abs(np.sinc(5e6 * SLOT)))
    tap = ideal_tap(gains=(10 ** (base / 20),) * 8)
    found, gain = model.trim_search(tap, 5e6, 0.1, 1.0)
    assert found == code
    assert gain == pytest.approx(3.875 + offset - code / 4, abs=1e-4)


def test_tap_needs_every_path_and_side():
    with pytest.raises(model.ModelError):
        model.Tap(**{**vars(ideal_tap()), "gains": {"p": [1.0] * 7, "n": [1.0] * 8}})
    with pytest.raises(model.ModelError):
        model.Tap(**{**vars(ideal_tap()), "offsets": {"p": [0.0] * 8}})
    with pytest.raises(model.ModelError):
        model.Tap(**{**vars(ideal_tap()), "tau": 0.0})


def test_model_json_round_trip(tmp_path):
    tap = ideal_tap()
    predicted = model.predictions(tap, np.linspace(0, 20e6, 5), 5e6, 0.1, 3e6)
    model.save(tmp_path / "model.json", "tt", tap, {"gain_error_db": 0.1}, predicted)
    record, loaded = model.load(tmp_path / "model.json")
    assert record["corner"] == "tt" and loaded.gains == tap.gains
    assert record["gain_db"]["7"] == pytest.approx(predicted["gain_db"]["7"])


@pytest.mark.parametrize("field", model.REQUIRED)
def test_model_json_missing_field_fails(tmp_path, field):
    tap = ideal_tap()
    model.save(tmp_path / "model.json", "tt", tap, {}, model.predictions(tap, np.linspace(0, 20e6, 5), 5e6, 0.1, 3e6))
    record = json.loads((tmp_path / "model.json").read_text())
    del record[field]
    (tmp_path / "model.json").write_text(json.dumps(record))
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "model.json")


def test_model_json_garbled_or_missing_fails(tmp_path):
    (tmp_path / "model.json").write_text('{"corner": "tt", ')
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "model.json")
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "none.json")


# the trim deck

def counter(time):
    """Trim code of the deck's counter and the slot of each time point."""
    slot = np.floor((time - 0.7e-9) / SLOT).astype(int)
    return np.where(slot >= stimulus.TRIM_FIRST, np.mod(slot - stimulus.TRIM_FIRST, 16), 0)


def trim_run(folder, gains, shift=0, drop=None):
    """A trim deck whose held output is the code's gain times the input of the slot before, from 2.5 ns."""
    time = np.arange(0, stimulus.TRIM_STOP, 0.05e-9)
    level = np.where(time < stimulus.TRIM_STEP_SLOT * SLOT + 3e-9, 0.1, -0.1)
    slot = np.floor(time / SLOT).astype(int)
    shown = np.where(np.mod(time, SLOT) > 2.5e-9, slot, slot - 1)
    sampled = np.where(shown * SLOT < stimulus.TRIM_STEP_SLOT * SLOT + 3e-9, 0.1, -0.1)
    output = np.asarray(gains)[counter(shown * SLOT + 1e-9)] * sampled
    codes = counter(time + shift * SLOT)
    columns = {
        "time": time, "v(inp)": 0.9 + level / 2, "v(inn)": 0.9 - level / 2,
        "v(outp)": 1.1 + output / 2, "v(outn)": 1.1 - output / 2, "v(vdd)": np.full(time.size, 1.8),
        **{f"v(trim{bit})": 1.8 * ((codes >> bit) & 1) for bit in range(4)},
    }
    columns.pop(drop, None)
    write_raw(folder / "trim.raw", list(columns), np.column_stack(list(columns.values())))
    return rawfile.read(folder / "trim.raw")


def known_trim(step=0.25):
    return 1.4 * 10 ** (-step * np.arange(16) / 20)


def test_trim_gains_of_a_known_curve(tmp_path):
    gains = known_trim()
    assert model_bench.trim_gains(trim_run(tmp_path, gains)) == pytest.approx(gains, rel=1e-9)
    figures = model_bench.trim_figures(gains)
    assert figures["trim_range_db"] == pytest.approx(15 * 0.25)
    assert figures["trim_step_db"] == pytest.approx(0.25)
    assert figures["trim_rise_db"] == pytest.approx(-0.25)
    assert figures["trim15_db"] == pytest.approx(-3.75)


@pytest.mark.parametrize("where", [1, 14])
def test_trim_worst_step_and_rise_in_either_place(where):
    levels = -0.25 * np.arange(16)
    levels[where:] -= 0.3
    figures = model_bench.trim_figures(10 ** (levels / 20))
    assert figures["trim_step_db"] == pytest.approx(0.55)
    levels = -0.25 * np.arange(16)
    levels[where:] += 0.4
    figures = model_bench.trim_figures(10 ** (levels / 20))
    assert figures["trim_rise_db"] == pytest.approx(0.15)
    assert figures["trim_range_db"] == pytest.approx(3.75 - 0.4)


def test_trim_deck_off_its_schedule_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="trim code"):
        model_bench.trim_gains(trim_run(tmp_path, known_trim(), shift=1))


def test_trim_deck_missing_pin_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="trim2"):
        model_bench.trim_gains(trim_run(tmp_path, known_trim(), drop="v(trim2)"))


# the paths deck

def paths_run(folder, tau=0.5e-9, track=0.94, cubic=(-8e-3, 0.0, 0.0, 0.3), drop=None):
    """Stacked samples of paths 0 and 1 that settle to track times the level with the time constant tau
    in their charge windows and jump by track times the injection cubic at the close."""
    time = np.arange(0, stimulus.PATHS_STOP, 0.02e-9)
    steps = [0.1, 0.05, 0.0, -0.05, -0.1]
    per_side = np.zeros(time.size)
    for index, value in enumerate(steps):
        per_side[time > (2 + 2 * index) * SLOT + 0.5e-9] = value
    columns = {"time": time, "v(inp)": 0.9 + per_side, "v(inn)": 0.9 - per_side, "v(vref)": np.full(time.size, 0.4),
               "v(vdd)": np.full(time.size, 1.8)}
    opening, closing = 1.95e-9, SLOT + 0.33e-9
    for path in (0, 1):
        phase = np.mod(time - path * SLOT, 2 * SLOT)
        columns[f"v(ch{path})"] = np.where((phase > opening) & (phase < closing), 1.8, 0.0)
        for side, sign in (("p", 1), ("n", -1)):
            sample = np.zeros(time.size)
            held = 0.0
            for cycle in range(int(stimulus.PATHS_STOP / (2 * SLOT)) + 1):
                start = (2 * cycle + path) * SLOT + opening
                stop = (2 * cycle + path) * SLOT + closing
                x = sign * np.interp(stop, time, per_side)
                target = track * x
                inside = (time >= start) & (time < stop)
                sample[inside] = target + (held - target) * np.exp(-(time[inside] - start) / tau)
                held = target + (held - target) * math.exp(-(stop - start) / tau) + track * np.polyval(cubic[::-1], x)
                after = (time >= stop) & (time < start + 2 * SLOT)
                sample[after] = held
            columns[f"v(xarray.x{side}{path}_b1)"] = 0.4 + sample
            columns[f"v(xarray.x{side}{path}_a2)"] = np.full(time.size, 0.4)
            columns[f"v(xarray.x{side}{path}_b2)"] = 0.4 + sample
    columns.pop(drop, None)
    write_raw(folder / "paths.raw", list(columns), np.column_stack(list(columns.values())))
    return rawfile.read(folder / "paths.raw")


def test_paths_deck_gives_its_time_constant_and_injection(tmp_path):
    terms = model_bench.paths_terms(paths_run(tmp_path, tau=0.5e-9, cubic=(-8e-3, 0.0, 0.0, 0.3)))
    assert terms["tau"] == pytest.approx(0.5e-9, rel=0.05)
    for side in "pn":
        assert terms["injection"][side][0] == pytest.approx(-8e-3, abs=1e-5)
        assert terms["injection"][side][3] == pytest.approx(0.3, rel=0.02)


def test_paths_deck_injection_sign(tmp_path):
    terms = model_bench.paths_terms(paths_run(tmp_path, cubic=(0.0, 0.0, 0.0, -0.3)))
    assert terms["injection"]["p"][3] == pytest.approx(-0.3, rel=0.02)


def test_paths_deck_slower_charge(tmp_path):
    assert model_bench.paths_terms(paths_run(tmp_path, tau=0.9e-9))["tau"] == pytest.approx(0.9e-9, rel=0.05)


def test_paths_deck_missing_plate_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="xn1_b2"):
        model_bench.paths_terms(paths_run(tmp_path, drop="v(xarray.xn1_b2)"))


# the whole-tap test-mode run

def schedule():
    """For each slot, the path whose sample the output shows, and the slot in which it was charged."""
    shown = {}
    for slot in range(4, stimulus.MODEL_TEST_FIRST - 1):
        shown[slot] = ((slot - 4) % 8, slot - 1)
    shown[stimulus.MODEL_TEST_FIRST - 1] = shown[stimulus.MODEL_TEST_FIRST - 2]
    for index in range(16):
        first = stimulus.MODEL_TEST_FIRST + stimulus.MODEL_TEST_SPACING * index
        path = index % 8
        for slot in range(first, first + 8):
            shown[slot] = (path, first - 1)
        shown[first + 8] = (path, first + 7)
    return shown


def tap_run(folder, gains, offsets, memory=0.0, read=2.5e-9, close=0.33e-9, opening=1.95e-9):
    """A whole-tap test-mode run whose output jumps at read to each newly shown sample, with memory of the last."""
    time = np.arange(0, stimulus.MODEL_TESTMODE_STOP, 0.05e-9)
    edges = (stimulus.MODEL_STEP_SLOT * SLOT + 3e-9, stimulus.MODEL_LEVEL_SLOT * SLOT + 3e-9)
    level = np.where((time > edges[0]) & (time < edges[1]), -0.1, 0.1)
    slot = np.floor(time / SLOT).astype(int)
    phase = np.mod(time, SLOT)
    shown = schedule()
    held = {"p": 1.1, "n": 1.1}
    output = {side: np.full(time.size, 1.1) for side in "pn"}
    last = None
    for number in range(4, int(stimulus.MODEL_TESTMODE_STOP / SLOT) + 1):
        if number not in shown:
            continue
        path, charged = shown[number]
        x = np.interp((charged + 1) * SLOT + close, time, level) / 2
        before = dict(held)
        if (path, charged) != last:
            for side, sign in (("p", 1), ("n", -1)):
                new = 1.1 + gains[side][path] * sign * x + offsets[side][path]
                held[side] = (1 - memory) * new + memory * before[side]
        last = (path, charged)
        for side in "pn":
            inside = slot == number
            output[side][inside] = np.where(phase[inside] < read, before[side], held[side])
    reading = np.array([shown.get(number, (-1, 0))[0] for number in slot])
    in_use = slot < stimulus.MODEL_TEST_FIRST - 1
    columns = {
        "time": time, "v(inp)": 0.9 + level / 2, "v(inn)": 0.9 - level / 2,
        "v(outp)": output["p"], "v(outn)": output["n"], "v(vdd)": np.full(time.size, 1.8),
        "v(code)": np.full(time.size, 1.0), "v(clk)": np.where(phase < SLOT / 2, 1.8, 0.0),
        "v(xdut.ch0)": np.where((np.mod(slot - 3, 8) == 0) & (phase > opening) | (np.mod(slot - 4, 8) == 0) & (phase < close), 1.8, 0.0),
        "v(xdut.ce0)": np.where(np.mod(slot - 3, 8) == 0, 1.8, 0.0),
        **{f"v(xdut.re{k})": np.where((reading == k) & (in_use | (phase > 0)), 1.8, 0.0) for k in range(8)},
    }
    write_raw(folder / "tap.raw", list(columns), np.column_stack(list(columns.values())))
    return rawfile.read(folder / "tap.raw")


GAINS = {"p": [1.40, 1.41, 1.39, 1.40, 1.42, 1.40, 1.38, 1.40], "n": [1.40, 1.40, 1.41, 1.39, 1.40, 1.40, 1.40, 1.43]}
OFFSETS = {"p": [0.0, 1e-3, 0.0, 0.0, 4e-3, 0.0, 0.0, 0.0], "n": [0.0, 0.0, -2e-3, 0.0, 0.0, 0.0, 0.0, 0.0]}


def test_testmode_run_gives_each_path_and_side(tmp_path):
    terms = model_bench.testmode_terms(tap_run(tmp_path, GAINS, OFFSETS))
    for side in "pn":
        assert terms["gains"][side] == pytest.approx(GAINS[side], rel=1e-3)
        assert terms["offsets"][side] == pytest.approx([1.1 + offset for offset in OFFSETS[side]], abs=2e-5)
    assert terms["figures"]["testmode_error_db"] < 0.01
    assert terms["figures"]["path4_gain_db"] == pytest.approx(20 * math.log10((1.42 + 1.40) / 2), abs=0.01)
    assert terms["close"] == pytest.approx(0.33e-9, abs=0.06e-9)
    assert terms["window"] == pytest.approx(SLOT + 0.33e-9 - 1.95e-9, abs=0.1e-9)
    assert terms["test_level"] == pytest.approx(0.05, rel=1e-3)
    assert terms["slot"] == pytest.approx(SLOT, rel=1e-6)


def test_testmode_run_gives_the_hold_shape(tmp_path):
    terms = model_bench.testmode_terms(tap_run(tmp_path, {side: [1.4] * 8 for side in "pn"}, {side: [0.0] * 8 for side in "pn"}, memory=0.02, read=3e-9))
    alpha, beta = np.array(terms["alpha"]), np.array(terms["beta"])
    grid = STEP * (np.arange(alpha.size) + 0.5)
    assert np.allclose(alpha[grid < 2.9e-9], 1, atol=1e-6) and np.allclose(alpha[grid > 3.1e-9], 0.02, atol=1e-3)
    assert np.allclose(beta[grid < 2.9e-9], 0, atol=1e-6) and np.allclose(beta[grid > 3.1e-9], 0.98, atol=1e-3)
    assert terms["hold_delay"] == pytest.approx(3e-9, abs=0.1e-9)


def test_testmode_run_at_another_code_fails(tmp_path):
    data = tap_run(tmp_path, GAINS, OFFSETS)
    data["v(code)"] = np.full(data["time"].size, 4.0)
    with pytest.raises(measure.MeasureError, match="code"):
        model_bench.testmode_terms(data)


def test_testmode_run_without_a_step_fails(tmp_path):
    data = tap_run(tmp_path, GAINS, OFFSETS)
    data["v(outp)"] = np.full(data["time"].size, 1.2)
    data["v(outn)"] = np.full(data["time"].size, 1.0)
    with pytest.raises(measure.MeasureError):
        model_bench.testmode_terms(data)


# capacitances, decks and runs

def test_capacitors_from_the_netlist(monkeypatch):
    monkeypatch.chdir(ROOT)
    found, bus = model_bench.capacitors((CASES / "model_netlist.spice").read_text(), (CASES / "model_header.spice").read_text())
    unit = 2.1e-15 * (22.2 + 0.2) ** 2
    assert found["p"]["c1"] == pytest.approx([unit] * 8)
    assert found["n"]["c2"][3] == pytest.approx(2.1e-15 * (22.2 + 0.2) * (24.2 + 0.2))
    assert found["n"]["c2"][2] == pytest.approx(unit)
    assert bus == pytest.approx((40e-15 + 42e-15) / 2 + 3e-15)
    assert model_bench.kelvin((CASES / "model_header.spice").read_text()) == pytest.approx(300.15)


def test_netlist_short_of_a_capacitor_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist = re.sub(r"(?m)^X5 .*\n", "", (CASES / "model_netlist.spice").read_text())
    with pytest.raises(model_bench.BenchError, match="31"):
        model_bench.capacitors(netlist, (CASES / "model_header.spice").read_text())


def test_header_without_capacitor_parameters_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.mim_density(".param corner_factor=1\n.temp 27\n")


def test_spice_numbers():
    assert model_bench.spice_number("0.7f") == pytest.approx(0.7e-15)
    assert model_bench.spice_number("2.5107e-16") == pytest.approx(2.5107e-16)
    assert model_bench.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("f")


def test_compose_includes_the_corner_and_sets_the_trim(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = model_bench.compose("bench/model_tone.spice", "/run/header.spice", "/run/cells.spice", {"trim": 9})
    lines = text.splitlines()
    assert lines[0].startswith("olatap model tone bench")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param code=1 trim=9" in lines and "$ROOT" not in text
    with pytest.raises(model_bench.BenchError):
        model_bench.compose("bench/model_tone.spice", "h", "n", {"nothing": 1})


def finished(tmp_path, command, log, raw=None):
    (tmp_path / "testmode").mkdir()
    (tmp_path / "testmode" / "run.log").write_text(log)
    if raw is not None:
        (tmp_path / "testmode" / "tap.raw").write_bytes(raw)
    run = {"name": "testmode", "where": str(tmp_path / "testmode"), "process": subprocess.Popen([command]),
           "log": open(tmp_path / "log", "w"), "began": 0.0}
    return model_bench.finish(run)


def test_failed_simulator_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        finished(tmp_path, "false", "")


def test_aborted_simulation_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        finished(tmp_path, "true", "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")


def test_garbled_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        finished(tmp_path, "true", "", b"Title: x\nNo. Variables: 2\n")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model_bench", "trim"]) == 1
    assert model_bench.main(["model_bench", "nobench"]) == 2
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, re.M)


def test_figures_must_be_finite():
    with pytest.raises(model_bench.BenchError, match="gain_db"):
        model_bench.finite({"gain_db": math.nan, "trim_code": 3})


# decks against the schedules

def deck(name):
    return (ROOT / "bench" / name).read_text()


def test_testmode_deck_matches_its_schedule():
    text = deck("model_testmode.spice")
    for slot in (stimulus.MODEL_STEP_SLOT, stimulus.MODEL_LEVEL_SLOT):
        assert f"{(slot * SLOT + 3e-9) * 1e9:g}n" in text
    assert "{32.5*tslot}" in text and ".param tcount={33.5*tslot}" in text
    # TEST set in slot 32 reaches the logic at the edge of slot 34, so slot 35 is path 0's charge slot
    assert (32 + 3 - 3) % 8 == 0 and stimulus.MODEL_TEST_FIRST == 36
    # TPATH counts up in the middle of slot 42 + 9p
    assert 33.5 + stimulus.MODEL_TEST_SPACING == stimulus.MODEL_TEST_FIRST + 6.5
    assert f"tran 0.5n {stimulus.MODEL_TESTMODE_STOP * 1e9:g}n" in text
    assert ".param code=1 trim=0" in text


def test_model_test_windows_cover_each_path_at_both_levels():
    windows = stimulus.model_test_windows()
    assert sorted(windows) == list(range(8))
    firsts = sorted(first for pair in windows.values() for first in pair)
    assert np.all(np.diff(firsts) == stimulus.MODEL_TEST_SPACING)
    assert windows[7][1] + 7 == stimulus.MODEL_LEVEL_SLOT
    assert (firsts[-1] + 8) * SLOT < stimulus.MODEL_TESTMODE_STOP
    for path, (at_a, at_b) in windows.items():
        # the first slot of a window reads the path charged in the slot before, slot 3 + path modulo 8
        assert (at_a - 1 - 3) % 8 == path and (at_b - 1 - 3) % 8 == path


def test_trim_deck_matches_its_schedule():
    text = deck("model_trim.spice")
    assert "{20*tslot+3n}" in text and stimulus.TRIM_STEP_SLOT == 20
    assert ".param tcount={4*tslot+0.7n-edge/2}" in text and stimulus.TRIM_FIRST == 4
    assert f"tran 0.5n {stimulus.TRIM_STOP * 1e9:g}n" in text
    slots = stimulus.trim_read_slots()
    assert all((slot - stimulus.TRIM_FIRST) % 16 == code for code, pair in slots.items() for slot in pair)
    assert max(max(pair) for pair in slots.values()) * SLOT + SLOT <= stimulus.TRIM_STOP


def test_paths_and_tone_decks_match_their_schedules():
    paths = deck("model_paths.spice")
    assert ".param ta={2*tslot+0.5n}" in paths and stimulus.PATHS_LEVEL_SLOTS == range(2, 12)
    assert f"tran 0.1n {stimulus.PATHS_STOP * 1e9:g}n" in paths
    tone = deck("model_tone.spice")
    assert re.search(r"sin\(0\.9 0\.1 5meg\)", tone)
    assert f"tran 0.5n {stimulus.MODEL_TONE_WINDOW[1] * 1e6:g}u" in tone


HEADER = """* ff
.include /kit/models.spice
.temp 27
.param vdd=1.8
.param tlogic=2.8e-10
"""


def test_held_header_moves_temperature_supply_and_logic():
    text = model_bench.held_header(HEADER)
    assert re.search(r"^\.temp -40$", text, re.M)
    assert re.search(r"^\.param vdd=1\.62$", text, re.M)
    assert re.search(r"^\.param tlogic=3\.2e-10$", text, re.M)
    assert ".include /kit/models.spice" in text


@pytest.mark.parametrize("line", [".temp 27", ".param vdd=1.8", ".param tlogic=2.8e-10"])
def test_held_header_without_a_setting_fails(line):
    with pytest.raises(model_bench.BenchError):
        model_bench.held_header(HEADER.replace(line + "\n", ""))
