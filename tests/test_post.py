import re
from pathlib import Path

import numpy as np
import pytest

from olatap import post, stimulus
from test_rawfile import write_raw

ROOT = Path(__file__).resolve().parent.parent
SLOT = 12.5e-9


def logic(time, code, vdd):
    """Clock, window opening and enables of a tap whose enables move 0.7 ns after each clock edge."""
    phase = np.mod(time, SLOT)
    slot = np.floor(time / SLOT).astype(int)
    current_slot = np.where(phase > 0.7e-9, slot, slot - 1)
    columns = {
        "v(clk)": np.where(phase < SLOT / 2, vdd, 0.0),
        "v(xdut.xclkdrv.wcharge)": np.where(phase > 1.2e-9, vdd, 0.0),
    }
    for k in range(8):
        columns[f"v(xdut.ce{k})"] = np.where(current_slot % 8 == k, vdd, 0.0)
        columns[f"v(xdut.re{k})"] = np.where((current_slot - code) % 8 == k, vdd, 0.0)
    return columns


def tone_run(folder, gain=1.3, code=4, vdd=1.8, current=-1.5e-3, drop=None, headroom={}, plates={}, extracted=False):
    """A synthetic run of the tone bench: an ideal held, delayed tone and clean logic edges."""
    step = 20e-12
    time = np.arange(0.15e-6, stimulus.TONE_WINDOW[1] + step / 2, step)
    vin = 0.2 * np.sin(2 * np.pi * stimulus.TONE_HZ * time)
    vout = gain * 0.2 * np.sin(2 * np.pi * stimulus.TONE_HZ * (time - 40e-9))
    columns = tap_columns(time, vin, vout, vdd, code, **{"i(vdd)": np.full(time.size, current)}, **logic(time, code, vdd))
    for name, devices in post.HEADROOM.items():
        for index, device in enumerate(devices):
            floor = headroom.get(device, 0.3)
            columns[f"v(@m.xdut.{device}[vds])"] = floor + 0.2 + 0.1 * np.sin(2 * np.pi * 5e6 * time)
            columns[f"v(@m.xdut.{device}[vdsat])"] = np.full(time.size, 0.1)
    for plate in post.PLATES:
        instance, node = plate[:3], plate[3:]
        name = f"v(xdut.xarray.{instance}_{node})" if extracted else f"v(xdut.xarray.{instance}.{node})"
        columns[name] = plates.get(plate, 0.2) + 0.1 + 0.1 * np.sin(2 * np.pi * 5e6 * time)
    if drop:
        del columns[drop]
    write_columns(folder, columns)


def run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", bench])
    output = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    return status, {name: float(value) for name, value in figures.items()}, output.err


def test_tone_figures(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path, gain=1.3)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone")
    assert status == 0
    assert figures["gain_db"] == pytest.approx(20 * np.log10(1.3), abs=1e-3)
    assert figures["hd3_dbc"] < -100
    assert figures["power_mw"] == pytest.approx(2.7, rel=1e-3)
    assert figures["gap_margin_ns"] == pytest.approx(0.5, abs=0.03)
    assert figures["tail_headroom_mv"] == pytest.approx(300.0, abs=0.5)


def test_headroom_is_the_least_device_in_either_order(tmp_path, monkeypatch, capsys):
    first, second = post.HEADROOM["pullup_headroom_mv"]
    for low, high in ((first, second), (second, first)):
        tone_run(tmp_path, headroom={low: 0.05, high: 0.4})
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone")
        assert status == 0
        assert figures["pullup_headroom_mv"] == pytest.approx(50.0, abs=0.5)
        assert figures["replica_headroom_mv"] == pytest.approx(300.0, abs=0.5)


def test_held_plate_is_the_least_plate_in_either_order(tmp_path, monkeypatch, capsys):
    for low, high in (("xp3b2", "xn6a2"), ("xn6a2", "xp3b2")):
        tone_run(tmp_path, plates={low: 0.03, high: 0.08})
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone")
        assert status == 0
        assert figures["held_plate_mv"] == pytest.approx(30.0, abs=0.5)


def test_held_plate_below_ground_is_negative(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path, plates={"xn0b1": -0.05})
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone")
    assert status == 0
    assert figures["held_plate_mv"] == pytest.approx(-50.0, abs=0.5)


def test_held_plate_reads_extracted_names(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path, plates={"xp7a2": 0.01}, extracted=True)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone")
    assert status == 0
    assert figures["held_plate_mv"] == pytest.approx(10.0, abs=0.5)


def test_missing_plate_fails(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path, drop="v(xdut.xarray.xn5.b1)")
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "tone")
    assert status != 0 and not figures
    assert "xn5_b1" in error and "xn5.b1" in error


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path, drop="v(outn)")
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "tone")
    assert status != 0 and not figures
    assert "v(outn)" in error


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone")
    assert status != 0 and not figures


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    status, _, _ = run_post(monkeypatch, capsys, tmp_path, "nobench")
    assert status != 0


