import re

import numpy as np
import pytest

from olatap import paths
from test_rawfile import write_raw

VREF = 0.4
STEP = 0.05
STEP_SLOT = 28


def paths_run(folder, gains, offset=0.02, reference_drift=0.0, drop=None, stop=None, leak=0.0, step_slot=STEP_SLOT):
    """A synthetic run of the array bench: each bus holds gain times the input of the path just read."""
    slots = (paths.HIGH_CYCLE + 1) * paths.PATHS + 2
    stop = slots * paths.SLOT if stop is None else stop
    time = np.arange(0.0, stop, 0.05e-9)
    slot = np.floor(time / paths.SLOT).astype(int)
    level = np.where(time >= step_slot * paths.SLOT + 0.6e-9, STEP, -STEP)
    reference = VREF + reference_drift * time / stop
    columns = {"time": time, "v(vref)": reference, "v(inp)": reference + level, "v(inn)": reference - level}
    read_path = (slot - 1) % paths.PATHS
    charged = slot - 1
    held = np.where(charged >= step_slot, STEP, -STEP)

    # the path read in the slot of the step holds a share of it
    held = held + np.where(slot == step_slot, 2 * STEP * leak, 0.0)
    for side, sign in (("p", 1), ("n", -1)):
        gain = np.array([gains[f"{side}{path}"] for path in range(paths.PATHS)])[read_path]
        columns[f"v(bus{side})"] = reference + offset + sign * gain * held
    if drop:
        del columns[drop]
    write_raw(folder / "paths.raw", list(columns), np.column_stack(list(columns.values())))


def equal_gains(value=1.4):
    return {f"{side}{path}": value for side in "pn" for path in range(paths.PATHS)}


def run_post(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = paths.main(["paths"])
    output = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    return status, {name: float(value) for name, value in figures.items()}


def test_equal_paths(tmp_path, monkeypatch, capsys):
    paths_run(tmp_path, equal_gains(1.4))
    status, figures = run_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["stacked_gain"] == pytest.approx(1.4, rel=1e-4)
    assert figures["gain_spread_pct"] == pytest.approx(0.0, abs=1e-3)


def test_one_path_high_in_either_side(tmp_path, monkeypatch, capsys):
    for name in ("p3", "n6"):
        gains = equal_gains(1.4)
        gains[name] = 1.4 * 1.02
        paths_run(tmp_path, gains)
        status, figures = run_post(monkeypatch, capsys, tmp_path)
        assert status == 0
        assert figures[f"gain_{name}"] == pytest.approx(1.428, rel=1e-4)
        assert figures["gain_spread_pct"] == pytest.approx(100 * 0.028 / np.mean(list(gains.values())), rel=1e-3)
        assert figures["differential_spread_pct"] == pytest.approx(1.0, rel=2e-2)


def test_reference_drift_is_taken_out(tmp_path, monkeypatch, capsys):
    paths_run(tmp_path, equal_gains(1.3), reference_drift=0.01)
    status, figures = run_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["stacked_gain"] == pytest.approx(1.3, rel=1e-4)


def test_inverted_path_fails(tmp_path, monkeypatch, capsys):
    gains = equal_gains(1.4)
    gains["p5"] = -1.4
    paths_run(tmp_path, gains)
    status, _ = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1


def test_missing_trace_fails(tmp_path, monkeypatch, capsys):
    paths_run(tmp_path, equal_gains(), drop="v(vref)")
    status, figures = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1 and figures == {}


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    paths_run(tmp_path, equal_gains(), stop=30 * paths.SLOT)
    status, figures = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1 and figures == {}


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1 and figures == {}


def test_differential_gain_of_one_path(tmp_path, monkeypatch, capsys):
    gains = equal_gains(1.4)
    gains["n2"] = 1.4 * 0.96
    paths_run(tmp_path, gains)
    status, figures = run_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["differential_gain_2"] == pytest.approx(1.372, rel=1e-4)
    assert figures["differential_gain_5"] == pytest.approx(1.4, rel=1e-4)
    assert figures["differential_spread_pct"] == pytest.approx(100 * 0.028 / (1.4 - 0.028 / 8), rel=1e-3)


def test_step_between_sample_and_read_is_not_counted(tmp_path, monkeypatch, capsys):
    paths_run(tmp_path, equal_gains(1.4), leak=0.005)
    status, figures = run_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["differential_gain_3"] == pytest.approx(1.4, rel=1e-4)
    assert figures["differential_spread_pct"] == pytest.approx(0.0, abs=1e-3)


def test_step_before_a_used_read_fails(tmp_path, monkeypatch, capsys):
    paths_run(tmp_path, equal_gains(1.4), step_slot=24)
    status, figures = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1 and figures == {}
