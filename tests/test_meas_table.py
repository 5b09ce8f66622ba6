# ==============================================================================
# test_meas_table.py : wrdata reader and writer
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from ossad_meas.measure import crossings
from ossad_meas.table import MeasureError, read_table, write_table

CASES = Path(__file__).parent / "cases"


def write_text(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def test_reads_ngspice_wrdata():
    columns = read_table(CASES / "meas_wrdata.dat", ["vin", "en"])
    assert list(columns) == ["time", "vin", "en"]
    assert len(columns["time"]) == 8
    assert columns["time"][0] == pytest.approx(1.0e-6, rel=1e-12)
    assert columns["vin"][4] == pytest.approx(0.5, rel=1e-12)

    # the source ramps 0.2 to 0.6 V from 1.000 to 1.002 us
    assert crossings(columns["time"], columns["vin"], 0.4, 1) == pytest.approx([1.001e-6], rel=1e-9)


def test_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "trip.dat"
    write_table(path, {"time": time, "VSAMP": -time * 3e5, "extra": time})
    columns = read_table(path, ["vsamp"])
    assert list(columns) == ["time", "vsamp"]
    assert np.allclose(columns["vsamp"], -time * 3e5, rtol=1e-11, atol=0)


def test_prefix_columns(tmp_path):
    path = write_text(tmp_path / "p.dat", " time en s_iopa s_line\n 0 0 1 2\n 1 1 1 2\n")
    assert list(read_table(path, ["en"], prefixes=["s_"])) == ["time", "en", "s_iopa", "s_line"]


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.dat", ["vin"])


def test_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_table(write_text(tmp_path / "e.dat", "\n  \n"), ["vin"])


def test_header_only(tmp_path):
    with pytest.raises(MeasureError, match="fewer than two rows"):
        read_table(write_text(tmp_path / "h.dat", " time vin\n 0 0.2\n"), ["vin"])


def test_missing_column(tmp_path):
    path = write_text(tmp_path / "m.dat", " time vin\n 0 0.2\n 1e-9 0.2\n")
    with pytest.raises(MeasureError, match="missing column vsamp"):
        read_table(path, ["vin", "vsamp"])


def test_no_vector_names(tmp_path):
    path = write_text(tmp_path / "n.dat", " 0 0.2\n 1e-9 0.2\n 2e-9 0.2\n")
    with pytest.raises(MeasureError, match="not 'time'"):
        read_table(path, ["vin"])


def test_non_numeric_field(tmp_path):
    path = write_text(tmp_path / "g.dat", " time vin\n 0 0.2\n 1e-9 0.2x\n 2e-9 0.2\n")
    with pytest.raises(MeasureError, match=r"line 3: '0.2x' is not a number"):
        read_table(path, ["vin"])


def test_not_finite(tmp_path):
    path = write_text(tmp_path / "f.dat", " time vin\n 0 0.2\n 1e-9 nan\n")
    with pytest.raises(MeasureError, match="line 3: value is not finite"):
        read_table(path, ["vin"])


def test_short_row(tmp_path):
    path = write_text(tmp_path / "r.dat", " time vin vsamp\n 0 0.2 0.2\n 1e-9 0.2\n")
    with pytest.raises(MeasureError, match="line 3 has 2 fields"):
        read_table(path, ["vin"])


@pytest.mark.parametrize("second", ["0", "-1e-9"])
def test_time_not_increasing(tmp_path, second):
    path = write_text(tmp_path / "t.dat", f" time vin\n 0 0.2\n 1e-9 0.2\n {second} 0.2\n")
    with pytest.raises(MeasureError, match="time does not increase at line 4"):
        read_table(path, ["vin"])