def deck_tones(name, side="p"):
    text = (ROOT / "bench" / name).read_text()
    found = re.findall(rf"^vtone{side}\d+ \S+ \S+ sin\(0 (-?[0-9.]+)m ([0-9.]+)k 0 0 ([0-9.]+)\)$", text, re.M)
    return [(float(level) * 1e-3, float(frequency) * 1e3, float(phase)) for level, frequency, phase in found]


def test_delay_deck_matches_the_plan():
    tones = deck_tones("delay.spice")
    assert [frequency for _, frequency, _ in tones] == pytest.approx([b * stimulus.DELAY_GRID_HZ for b in stimulus.DELAY_BINS])
    assert [level for level, _, _ in tones] == pytest.approx([stimulus.DELAY_AMPLITUDE] * len(stimulus.DELAY_BINS))
    assert [phase for _, _, phase in tones] == pytest.approx(stimulus.DELAY_PHASES)
    assert [-level for level, _, _ in deck_tones("delay.spice", "n")] == pytest.approx([level for level, _, _ in tones])
    assert max(frequency for _, frequency, _ in tones) <= 20e6


def test_delay_tones_fill_the_full_scale():
    peak = stimulus.delay_peak()
    assert 0.9 * stimulus.FULL_SCALE / 2 <= peak <= 0.97 * stimulus.FULL_SCALE / 2
    # the phases matter: all in phase, the same tones would reach eight times their own amplitude
    assert stimulus.delay_peak(phases=[90] * 8) == pytest.approx(16 * stimulus.DELAY_AMPLITUDE, rel=1e-3)


def test_delay_tones_avoid_their_own_images():
    per_path_rate = round(stimulus.PATH_RATE_HZ / stimulus.DELAY_GRID_HZ)
    assert per_path_rate == 8
    found = stimulus.clashes(stimulus.DELAY_BINS, per_path_rate)
    assert found and all(a != b for a, b in found)
    # on the 625 kHz grid of a 1.6 us record
    assert stimulus.clashes((1, 5, 9, 13, 20, 26, 30), 16) == []
    assert stimulus.clashes((1, 15), 16) != []
    assert stimulus.clashes((1, 31), 16) != []
    assert stimulus.clashes((3, 8), 16) == [(8, 8)]
    # 12.5 MHz folds to 2.5 MHz about the 10 MHz path rate
    assert stimulus.clashes((4, 20), 16) != []
    assert stimulus.clashes((3, 9), 16) == [(9, 3)]


def test_delay_tones_are_spread():
    # phase noise between neighbours 312.5 kHz apart reads as nanoseconds of group delay
    assert stimulus.closest(stimulus.DELAY_BINS) * stimulus.DELAY_GRID_HZ >= 1.25e6
    assert stimulus.closest((1, 5, 6)) == 1


def test_delay_tones_span_the_band():
    frequencies = np.array(stimulus.DELAY_BINS) * stimulus.DELAY_GRID_HZ
    assert frequencies.min() <= 1.25e6 and 18e6 <= frequencies.max() <= 20e6
    record = stimulus.DELAY_WINDOW[1] - stimulus.DELAY_WINDOW[0]
    assert record * stimulus.DELAY_GRID_HZ == pytest.approx(1.0)
    assert re.search(rf"^tran 0.5n {stimulus.DELAY_WINDOW[1] * 1e6:g}u \S+$", (ROOT / "bench" / "delay.spice").read_text(), re.M)


def test_delay_record_leaves_floor_bins():
    span = stimulus.DELAY_WINDOW
    per_path_rate = post.tone_bin(stimulus.PATH_RATE_HZ, span)
    floor = post.measure.floor_bins(stimulus.DELAY_BINS, per_path_rate, post.tone_bin(stimulus.DELAY_FLOOR_HZ, span))
    assert [index * stimulus.DELAY_GRID_HZ for index in floor] == pytest.approx(
        [2.5e6, 5e6, 7.5e6, 12.5e6, 15e6, 17.5e6, 22.5e6, 25e6, 27.5e6, 32.5e6, 35e6, 37.5e6])


def test_tone_deck_ends_with_its_window():
    tone = (ROOT / "bench" / "tone.spice").read_text()
    assert re.search(rf"^tran 0.5n {stimulus.TONE_WINDOW[1] * 1e6:g}u \S+$", tone, re.M)
    # the record holds whole periods of the tone and of the eight paths
    record = stimulus.TONE_WINDOW[1] - stimulus.TONE_WINDOW[0]
    assert post.tone_bin(stimulus.TONE_HZ, stimulus.TONE_WINDOW) >= 1
    assert post.tone_bin(stimulus.PATH_RATE_HZ, stimulus.TONE_WINDOW) == pytest.approx(record * stimulus.PATH_RATE_HZ)


