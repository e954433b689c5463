import os
import shutil

import numpy as np
import pytest

from olatap import datasheet

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


def case(name):
    return os.path.join(CASES, name)


def test_table_joins_rows_by_their_about_text_and_tags_the_source():
    table = datasheet.performance_table("signoff/olatap.toml", case("table.md"))
    lines = table.splitlines()
    assert len(lines) == 5
    assert "| tone.gain_db | at least 1 | 2.3834 | dB | ff code=7 | extracted | met |" in lines[2]
    assert "model.trimmed_gain_db" in lines[3] and "extracted, at the model's trim code" in lines[3]
    assert "RTL in Icarus" in lines[4]


def test_sources_of_each_kind_of_figure():
    assert datasheet.source({"figure": "model.gain_error_db"}) == "model against extracted"
    assert datasheet.source({"figure": "model.testmode_error_db"}) == "extracted"
    assert datasheet.source({"figure": "model.model_gain_db"}) == "model"
    assert datasheet.source({"figure": "trim.trim_range_db"}) == "extracted, trim deck"
    assert datasheet.source({"figure": "flow.slack_slow_ns"}) == "routed netlist in OpenSTA"
    assert datasheet.source({"figure": "noise.noise_nv"}) == "extracted, estimate"
    assert datasheet.source({"figure": "spur.image_dbc"}) == "extracted"


def test_worst_sample_is_the_highest_image_in_either_order():
    for name in ("values.csv", "values_reversed.csv"):
        (corner, code, sample), level = datasheet.worst_sample(case(name))
        assert (corner, code, sample) == ("tt", "7", "8")
        assert level == pytest.approx(-54.4)


def test_garbled_or_missing_inputs_fail(tmp_path):
    garbled = tmp_path / "table.md"
    garbled.write_text("| Row | Limit |\n|---|---|\n| only one cell |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_lines(str(garbled))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_lines(str(tmp_path / "absent.md"))
    unknown = tmp_path / "unknown.md"
    unknown.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                       "| A row that no configuration has | at most 1 | 0 | | tt | 0 | 0 | met |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.performance_table("signoff/olatap.toml", str(unknown))
    no_images = tmp_path / "values.csv"
    no_images.write_text("row,where,value,unit,netlist\ngain,tt code=1,2.9,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_sample(str(no_images))


def test_fill_replaces_only_the_marked_table(tmp_path):
    document = tmp_path / "datasheet.md"
    shutil.copy(case("datasheet.md"), document)
    datasheet.fill(str(document), "| new |")
    text = document.read_text()
    assert "old table" not in text and "| new |" in text and text.endswith("tail text\n")
    document.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(str(document), "| new |")


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_file(str(tmp_path), "tt")


def test_delay_table_adds_the_nominal_delay_to_each_error():
    table = datasheet.delay_table(case("delay_values.csv"))
    lines = table.splitlines()
    assert "| 1 | 6.25 | 9.05 | 2.80 |" in lines
    assert "| 7 | 81.25 | 84.22 | 2.97 |" in lines
    assert "| ss | 3.21 | 3.39 |" in lines
    assert "| ff | 2.79 | 2.68 |" in lines


def test_delay_table_fails_on_a_missing_code_or_corner(tmp_path):
    lines = open(case("delay_values.csv")).read().splitlines()
    for dropped in ("delay_all_codes,tt code=5,", "delay,ff code=7,"):
        partial = tmp_path / "values.csv"
        partial.write_text("\n".join(line for line in lines if not line.startswith(dropped)) + "\n")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.delay_table(str(partial))
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ndelay,tt code=1,not a number,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.delay_table(str(garbled))


def test_fill_finds_each_table_by_its_name(tmp_path):
    document = tmp_path / "datasheet.md"
    begin, end = datasheet.markers("delay")
    document.write_text(f"head\n{begin}\nold delays\n{end}\ntail\n")
    datasheet.fill(str(document), "| delays |", "delay")
    assert document.read_text() == f"head\n{begin}\n| delays |\n{end}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(str(document), "| rows |")


def model_run(spec, corner, figures):
    from tests.test_model import ideal_tap
    tap = ideal_tap()
    folder = spec / "model" / f"{corner}_model"
    folder.mkdir(parents=True)
    predicted = datasheet.model.predictions(tap, np.linspace(0, 20e6, 5), 5e6, 0.1, 3e6)
    datasheet.model.save(folder / "model.json", corner, tap, figures, predicted)


def test_model_table_puts_each_corner_in_its_own_column(tmp_path):
    figures = {name: 0.0 for name, _, _ in datasheet.MODEL_FIGURES}
    for corner, value in zip(datasheet.CORNERS, (1.25, 2.5, 5.0)):
        model_run(tmp_path, corner, {**figures, "model_gain_db": value, "trim_code": value})
    lines = datasheet.model_table(str(tmp_path)).splitlines()
    assert lines[0] == "| Figure | tt | ss | ff |"
    assert "| Model gain of the 400 mVpp 5 MHz tone at trim code 0 (dB) | 1.250 | 2.500 | 5.000 |" in lines
    assert "| Trim code of the search | 1 | 2 | 5 |" in lines


def test_model_table_fails_on_a_missing_figure_or_corner(tmp_path):
    figures = {name: 0.0 for name, _, _ in datasheet.MODEL_FIGURES}
    model_run(tmp_path, "tt", figures)
    model_run(tmp_path, "ss", {name: value for name, value in figures.items() if name != "kt_noise_nv"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_table(str(tmp_path))
