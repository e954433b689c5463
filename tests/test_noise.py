import math
import re

import pytest
from scipy.constants import k as BOLTZMANN

from olatap import noise

RUN_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
track_gain = 1.84087
bus_cap_ff = 61.5699
stacked_bus_cap_ff = 588.62
read_gain = 0.922207
track_noise_uv = 190.791
read_density_nv = 7.06883
celsius = 27
"""


def figures(**changes):
    values = noise.parse(RUN_LOG)
    values.update(changes)
    return values


def run(monkeypatch, capsys, folder, text):
    if text is not None:
        (folder / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = noise.main()
    output = capsys.readouterr()
    printed = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    return status, {name: float(value) for name, value in printed.items()}, output.err


def test_kt_over_c_of_one_picofarad_spread_over_40_mhz():
    density = noise.spread(noise.kt_over_c(1e-12, 300.0), 80e6)
    assert density == pytest.approx(10.18e-9, rel=2e-3)


def test_sampled_part_of_a_pure_kt_over_c_stack():
    # two 1 pF capacitors a side, each with its own kT/C, and a track gain of 2 (stacking alone)
    variance = 4 * BOLTZMANN * 300.0 / 1e-12
    result = noise.estimate(figures(track_gain=2.0, track_noise_uv=1e6 * math.sqrt(variance), celsius=26.85))
    assert result["sampled_nv"] == pytest.approx(10.18, rel=2e-3)


def test_reset_part_follows_the_bus_share():
    result = noise.estimate(figures(bus_cap_ff=50.0, stacked_bus_cap_ff=550.0, track_gain=2.0, celsius=26.85))
    variance = 2 * BOLTZMANN * 300.0 / 50e-15 * (50.0 / 500.0) ** 2
    assert result["reset_nv"] == pytest.approx(1e9 * math.sqrt(variance / 40e6) / 2.0, rel=1e-6)


def test_read_part_is_referred_through_the_tap_gain():
    result = noise.estimate(figures(track_gain=2.0, bus_cap_ff=50.0, stacked_bus_cap_ff=500.0, read_gain=0.9, read_density_nv=8.1))
    assert result["read_nv"] == pytest.approx(8.1 / (2.0 * 0.9 * 0.9), rel=1e-9)
    assert result["tap_gain_db"] == pytest.approx(20 * math.log10(1.62), rel=1e-9)


def test_parts_add_in_power_in_either_order():
    assert noise.in_power(3.0, 4.0) == pytest.approx(5.0)
    assert noise.in_power(4.0, 3.0) == pytest.approx(5.0)
    result = noise.estimate(figures())
    parts = [result["sampled_nv"], result["reset_nv"], result["read_nv"]]
    assert result["noise_nv"] == pytest.approx(noise.in_power(*parts))
    assert result["noise_nv"] == pytest.approx(noise.in_power(*parts[::-1]))
    assert result["noise_nv"] > max(parts)


def test_run_log_gives_every_figure(tmp_path, monkeypatch, capsys):
    status, printed, _ = run(monkeypatch, capsys, tmp_path, RUN_LOG)
    assert status == 0
    assert set(printed) == {"noise_nv", "sampled_nv", "reset_nv", "read_nv", "tap_gain_db"}
    assert 10 < printed["noise_nv"] < 30


@pytest.mark.parametrize("name", noise.FIGURES)
def test_missing_figure_fails(tmp_path, monkeypatch, capsys, name):
    text = "".join(line + "\n" for line in RUN_LOG.splitlines() if not line.startswith(name + " "))
    status, printed, error = run(monkeypatch, capsys, tmp_path, text)
    assert status != 0 and not printed
    assert name in error


@pytest.mark.parametrize("value", ["", "nan", "inf", "1.2.3", "0", "-4.1", "ngspice"])
def test_garbled_figure_fails(tmp_path, monkeypatch, capsys, value):
    text = RUN_LOG.replace("read_gain = 0.922207", f"read_gain = {value}")
    status, printed, error = run(monkeypatch, capsys, tmp_path, text)
    assert status != 0 and not printed
    assert "read_gain" in error


def test_repeated_figure_fails(tmp_path, monkeypatch, capsys):
    status, printed, _ = run(monkeypatch, capsys, tmp_path, RUN_LOG + "track_gain = 1.9\n")
    assert status != 0 and not printed


def test_stack_without_capacitance_fails(tmp_path, monkeypatch, capsys):
    text = RUN_LOG.replace("stacked_bus_cap_ff = 588.62", "stacked_bus_cap_ff = 61.5699")
    status, printed, _ = run(monkeypatch, capsys, tmp_path, text)
    assert status != 0 and not printed


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    status, printed, error = run(monkeypatch, capsys, tmp_path, None)
    assert status != 0 and not printed
    assert error


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
