import numpy as np
import pytest

from bioamp import MeasurementError
from bioamp.waveform import read_wrdata


def test_real_and_complex_columns(wrdata):
    frequency = np.array([10.0, 100.0, 1000.0])
    gain = np.array([1 + 2j, 3 - 4j, -5 + 0.5j])
    path = wrdata({"frequency": frequency, "v(out)": gain, "v(in)": np.ones(3)})

    table = read_wrdata(path)

    assert table.names == ["frequency", "v(out)", "v(in)"]
    assert np.allclose(table.scale, frequency)
    assert np.allclose(table.complex("v(out)"), gain)
    assert np.allclose(table.real("V(IN)"), 1.0)


def test_repeated_time_keeps_the_last_row(wrdata):
    path = wrdata({"time": [0.0, 1.0, 1.0, 2.0], "v(a)": [0.0, 5.0, 6.0, 7.0]})
    table = read_wrdata(path)
    assert list(table.scale) == [0.0, 1.0, 2.0]
    assert list(table["v(a)"]) == [0.0, 6.0, 7.0]


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n \n")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(path)


def test_no_header(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(path)


def test_missing_column(wrdata):
    table = read_wrdata(wrdata({"time": [0.0, 1.0], "v(a)": [1.0, 2.0]}))
    with pytest.raises(MeasurementError, match=r"no column 'v\(b\)'"):
        table["v(b)"]


def test_scale_repeated_per_vector(tmp_path):
    path = tmp_path / "multi.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(MeasurementError, match="wr_singlescale"):
        read_wrdata(path)


def test_non_numeric_field(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(a)\n 0 1\n 1 1.2.3\n 2 4\n")
    with pytest.raises(MeasurementError, match=r"line 3: '1\.2\.3' is not a number"):
        read_wrdata(path)


def test_not_finite(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 1\n 1 nan\n")
    with pytest.raises(MeasurementError, match="not finite"):
        read_wrdata(path)


def test_ragged_rows(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1 1\n")
    with pytest.raises(MeasurementError, match="line 3 has 2 fields"):
        read_wrdata(path)


def test_too_few_points(wrdata):
    path = wrdata({"time": [0.0, 1.0, 2.0], "v(a)": [0.0, 1.0, 2.0]})
    with pytest.raises(MeasurementError, match="3 points, at least 4"):
        read_wrdata(path, min_points=4)


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a)\n")
    with pytest.raises(MeasurementError, match="0 points"):
        read_wrdata(path)


@pytest.mark.parametrize("scale", [[0.0, 2.0, 1.0, 3.0], [3.0, 2.0, 1.0, 0.0]])
def test_falling_scale(wrdata, scale):
    path = wrdata({"time": scale, "v(a)": [0.0] * 4})
    with pytest.raises(MeasurementError, match="falls"):
        read_wrdata(path)


def test_real_asked_of_complex(wrdata):
    table = read_wrdata(wrdata({"frequency": [1.0, 2.0], "t": np.array([1j, 2j])}))
    with pytest.raises(MeasurementError, match="complex"):
        table.real("t")
    with pytest.raises(MeasurementError, match="real"):
        table.complex("frequency")
