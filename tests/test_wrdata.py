import numpy as np
import pytest

from talus import wrdata


def test_reads_real_vectors(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n")
    scale, (a, b) = wrdata.read(path, 2)
    assert np.allclose(scale, [0, 1]) and np.allclose(a, [1, 3]) and np.allclose(b, [2, 4])


def test_reads_complex_vectors(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 10 1 -2\n 20 3 4\n")
    scale, (value,) = wrdata.read(path, 1, complex_values=True)
    assert np.allclose(value, [1 - 2j, 3 + 4j])


@pytest.mark.parametrize("text", ["", " 0 1\n", " 0 1 0 2\n 1 x 1 4\n", " 0 1 0 2\n 1 nan 1 4\n", " 0 1 5 2\n 1 3 1 4\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        wrdata.read(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        wrdata.read(tmp_path / "none.dat", 1)


def test_reads_echoed_table(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text("0 55000.5 -12.5\n70 63000.25 -10\n")
    temps, dv, offset = wrdata.read_table(path, 3)
    assert np.allclose(temps, [0, 70]) and np.allclose(dv, [55000.5, 63000.25]) and np.allclose(offset, [-12.5, -10])


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1 x\n", "0 1 inf\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        wrdata.read_table(path, 3)
