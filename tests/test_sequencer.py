import pytest

from olatap import sequencer

OUTPUT = """slot 12, edge 9 after reset, delay 3 test 0 tpath 1: read expected 00100000, got 01000000
2841 slots, 38 resets
checks = 11364
failures = 1
"""


def test_figures_read_from_the_bench_output():
    assert sequencer.figures(OUTPUT, ["checks", "failures"]) == {"checks": 11364, "failures": 1}


def test_missing_figure_line_fails():
    text = OUTPUT.replace("failures = 1\n", "")
    with pytest.raises(sequencer.BenchError, match="failures"):
        sequencer.figures(text, ["checks", "failures"])


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5", "failures = 1 of 3", "failures = "])
def test_garbled_figure_line_fails(line):
    text = OUTPUT.replace("failures = 1", line)
    with pytest.raises(sequencer.BenchError):
        sequencer.figures(text, ["checks", "failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(sequencer.BenchError, match="twice"):
        sequencer.figures(OUTPUT + "failures = 0\n", ["checks", "failures"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer.main() == 1
