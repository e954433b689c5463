import os
import subprocess
from pathlib import Path

import pytest

from olatap import model_bench

ROOT = Path(__file__).resolve().parent.parent

# the harness around a tap of resistors, with the run's codes set last, as signoff sets them
DECK = """olatap harness code check
.param vdd=1.8 code=4 trim=0
.subckt olatap VDD VSS INP INN OUTP OUTN CLK IBIAS DELAY2 DELAY1 DELAY0 TRIM3 TRIM2 TRIM1 TRIM0
+ TEST TPATH2 TPATH1 TPATH0 RST_N
rsupply VDD VSS 10k
.ends
.include {harness}
vtest test 0 0
vtpath2 tpath2 0 0
vtpath1 tpath1 0 0
vtpath0 tpath0 0 0
vsigp sigp 0 0.9
vsign sign 0 0.9
.control
echo deck ran
quit 0
.endc
.param code={code} trim={trim}
.end
"""


def run_harness(folder, code, trim):
    deck = folder / "deck.spice"
    deck.write_text(DECK.format(harness=ROOT / "bench" / "harness.spice", code=code, trim=trim))
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("code, trim", [(0, 0), (7, 15), ("3.0", "8.0")])
def test_harness_runs_codes_in_range(tmp_path, code, trim):
    result = run_harness(tmp_path, code, trim)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "deck ran" in result.stdout
    assert "Error" not in result.stdout


@pytest.mark.parametrize("code, trim, message", [
    ("9.0", 0, "delay code 9 is not a whole number from 0 to 7"),
    (8, 0, "delay code 8 is not"),
    (-1, 0, "delay code -1 is not"),
    (2.5, 0, "delay code 2.5 is not"),
    (4, 16, "trim code 16 is not a whole number from 0 to 15"),
    (4, -1, "trim code -1 is not"),
    (4, 7.5, "trim code 7.5 is not"),
])
def test_harness_stops_on_a_code_out_of_range(tmp_path, code, trim, message):
    result = run_harness(tmp_path, code, trim)
    assert result.returncode != 0
    assert message in result.stdout
    assert "deck ran" not in result.stdout


# the model bench's command runs

@pytest.mark.parametrize("settings", [{}, {"SIGNOFF_CODE": "7"}, {"SIGNOFF_CODE": "1.0", "SIGNOFF_TRIM": "15"}, {"SIGNOFF_TRIM": "0"}])
def test_model_bench_takes_codes_in_range(settings):
    model_bench.check_codes(settings)


@pytest.mark.parametrize("settings, message", [
    ({"SIGNOFF_CODE": "9.0"}, "delay code 9.0 is not"),
    ({"SIGNOFF_CODE": "-1"}, "delay code -1 is not"),
    ({"SIGNOFF_CODE": "2.5"}, "delay code 2.5 is not"),
    ({"SIGNOFF_CODE": "seven"}, "delay code seven is not"),
    ({"SIGNOFF_CODE": "nan"}, "delay code nan is not"),
    ({"SIGNOFF_CODE": "3", "SIGNOFF_TRIM": "16"}, "trim code 16 is not"),
    ({"SIGNOFF_TRIM": "inf"}, "trim code inf is not"),
])
def test_model_bench_stops_on_a_code_out_of_range(settings, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.check_codes(settings)


def test_model_bench_checks_the_code_before_anything_else(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_CODE", "9.0")
    assert model_bench.main(["model_bench", "model"]) == 1
    assert "delay code 9.0 is not a whole number from 0 to 7" in capsys.readouterr().err


# make targets that need the kit

KIT_TARGETS = ["all", "layout", "layout-plot", "extract", "sim", "delay", "single-tones", "testmode", "corners", "windows", "flow", "flow-plot",
               "test", "signoff", "check"]


def make(target, **settings):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"} | settings
    return subprocess.run(["make", "-n", "-C", str(ROOT), target], env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("target", KIT_TARGETS)
def test_kit_targets_name_a_missing_pdk_root(target):
    result = make(target)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_kit_targets_name_a_pdk_root_without_the_kit(tmp_path):
    result = make("layout", PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    assert f"PDK_ROOT is {tmp_path}, which holds no sky130A" in result.stderr


def test_logic_bench_needs_no_kit():
    result = make("seq-bench")
    assert result.returncode == 0, result.stderr
