import re
from pathlib import Path

import numpy as np
import pytest

from olatap import post, stimulus
from test_rawfile import write_raw

ROOT = Path(__file__).resolve().parent.parent
SLOT = 12.5e-9


def tone_run(folder, gain=1.3, code=4, vdd=1.8, current=-1.5e-3, drop=None, headroom={}, plates={}, extracted=False):
    """A synthetic run of the tone bench: an ideal held, delayed tone and clean logic edges."""
    step = 20e-12
    time = np.arange(0.15e-6, stimulus.TONE_WINDOW[1] + step / 2, step)
    vin = 0.2 * np.sin(2 * np.pi * stimulus.TONE_HZ * time)
    vout = gain * 0.2 * np.sin(2 * np.pi * stimulus.TONE_HZ * (time - 40e-9))
    phase = np.mod(time, SLOT)
    clock = np.where(phase < SLOT / 2, vdd, 0.0)
    opening = np.where((phase > 1.2e-9) & (phase < 1.6e-9), vdd, 0.0)
    slot = np.floor(time / SLOT).astype(int)
    moved = phase > 0.7e-9
    current_slot = np.where(moved, slot, slot - 1)
    columns = {
        "time": time,
        "v(inp)": 0.9 + vin / 2,
        "v(inn)": 0.9 - vin / 2,
        "v(outp)": 1.1 + vout / 2,
        "v(outn)": 1.1 - vout / 2,
        "i(vdd)": np.full(time.size, current),
        "v(vdd)": np.full(time.size, vdd),
        "v(code)": np.full(time.size, float(code)),
        "v(clk)": clock,
        "v(xdut.rs)": opening,
    }
    for k in range(8):
        columns[f"v(xdut.ce{k})"] = np.where(current_slot % 8 == k, vdd, 0.0)
        columns[f"v(xdut.re{k})"] = np.where((current_slot - code) % 8 == k, vdd, 0.0)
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
    write_raw(folder / "tap.raw", list(columns), np.column_stack(list(columns.values())))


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


def deck_tones(name):
    text = (ROOT / "bench" / name).read_text()
    return [float(value) * 1e3 for value in re.findall(r"^vtonep\d+ \S+ \S+ sin\(0 5m ([0-9.]+)k", text, re.M)]


def test_delay_deck_matches_the_plan():
    frequencies = deck_tones("delay.spice")
    assert frequencies == pytest.approx([b * stimulus.DELAY_GRID_HZ for b in stimulus.DELAY_BINS])
    assert max(frequencies) <= 20e6


def test_delay_tones_avoid_each_others_images():
    per_path_rate = round(stimulus.PATH_RATE_HZ / stimulus.DELAY_GRID_HZ)
    assert stimulus.clashes(stimulus.DELAY_BINS, per_path_rate) == []
    assert stimulus.clashes((1, 31), per_path_rate) != []


def test_delay_tones_are_spread():
    # phase noise between neighbours 312.5 kHz apart reads as nanoseconds of group delay
    assert stimulus.closest(stimulus.DELAY_BINS) >= 4
    assert stimulus.closest((1, 5, 6)) == 1


def test_tone_and_spur_decks_match_the_plan():
    tone = (ROOT / "bench" / "tone.spice").read_text()
    spur = (ROOT / "bench" / "spur.spice").read_text()
    assert re.search(r"sin\(0\.9 0\.1 5meg\)", tone) and stimulus.TONE_HZ == 5e6
    assert re.search(r"sin\(0\.9 0\.1 3meg\)", spur) and stimulus.SPUR_HZ == 3e6


def synthetic_testmode(folder, path_gains, in_use_gain=1.25, vdd=1.8):
    """A synthetic test-mode run: ideal levels, the output averaging to gain x step (in use) or gain / 8 (alone)."""
    step = 1e-9
    time = np.arange(0.15e-6, 5.4e-6 + step / 2, step)
    segment = np.minimum((time // stimulus.TESTMODE_SEGMENT).astype(int), 8)
    upper = (time % stimulus.TESTMODE_SEGMENT) < stimulus.TESTMODE_SEGMENT / 2
    vin = np.where(upper, stimulus.TESTMODE_LEVEL, -stimulus.TESTMODE_LEVEL)
    gains = np.array([in_use_gain] + [g / 8 for g in path_gains])
    vout = gains[segment] * vin
    columns = {
        "time": time,
        "v(inp)": 0.9 + vin / 2,
        "v(inn)": 0.9 - vin / 2,
        "v(outp)": 1.1 + vout / 2,
        "v(outn)": 1.1 - vout / 2,
        "v(vdd)": np.full(time.size, vdd),
        "v(code)": np.full(time.size, 4.0),
    }
    write_raw(folder / "tap.raw", list(columns), np.column_stack(list(columns.values())))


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


def synthetic_short_testmode(folder, path_gains, in_use_gain=1.25, vdd=1.8, offset=0.02):
    """A synthetic short test-mode run: the output averages to gain x level (in use) or gain / 8 (alone), on an offset."""
    step = 1e-9
    time = np.arange(0.1e-6, 1.5e-6 + step / 2, step)
    plateau = np.minimum((time // post.SHORT_TESTMODE_PLATEAU).astype(int), 5)
    vin = np.where(plateau % 2 == 0, 0.1, -0.1)
    gains = np.array([in_use_gain] + [g / 8 for g in path_gains])[plateau // 2]
    vout = offset + gains * vin
    columns = {
        "time": time,
        "v(inp)": 0.9 + vin / 2,
        "v(inn)": 0.9 - vin / 2,
        "v(outp)": 1.1 + vout / 2,
        "v(outn)": 1.1 - vout / 2,
        "v(vdd)": np.full(time.size, vdd),
        "v(code)": np.full(time.size, 4.0),
    }
    write_raw(folder / "tap.raw", list(columns), np.column_stack(list(columns.values())))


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


def test_short_testmode_reading_is_eight_times_the_step(tmp_path, monkeypatch, capsys):
    # a path read at twice its true share must show 6 dB, not pass as agreement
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
    assert windows[-1][1][1] == pytest.approx(1.5e-6)
    assert all(stop - start == pytest.approx(8 * SLOT) for pair in windows for start, stop in pair)
    assert "tran 0.5n 1.5u" in text
    test = re.search(r"^vtest test 0 pwl\(0 0 (\d+)n", text, re.M).group(1)
    assert float(test) * 1e-9 == pytest.approx(2 * post.SHORT_TESTMODE_PLATEAU)


def test_gap_bench_margin(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "gap")
    assert status == 0
    assert figures == {"gap_margin_ns": pytest.approx(0.5, abs=0.03)}


def test_gap_bench_without_the_reset_drive_fails(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path, drop="v(xdut.rs)")
    status, figures, error = run_post(monkeypatch, capsys, tmp_path, "gap")
    assert status != 0 and not figures
    assert "v(xdut.rs)" in error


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