def test_tone_and_spur_decks_match_the_plan():
    tone = (ROOT / "bench" / "tone.spice").read_text()
    spur = (ROOT / "bench" / "spur.spice").read_text()
    assert re.search(r"sin\(0\.9 0\.1 5meg\)", tone) and stimulus.TONE_HZ == 5e6
    assert re.search(r"sin\(0\.9 0\.1 3meg\)", spur) and stimulus.SPUR_HZ == 3e6


def held_in_use(time, vin, vout, use, path_use_gains, vdd, code=1):
    """Clock and read enables of a run, and in the in-use span a held output that carries each path's
    own gain in the slot where that path is read (its read enable high), moving at 2 ns into the slot."""
    phase = np.mod(time, SLOT)
    slot = np.floor(time / SLOT).astype(int)
    enable_slot = np.where(phase > 0.8e-9, slot, slot - 1)
    held_slot = np.where(phase > 2e-9, slot, slot - 1)
    columns = {"v(clk)": np.where(phase < SLOT / 2, vdd, 0.0)}
    for k in range(8):
        columns[f"v(xdut.re{k})"] = np.where(enable_slot % 8 == k, vdd, 0.0)
    gains = np.asarray(path_use_gains)[held_slot % 8]
    return columns, np.where(use, gains * vin, vout)


def tap_columns(time, vin, vout, vdd, code, **extra):
    """The traces of a synthetic run: the differential input and output about their common modes,
    the supply and code settings, and any further traces."""
    return {
        "time": time,
        "v(inp)": 0.9 + vin / 2,
        "v(inn)": 0.9 - vin / 2,
        "v(outp)": 1.1 + vout / 2,
        "v(outn)": 1.1 - vout / 2,
        "v(vdd)": np.full(time.size, vdd),
        "v(code)": np.full(time.size, float(code)),
        **extra,
    }


def write_columns(folder, columns):
    write_raw(folder / "tap.raw", list(columns), np.column_stack(list(columns.values())))


def synthetic_testmode(folder, path_gains, in_use_gain=1.25, vdd=1.8, path_use_gains=None):
    """A synthetic test-mode run: ideal levels, the output averaging to gain x step, in use and with each path alone."""
    step = 1e-9
    time = np.arange(0.15e-6, 5.4e-6 + step / 2, step)
    segment = np.minimum((time // stimulus.TESTMODE_SEGMENT).astype(int), 8)
    upper = (time % stimulus.TESTMODE_SEGMENT) < stimulus.TESTMODE_SEGMENT / 2
    vin = np.where(upper, stimulus.TESTMODE_LEVEL, -stimulus.TESTMODE_LEVEL)
    gains = np.array([in_use_gain] + list(path_gains))
    vout = gains[segment] * vin
    logic, vout = held_in_use(time, vin, vout, segment == 0, path_use_gains or [in_use_gain] * 8, vdd)
    write_columns(folder, tap_columns(time, vin, vout, vdd, 4, **logic))


def test_testmode_agrees_for_equal_paths(tmp_path, monkeypatch, capsys):
    synthetic_testmode(tmp_path, [1.25] * 8)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "testmode")
    assert status == 0
    assert figures["in_use_gain_db"] == pytest.approx(20 * np.log10(1.25), abs=1e-4)
    assert figures["testmode_error_db"] < 1e-4


def test_testmode_error_is_the_worst_path_in_either_order(tmp_path, monkeypatch, capsys):
    gains = [1.25] * 8
    gains[2] = 1.25 * 1.02
    gains[6] = 1.25 * 0.99
    expected = 20 * np.log10(1.02)
    for order in (gains, gains[::-1]):
        synthetic_testmode(tmp_path, order)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "testmode")
        assert status == 0
        assert figures["testmode_error_db"] == pytest.approx(expected, abs=1e-4)


def test_testmode_deck_matches_the_plan():
    text = (ROOT / "bench" / "testmode.spice").read_text()
    times = [float(t) * 1e-9 for t in re.findall(r"(\d+)n 0\.95", re.search(r"^vsigp .*$", text, re.M).group(0))]
    starts = sorted({round(t / (stimulus.TESTMODE_SEGMENT / 2)) for t in times if round(t * 1e9) % 300 == 0})
    assert starts == list(range(0, 18, 2))
    assert "tran 0.5n 5.4u" in text


