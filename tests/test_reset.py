import numpy as np
import pytest

from olatap import measure, reset
from test_rawfile import write_raw

SLOT = 12.5e-9
STEP = 0.1e-9
VDD = 1.8
ASSERTED = 150.3e-9
RELEASED = 184.375e-9
EARLIER = 0.14
FRESH = -0.14


def run(levels, stop=340e-9, asserted=ASSERTED, released=RELEASED):
    """Time, differential output and input, clock and RST_N of a reset run whose slot m shows levels(m) from 2.5 ns in."""
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    slot = np.floor(time / SLOT + 1e-9).astype(int)
    within = time - slot * SLOT
    shown = np.where(within >= 2.5e-9, slot, slot - 1)
    output = np.array([levels(max(index, 0)) for index in shown])
    inputs = np.where(time < 156e-9, 0.1, -0.1)
    clock = np.where(within < SLOT / 2, VDD, 0.0)
    reset_pin = np.where((time < 9.375e-9) | ((time >= asserted) & (time < released)), 0.0, VDD)
    return time, output, inputs, clock, reset_pin


def clean(slot, stale=(), stale_level=EARLIER, first_fresh=24):
    """Level A until the reset at slot 12, zero in it and after the release, fresh from first_fresh."""
    if slot < 12:
        return EARLIER + 1e-3 * (slot % 8)
    if slot in stale:
        return stale_level
    if slot < first_fresh:
        return 2e-3
    return FRESH + 1e-3 * (slot % 8)


def test_a_clean_release_has_no_stale_slot():
    figures = reset.reset_figures(*run(clean), VDD)
    assert figures["stale_slots"] == 0
    assert figures["muted_slots"] == 24 - 15
    assert figures["fresh_slots"] == 3
    assert figures["first_fresh_ns"] == pytest.approx(300 - 184.375, abs=0.1)
    assert figures["zero_level_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["earlier_level_mv"] == pytest.approx(1e3 * EARLIER + 2.5, abs=0.01)


def test_samples_from_before_the_reset_are_counted():
    figures = reset.reset_figures(*run(lambda slot: clean(slot, stale=range(17, 22), first_fresh=22)), VDD)
    assert figures["stale_slots"] == 5
    assert figures["fresh_slots"] == 5
    assert figures["first_fresh_ns"] == pytest.approx(275 - 184.375, abs=0.1)


@pytest.mark.parametrize("level", [0.07, -0.07, 0.3])
def test_a_level_between_or_beyond_counts_as_stale(level):
    figures = reset.reset_figures(*run(lambda slot: clean(slot, stale=(20,), stale_level=level)), VDD)
    assert figures["stale_slots"] == 1


def test_the_last_release_is_judged():
    # stale slots after the first release at 9.375 ns are not the reset under test
    figures = reset.reset_figures(*run(lambda slot: 0.3 if slot in (2, 3) else clean(slot)), VDD)
    assert figures["stale_slots"] == 0


@pytest.mark.parametrize("stale_level", [EARLIER, 0.07])
def test_a_run_that_ends_stale_fails(stale_level):
    levels = lambda slot: clean(slot, stale=range(17, 40), stale_level=stale_level, first_fresh=40)
    with pytest.raises(measure.MeasureError, match="too close|not the fresh"):
        reset.reset_figures(*run(levels), VDD)


def test_equal_levels_before_and_after_the_reset_fail():
    with pytest.raises(measure.MeasureError, match="too close"):
        reset.reset_figures(*run(lambda slot: FRESH if slot < 12 else clean(slot)), VDD)


def test_a_reset_never_released_fails():
    time, output, inputs, clock, reset_pin = run(clean)
    reset_pin[time >= ASSERTED] = 0.0
    with pytest.raises(measure.MeasureError, match="released"):
        reset.reset_figures(time, output, inputs, clock, reset_pin, VDD)


def test_a_run_too_short_after_the_release_fails():
    with pytest.raises(measure.MeasureError, match="four slots after"):
        reset.reset_figures(*run(clean, stop=220e-9), VDD)


def test_figures_from_a_run_folder(tmp_path, monkeypatch, capsys):
    time, output, inputs, clock, reset_pin = run(clean)
    traces = {"time": time, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2, "v(inp)": 0.9 + inputs / 2,
              "v(inn)": 0.9 - inputs / 2, "v(clk)": clock, "v(rst_n)": reset_pin, "v(vdd)": np.full_like(time, VDD)}
    write_raw(tmp_path / "tap.raw", list(traces), np.column_stack(list(traces.values())))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 0
    assert "stale_slots = 0" in capsys.readouterr().out


def test_a_run_without_rst_n_fails(tmp_path, monkeypatch, capsys):
    time, output, inputs, clock, _ = run(clean)
    traces = {"time": time, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2, "v(inp)": 0.9 + inputs / 2,
              "v(inn)": 0.9 - inputs / 2, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD)}
    write_raw(tmp_path / "tap.raw", list(traces), np.column_stack(list(traces.values())))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 1
    assert "v(rst_n)" in capsys.readouterr().err


def test_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 1
