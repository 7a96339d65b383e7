import os

import pytest

from romtau import table

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_read_wrdata():
    columns = table.read(os.path.join(CASES, "wrdata_ac.txt"), ["frequency", "h_re", "h_im"])
    h = table.complex_column(columns, "h")
    assert columns["frequency"][-1] == 1e7
    assert h[0] == pytest.approx(0.999960523 - 0.00628293727j)


def test_missing_column_fails():
    with pytest.raises(ValueError):
        table.read(os.path.join(CASES, "wrdata_ac.txt"), ["frequency", "g_re"])


def test_ragged_table_fails():
    with pytest.raises(ValueError):
        table.read(os.path.join(CASES, "wrdata_garbled.txt"), ["frequency", "h_re"])


def test_missing_file_fails():
    with pytest.raises(ValueError):
        table.read(os.path.join(CASES, "no_such_file.txt"), ["frequency"])