def synthetic_short_testmode(folder, path_gains, in_use_gain=1.25, vdd=1.8, offset=0.02, path_use_gains=None):
    """A synthetic short test-mode run: the output averages to gain x level, in use and with each path alone, on an offset."""
    step = 1e-9
    time = np.arange(0.1e-6, 2.1e-6 + step / 2, step)
    plateau = np.minimum((time // post.SHORT_TESTMODE_PLATEAU).astype(int), 5)
    vin = np.where(plateau % 2 == 0, 0.1, -0.1)
    gains = np.array([in_use_gain] + list(path_gains))[plateau // 2]
    logic, held = held_in_use(time, vin, gains * vin, plateau < 2, path_use_gains or [in_use_gain] * 8, vdd)
    vout = offset + held
    write_columns(folder, tap_columns(time, vin, vout, vdd, 4, **logic))


def test_short_testmode_agrees_for_equal_paths(tmp_path, monkeypatch, capsys):
    synthetic_short_testmode(tmp_path, [1.25, 1.25])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "testmode_short")
    assert status == 0
    assert figures["in_use_gain_db"] == pytest.approx(20 * np.log10(1.25), abs=1e-4)
    assert figures["path2_gain_db"] == pytest.approx(20 * np.log10(1.25), abs=1e-4)
    assert figures["testmode_error_db"] < 1e-4


def test_short_testmode_error_is_the_worst_path_in_either_order(tmp_path, monkeypatch, capsys):
    for gains in ([1.25 * 1.02, 1.25 * 0.99], [1.25 * 0.99, 1.25 * 1.02]):
        synthetic_short_testmode(tmp_path, gains)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "testmode_short")
        assert status == 0
        assert figures["testmode_error_db"] == pytest.approx(20 * np.log10(1.02), abs=1e-4)


def test_short_testmode_compares_each_path_with_its_own_gain_in_use(tmp_path, monkeypatch, capsys):
    # mismatched paths that read their own gain in use show no error, while the tap's gain is their mean
    use = [1.25] * 8
    use[2], use[5] = 1.25 * 1.03, 1.25 * 0.98
    for error in (0.0, 0.01):
        synthetic_short_testmode(tmp_path, [use[2] * (1 + error), use[5]], path_use_gains=use)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "testmode_short")
        assert status == 0
        assert figures["in_use_gain_db"] == pytest.approx(20 * np.log10(np.mean(use)), abs=5e-3)
        assert figures["path2_in_use_db"] == pytest.approx(20 * np.log10(use[2]), abs=1e-3)
        assert figures["testmode_error_db"] == pytest.approx(20 * np.log10(1 + error), abs=1e-3)


def test_short_testmode_reading_is_the_held_step(tmp_path, monkeypatch, capsys):
    # a path that reads twice the in-use gain must show 6 dB, not pass as agreement
    synthetic_short_testmode(tmp_path, [2.5, 1.25])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "testmode_short")
    assert status == 0
    assert figures["path2_gain_db"] - figures["in_use_gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)
    assert figures["testmode_error_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)


def test_short_testmode_inverted_path_fails(tmp_path, monkeypatch, capsys):
    synthetic_short_testmode(tmp_path, [1.25, -1.25])
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "testmode_short")
    assert status != 0 and not figures
    assert "path 5" in error


def test_short_testmode_run_cut_short_fails(tmp_path, monkeypatch, capsys):
    synthetic_short_testmode(tmp_path, [1.25, 1.25])
    data = (tmp_path / "tap.raw").read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    points = (len(data) - marker) // (7 * 8)
    (tmp_path / "tap.raw").write_bytes(data[:marker].replace(f"No. Points: {points}".encode(), b"No. Points: 900") + data[marker:marker + 900 * 7 * 8])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "testmode_short")
    assert status != 0 and not figures


def test_short_testmode_deck_matches_the_plan():
    text = (ROOT / "bench" / "testmode_short.spice").read_text()
    levels = re.search(r"^vsigp sigp 0 pwl\((.*)\)$", text, re.M).group(1).split()
    changes = [float(t[:-1]) * 1e-9 for t, _ in zip(levels[::2], levels[1::2])][1:-1:2]
    assert changes == pytest.approx([n * post.SHORT_TESTMODE_PLATEAU for n in range(1, 6)])
    windows = post.short_testmode_windows()
    assert 2.0e-6 < windows[-1][1][1] <= 2.1e-6
    assert all(stop - start == pytest.approx(8 * SLOT) for pair in windows for start, stop in pair)
    assert "tran 0.5n 2.1u" in text
    test = re.search(r"^vtest test 0 pwl\(0 0 (\d+)n", text, re.M).group(1)
    assert float(test) * 1e-9 == pytest.approx(2 * post.SHORT_TESTMODE_PLATEAU)


def test_gap_bench_margin(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "gap")
    assert status == 0
    assert figures == {"gap_margin_ns": pytest.approx(0.5, abs=0.03)}


def test_gap_bench_without_the_window_drive_fails(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path, drop="v(xdut.xclkdrv.wcharge)")
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "gap")
    assert status != 0 and not figures
    assert "v(xdut.xclkdrv.wcharge)" in error


