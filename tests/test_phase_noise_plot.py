"""Phase noise plot tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import phase_noise_plot  # noqa: E402

TABLE = "offset_hz,ring,regulator,total\n1e4,-120.5,-115.0,-113.8\n1e5,-112.0,-101.0,-100.7\n1e6,-106.0,-97.0,-96.5\n"


def test_table_reads_back(tmp_path):
    print("plot table: three offsets, two sources and the total")
    path = tmp_path / "phase_noise.csv"
    path.write_text(TABLE)
    offsets, columns = phase_noise_plot.read_table(path)
    assert offsets == [1e4, 1e5, 1e6]
    assert list(columns) == ["ring", "regulator", "total"]
    assert columns["regulator"] == [-115.0, -101.0, -97.0]


@pytest.mark.parametrize("text", [TABLE.replace("-101.0", "x"), TABLE.replace(",-97.0", ""),
                                  TABLE.replace("total", "sum"), "offset_hz,total\n"])
def test_table_refuses_garbled_input(tmp_path, text):
    print("plot table: a word, a short row, no total and no rows each fail")
    path = tmp_path / "phase_noise.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        phase_noise_plot.read_table(path)


def test_table_refuses_a_missing_file(tmp_path):
    print("plot table: a missing file fails")
    with pytest.raises(SystemExit):
        phase_noise_plot.read_table(tmp_path / "absent.csv")
