import numpy as np
import pytest

from olatap import rawfile


def write_raw(path, names, table, points=None, flags="real"):
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    path.write_bytes(header + np.asarray(table, dtype="<f8").tobytes())


def test_round_trip(tmp_path):
    table = np.array([[0.0, 1.0, -1.0], [1e-9, 2.0, -2.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(out)", "i(vdd)"], table)
    data = rawfile.read(tmp_path / "a.raw")
    assert list(data) == ["time", "v(out)", "i(vdd)"]
    assert data["v(out)"] == pytest.approx([1.0, 2.0])
    assert data["i(vdd)"] == pytest.approx([-1.0, -2.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")


def test_truncated_data_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 2.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], table, points=3)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")


def test_text_without_binary_section_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")


def test_not_a_number_fails(tmp_path):
    table = np.array([[0.0, np.nan], [1e-9, 2.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], table)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")


def test_complex_data_is_refused(tmp_path):
    table = np.zeros((2, 4))
    write_raw(tmp_path / "a.raw", ["frequency", "v(out)"], table, flags="complex")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")


@pytest.mark.parametrize("cut", [1, 3, 8])
def test_file_cut_short_fails_with_a_message(tmp_path, cut):
    table = np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], table)
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(blob[:-cut])
    with pytest.raises(rawfile.RawError, match="bytes of data"):
        rawfile.read(tmp_path / "a.raw")


def test_file_with_extra_bytes_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 2.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], table)
    with open(tmp_path / "a.raw", "ab") as handle:
        handle.write(b"\0" * 5)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")
