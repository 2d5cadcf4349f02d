import os

import pytest

from gunjit.measure import MeasurementError
from gunjit.ngspice import read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_reads_columns_by_name():
    columns = read_wrdata(os.path.join(CASES, "wrdata_two_vectors.txt"), ["v(a)", "v(b)"])
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["v(a)"]) == [0.0, 0.6, 1.2]
    assert list(columns["v(b)"]) == [1.2, 0.6, 0.0]


def test_garbled_row_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, "wrdata_garbled_row.txt"), ["v(a)", "v(b)"])


def test_missing_vector_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, "wrdata_missing_vector.txt"), ["v(a)", "v(b)"])


def test_missing_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["v(a)"])
