import os

import pytest

from gunjit.measure import MeasurementError
from gunjit.ngspice import first_error, read_wrdata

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


# OUTPUT THAT VOIDS A RUN

def test_singular_matrix_voids_the_run():
    lines = ["Warning: singular matrix:  check node n1\n", "Note: Starting dynamic gmin stepping\n",
             "Note: Dynamic gmin stepping completed\n"]
    assert "singular" in first_error(lines, "tran 20p 1n")


def test_timestep_too_small_voids_the_run_and_a_set_stop_does_not():
    assert first_error(["doAnalyses: timestep too small\n"], "tran 20p 1n")
    assert first_error(["tran simulation interrupted\n"], "resume", pausing=True) is None
    assert first_error(["tran simulation interrupted\n"], "resume")


def test_the_echoed_command_is_not_read_as_output():
    assert first_error(["ngspice 12 -> echo error\n"], "echo error") is None