def windows_run(folder, early_hd3, late_hd3, gain=1.25):
    """A synthetic 1.1 us tone run whose third harmonic steps from one level to another at 0.7 us."""
    step = 0.1e-9
    time = np.arange(0.25e-6, 1.1e-6 + step / 2, step)
    vin = 0.2 * np.sin(2 * np.pi * 5e6 * time)
    third = np.where(time < 0.7e-6, early_hd3, late_hd3)
    vout = gain * (vin + 0.2 * third * np.sin(2 * np.pi * 15e6 * time))
    columns = {
        "time": time,
        "v(inp)": 0.9 + vin / 2,
        "v(inn)": 0.9 - vin / 2,
        "v(outp)": 1.1 + vout / 2,
        "v(outn)": 1.1 - vout / 2,
        "v(vdd)": np.full(time.size, 1.62),
        "v(code)": np.full(time.size, 7.0),
    }
    write_raw(folder / "tap.raw", list(columns), np.column_stack(list(columns.values())))


def test_tone_windows_in_either_order(tmp_path, monkeypatch, capsys):
    for early, late in ((1e-3, 2e-3), (2e-3, 1e-3)):
        windows_run(tmp_path, early, late)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone_windows")
        assert status == 0
        assert figures["hd3_early_dbc"] == pytest.approx(20 * np.log10(early), abs=0.01)
        assert figures["hd3_late_dbc"] == pytest.approx(20 * np.log10(late), abs=0.01)
        assert figures["hd3_shift_db"] == pytest.approx(20 * np.log10(2), abs=0.02)
        assert figures["gain_late_db"] == pytest.approx(20 * np.log10(1.25), abs=1e-3)


def test_tone_windows_short_run_fails(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path)
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "tone_windows")
    assert status != 0 and not figures
    assert "outside the run" in error


RIPPLE_HZ = 40e6


def delay_run(folder, delay, code=4, ripple=0.0, gain=1.3, vdd=1.8, floor=0.0):
    """A synthetic run of the delay bench: the tones delayed by `delay` plus a group-delay ripple of
    `ripple` x cos(2 pi f / RIPPLE_HZ), which neighbouring tones average over their span, and a
    component of amplitude `floor` at 15 MHz, a bin of the floor."""
    step = 0.1e-9
    time = np.arange(0.2e-6, stimulus.DELAY_WINDOW[1] + step / 2, step)
    frequencies = np.array(stimulus.DELAY_BINS) * stimulus.DELAY_GRID_HZ
    vin = np.zeros(time.size)
    vout = np.zeros(time.size)
    for index, frequency in enumerate(frequencies):
        start = 2 * np.pi * index * index / len(frequencies)
        lag = 2 * np.pi * (delay * frequency + ripple * RIPPLE_HZ / (2 * np.pi) * np.sin(2 * np.pi * frequency / RIPPLE_HZ))
        vin += 0.01 * np.cos(2 * np.pi * frequency * time + start)
        vout += gain * 0.01 * np.cos(2 * np.pi * frequency * time + start - lag)
    vout += floor * np.sin(2 * np.pi * 15e6 * time)
    write_columns(folder, tap_columns(time, vin, vout, vdd, code, **logic(time, code, vdd)))


def expected_delays(delay, ripple):
    frequencies = np.array(stimulus.DELAY_BINS) * stimulus.DELAY_GRID_HZ
    phase = lambda f: delay * f + ripple * RIPPLE_HZ / (2 * np.pi) * np.sin(2 * np.pi * f / RIPPLE_HZ)
    return np.diff(phase(frequencies)) / np.diff(frequencies)


@pytest.mark.parametrize("code", [1, 4, 7])
def test_delay_of_a_pure_delay(tmp_path, monkeypatch, capsys, code):
    true_delay = (code - 0.5) * SLOT + 2.8e-9
    delay_run(tmp_path, true_delay, code=code)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "delay")
    assert status == 0
    assert figures["delay_error_ns"] == pytest.approx(2.8, abs=1e-3)
    assert figures["gd_ripple_ns"] < 1e-3
    assert figures["gap_margin_ns"] == pytest.approx(0.5, abs=0.03)
    assert figures["floor_uv"] < 0.1
    phase_delays = [value for name, value in figures.items() if re.fullmatch(r"pd_\d+khz_ns", name)]
    assert phase_delays == pytest.approx([1e9 * true_delay] * len(stimulus.DELAY_BINS), abs=1e-3)


def test_delay_floor_of_a_known_component(tmp_path, monkeypatch, capsys):
    for level in (100e-6, 200e-6):
        delay_run(tmp_path, 46.5e-9, floor=level)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "delay")
        assert status == 0
        # one of the twelve floor bins below 40 MHz carries it
        assert figures["floor_uv"] == pytest.approx(1e6 * level / np.sqrt(12), rel=0.02)
        assert figures["gd_ripple_ns"] < 1e-3


