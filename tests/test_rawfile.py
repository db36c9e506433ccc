import numpy as np
import pytest

from spiketime.rawfile import RawFileError, read_raw


def binary_raw(names, columns, points=None):
    points = len(columns[0]) if points is None else points
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    body = np.column_stack(columns).astype(np.float64).tobytes()
    return ("\n".join(header) + "\n").encode() + body


def test_binary_values_come_back_in_their_columns(tmp_path):
    path = tmp_path / "a.raw"
    time = np.array([0.0, 1e-9, 2e-9])
    path.write_bytes(binary_raw(["time", "v(a)", "v(b)"], [time, [0.1, 0.2, 0.3], [1.0, 2.0, 3.0]]))
    plot = read_raw(path)
    assert plot["time"] == pytest.approx(time)
    assert plot["v(a)"] == pytest.approx([0.1, 0.2, 0.3])
    assert plot["v(b)"] == pytest.approx([1.0, 2.0, 3.0])


def test_ascii_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(
        "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
        "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n"
        " 0\t0.0\n\t0.5\n 1\t1e-9\n\t0.7\n"
    )
    plot = read_raw(path)
    assert plot["v(a)"] == pytest.approx([0.5, 0.7])


def test_last_plot_is_returned(tmp_path):
    path = tmp_path / "a.raw"
    first = binary_raw(["time", "v(a)"], [[0.0, 1.0], [1.0, 1.0]])
    second = binary_raw(["time", "v(a)"], [[0.0, 1.0], [2.0, 2.0]])
    path.write_bytes(first + second)
    assert read_raw(path)["v(a)"] == pytest.approx([2.0, 2.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "none.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_short_binary_data_fails(tmp_path):
    path = tmp_path / "a.raw"
    data = binary_raw(["time", "v(a)"], [[0.0, 1.0, 2.0], [1.0, 2.0, 3.0]])
    path.write_bytes(data[:-8])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_value_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(
        "Title: test\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\tabc\n"
    )
    with pytest.raises(RawFileError):
        read_raw(path)