def test_delay_error_twice_as_large_and_of_either_sign(tmp_path, monkeypatch, capsys):
    for offset in (5.6e-9, -1.0e-9):
        delay_run(tmp_path, 3.5 * SLOT + offset)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "delay")
        assert status == 0
        assert figures["delay_error_ns"] == pytest.approx(1e9 * offset, abs=1e-3)


def test_delay_ripple_of_a_known_profile(tmp_path, monkeypatch, capsys):
    for ripple in (0.4e-9, 0.8e-9, -0.8e-9):
        delay_run(tmp_path, 46.5e-9, ripple=ripple)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "delay")
        assert status == 0
        delays = expected_delays(46.5e-9, ripple)
        assert figures["gd_ripple_ns"] == pytest.approx(1e9 * np.max(np.abs(delays - delays.mean())), abs=2e-3)
        assert figures["delay_error_ns"] == pytest.approx(1e9 * (delays.mean() - 3.5 * SLOT), abs=2e-3)
        printed = [value for name, value in figures.items() if re.fullmatch(r"gd_\d+khz_ns", name)]
        assert printed == pytest.approx(1e9 * delays, abs=2e-3)
    assert figures["gd_ripple_ns"] > 0.3


def test_delay_with_a_missing_output_fails(tmp_path, monkeypatch, capsys):
    delay_run(tmp_path, 46.5e-9)
    data = post.load(tmp_path)
    del data["v(outp)"]
    write_raw(tmp_path / "tap.raw", list(data), np.column_stack(list(data.values())))
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "delay")
    assert status != 0 and not figures
    assert "v(outp)" in error


def spur_run(folder, gains=np.ones(8), offsets=np.zeros(8), amplitude=0.2, vdd=1.8, still=None):
    """A synthetic run of the spur bench: an eight-path sample and hold of the tone, each path with
    its own gain and offset."""
    step = 0.1e-9
    time = np.arange(1500, int(round(stimulus.SPUR_WINDOW[1] / step)) + 1) * step
    slot = np.round(time / step).astype(int) // int(round(SLOT / step))
    vout = np.asarray(gains)[slot % 8] * amplitude * np.cos(2 * np.pi * stimulus.SPUR_HZ * slot * SLOT)
    vout = vout + np.asarray(offsets)[slot % 8]
    vin = amplitude * np.cos(2 * np.pi * stimulus.SPUR_HZ * time)
    enables = {name: trace for name, trace in logic(time, 7, vdd).items() if name in ("v(xdut.ce0)", "v(xdut.re0)")}
    columns = tap_columns(time, vin, vout, vdd, 7, **enables)
    if still:
        columns[still] = np.zeros(time.size)
    write_columns(folder, columns)


def hold(frequency):
    return np.sinc(frequency * SLOT)


def test_spur_of_equal_paths(tmp_path, monkeypatch, capsys):
    spur_run(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "spur")
    assert status == 0
    assert figures["image_dbc"] < -120
    assert figures["offset_spur_dbc"] < -120


@pytest.mark.parametrize("error", [0.01, 0.02])
def test_spur_image_of_a_path_gain_error(tmp_path, monkeypatch, capsys, error):
    gains = np.ones(8)
    gains[5] = 1 + error
    spur_run(tmp_path, gains=gains)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "spur")
    assert status == 0
    expected = 20 * np.log10(error / 8 * hold(7e6) / hold(3e6) / (1 + error / 8))
    assert figures["image_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["offset_spur_dbc"] < -120


@pytest.mark.parametrize("offset", [2e-3, -4e-3])
def test_spur_of_a_path_offset_is_no_image(tmp_path, monkeypatch, capsys, offset):
    offsets = np.zeros(8)
    offsets[2] = offset
    spur_run(tmp_path, offsets=offsets)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "spur")
    assert status == 0
    expected = 20 * np.log10(2 * abs(offset) / 8 * hold(10e6) / (0.2 * hold(3e6)))
    assert figures["offset_spur_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["image_dbc"] < -120


def test_cut_raw_file_fails_with_a_message(tmp_path, monkeypatch, capsys):
    spur_run(tmp_path)
    blob = (tmp_path / "tap.raw").read_bytes()
    (tmp_path / "tap.raw").write_bytes(blob[:-3])
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "spur")
    assert status != 0 and not figures
    assert "tap.raw" in error and "bytes" in error


@pytest.mark.parametrize("name", ["v(xdut.ce0)", "v(xdut.re0)"])
def test_spur_without_a_running_sequencer_fails(tmp_path, monkeypatch, capsys, name):
    spur_run(tmp_path, still=name)
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "spur")
    assert status != 0 and not figures
    assert name in error


@pytest.mark.parametrize("offset", [4e-3, -2e-3])
def test_tone_offset_spur_of_one_path(tmp_path, monkeypatch, capsys, offset):
    tone_run(tmp_path, gain=1.3)
    data = post.load(tmp_path)
    slot = np.floor(data["time"] / SLOT).astype(int)
    data["v(outp)"] = data["v(outp)"] + np.where(slot % 8 == 3, offset / 2, 0.0)
    data["v(outn)"] = data["v(outn)"] - np.where(slot % 8 == 3, offset / 2, 0.0)
    write_columns(tmp_path, data)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone")
    assert status == 0
    expected = 20 * np.log10(2 * abs(offset) / 8 * hold(10e6) / (1.3 * 0.2))
    assert figures["offset_spur_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(1.3), abs=0.01)


@pytest.mark.parametrize("code", [1, 4, 7])
def test_tone_latency_is_the_phase_delay_less_the_nominal_delay(tmp_path, monkeypatch, capsys, code):
    tone_run(tmp_path, code=code)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tone")
    assert status == 0
    assert figures["latency_ns"] == pytest.approx(40.0 - (code - 0.5) * 12.5, abs=1e-3)
    assert figures["offset_spur_dbc"] < -120


def single_run(folder, frequency, delay, code=7, gain=1.3, vdd=1.8, carried=None):
    """A synthetic single-tone delay run, with the tone's frequency in MHz on its own trace."""
    step = 0.1e-9
    time = np.arange(0.2e-6, stimulus.SINGLE_TONE_WINDOW[1] + step / 2, step)
    vin = 0.052 * np.sin(2 * np.pi * frequency * time)
    vout = gain * 0.052 * np.sin(2 * np.pi * frequency * (time - delay))
    carried = frequency if carried is None else carried
    write_columns(folder, tap_columns(time, vin, vout, vdd, code, **{"v(tonemhz)": np.full(time.size, carried * 1e-6)}))


@pytest.mark.parametrize("frequency", [3.125e6, 8.125e6])
def test_single_tone_phase_delay_either_side_of_nominal(tmp_path, monkeypatch, capsys, frequency):
    for delay in (84.0e-9, 80.0e-9):
        single_run(tmp_path, frequency, delay, gain=1.4)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "delay_single")
        assert status == 0
        assert figures["pd_ns"] == pytest.approx(1e9 * delay, abs=1e-3)
        assert figures["gain_db"] == pytest.approx(20 * np.log10(1.4), abs=1e-3)


def test_single_tone_off_the_grid_or_unnamed_fails(tmp_path, monkeypatch, capsys):
    single_run(tmp_path, 3.125e6, 84e-9, carried=3.3e6)
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "delay_single")
    assert status != 0 and not figures and "coherent" in error
    single_run(tmp_path, 3.125e6, 84e-9)
    data = post.load(tmp_path)
    del data["v(tonemhz)"]
    write_raw(tmp_path / "tap.raw", list(data), np.column_stack(list(data.values())))
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "delay_single")
    assert status != 0 and not figures and "v(tonemhz)" in error


def test_single_tone_deck_matches_the_delay_bench():
    text = (ROOT / "bench" / "delay_single.spice").read_text()
    level = re.search(r"^\.param .*\blevel=([0-9.]+)m\b", text, re.M)
    assert level and float(level.group(1)) * 1e-3 == pytest.approx(stimulus.DELAY_AMPLITUDE)
    assert re.search(rf"^tran 0.5n {stimulus.SINGLE_TONE_WINDOW[1] * 1e6:g}u \S+$", text, re.M)


def synthetic_tester(folder, use_gain=1.25, first=1.25, second=1.25, path_use_gains=None, tested=stimulus.TESTER_PATH, vdd=1.8, offset=0.02):
    """A synthetic tester run at delay code 4. In use, the slot that reads path p (charged in slot
    3 + p + 8k, read four slots later) holds p's own gain times the input of its charge slot. In test
    mode one path is read in every slot but its own charge slot, with its own gain over the first and
    the second path period after each change of level. The output moves 2 ns into a slot."""
    step = 0.5e-9
    time = np.arange(0.15e-6, stimulus.TESTER_STOP + step / 2, step)
    steps = [stimulus.TESTER_IN_USE_STEP] + [read - 1 for read in stimulus.TESTER_FIRST_READS]
    edges = [slot * SLOT + 3e-9 for slot in steps]
    vin = np.where(np.searchsorted(edges, time) % 2 == 0, 0.1, -0.1)
    slot = np.floor(time / SLOT).astype(int)
    phase = np.mod(time, SLOT)
    held_slot = np.where(phase > 2e-9, slot, slot - 1)
    enable_slot = np.where(phase > 0.8e-9, slot, slot - 1)
    use = enable_slot < 35

    def level(slots, at=10e-9):
        return np.where(np.searchsorted(edges, slots * SLOT + at) % 2 == 0, 0.1, -0.1)

    gains_in_use = np.asarray(path_use_gains or [use_gain] * 8)
    in_use = gains_in_use[(held_slot - 7) % 8] * level(held_slot - 4)
    since = held_slot - np.array(stimulus.TESTER_FIRST_READS)[np.clip(np.searchsorted(stimulus.TESTER_FIRST_READS, held_slot, side="right") - 1, 0, None)]
    testing = np.where(since < 8, first, second) * level(held_slot, at=2e-9)
    columns = {"v(clk)": np.where(phase < SLOT / 2, vdd, 0.0)}
    for k in range(8):
        read_in_use = (enable_slot - 7) % 8 == k
        read_in_test = (k == tested) & (enable_slot % 8 != 7)
        columns[f"v(xdut.re{k})"] = np.where(np.where(use, read_in_use, read_in_test), vdd, 0.0)
    vout = offset + np.where(held_slot < 35, in_use, testing)
    write_columns(folder, tap_columns(time, vin, vout, vdd, 4, **columns))


def test_tester_agrees_for_equal_gains(tmp_path, monkeypatch, capsys):
    synthetic_tester(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tester")
    assert status == 0
    assert figures["path4_in_use_db"] == pytest.approx(20 * np.log10(1.25), abs=1e-4)
    assert abs(figures["first_period_error_db"]) < 1e-4
    assert figures["documented_error_db"] < 1e-4


def test_tester_tells_the_two_periods_apart(tmp_path, monkeypatch, capsys):
    # the first period after a change of level reads 3 % low and the second 1 % high, and the other way round
    for low, high in ((0.97, 1.01), (1.01, 0.97)):
        synthetic_tester(tmp_path, first=1.25 * low, second=1.25 * high)
        status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tester")
        assert status == 0
        assert figures["first_period_error_db"] == pytest.approx(20 * np.log10(low), abs=1e-3)
        assert figures["second_period_error_db"] == pytest.approx(20 * np.log10(high), abs=1e-3)
        documented = (low, high)[post.DOCUMENTED_PERIOD - 1]
        assert figures["documented_error_db"] == pytest.approx(abs(20 * np.log10(documented)), abs=1e-3)


def test_tester_compares_with_the_tested_path_in_use(tmp_path, monkeypatch, capsys):
    use = [1.25] * 8
    use[stimulus.TESTER_PATH] = 1.25 * 1.04
    synthetic_tester(tmp_path, first=1.25 * 1.04, second=1.25 * 1.04, path_use_gains=use)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tester")
    assert status == 0
    assert figures["path4_in_use_db"] == pytest.approx(20 * np.log10(1.25 * 1.04), abs=1e-3)
    assert figures["documented_error_db"] < 1e-3


def test_tester_reading_another_path_fails(tmp_path, monkeypatch, capsys):
    synthetic_tester(tmp_path, tested=3)
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "tester")
    assert status != 0 and not figures
    assert "reads paths [3]" in error


def test_tester_inverted_path_fails(tmp_path, monkeypatch, capsys):
    synthetic_tester(tmp_path, first=-1.25, second=-1.25)
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "tester")
    assert status != 0 and not figures
    assert "no step in test mode" in error


def test_tester_run_cut_short_fails(tmp_path, monkeypatch, capsys):
    synthetic_tester(tmp_path)
    data = (tmp_path / "tap.raw").read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    columns = 16
    points = (len(data) - marker) // (columns * 8)
    keep = 1500
    (tmp_path / "tap.raw").write_bytes(data[:marker].replace(f"No. Points: {points}".encode(), f"No. Points: {keep}".encode()) + data[marker:marker + keep * columns * 8])
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tester")
    assert status != 0 and not figures


def test_tester_deck_matches_the_plan():
    text = (ROOT / "bench" / "tester.spice").read_text()
    steps = sorted({round(float(slot)) for slot in re.findall(r"\{(\d+)\*tslot\+3n\}", re.search(r"^vsigp .*$", text, re.M).group(0))})
    assert steps == [stimulus.TESTER_IN_USE_STEP] + [read - 1 for read in stimulus.TESTER_FIRST_READS]
    assert all((read - 1) % 8 == (3 + stimulus.TESTER_PATH) % 8 for read in stimulus.TESTER_FIRST_READS)
    assert re.search(r"^vtpath2 tpath2 0 \{vdd\}$", text, re.M) and re.search(r"^vtpath0 tpath0 0 0$", text, re.M)
    assert re.search(r"^\.param code=4 ", text, re.M)
    stop = re.search(r"^tran 0\.5n (\d+)n", text, re.M).group(1)
    assert float(stop) * 1e-9 == pytest.approx(stimulus.TESTER_STOP)
    assert stimulus.TESTER_STOP >= (stimulus.TESTER_FIRST_READS[-1] + 16) * SLOT
    assert stimulus.TESTER_FIRST_READS[1] - stimulus.TESTER_FIRST_READS[0] == 24
