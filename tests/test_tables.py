import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import tables


def test_rows_skip_comments_and_the_named_header(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# made here\ncode vpd\n\n0 0.5\n1 -0.25\n")
    table = tables.read_rows(path, 2, header=("code", "vpd"))
    assert table.tolist() == [[0.0, 0.5], [1.0, -0.25]]


@pytest.mark.parametrize("text", ["0 0.5\n1\n", "0 0.5\n1 x\n", "0 nan\n", "# only a comment\n", "code vpd\n0 1\n"])
def test_garbled_rows_fail(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        tables.read_rows(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        tables.read_rows(tmp_path / "absent.txt", 2)
    with pytest.raises(OSError):
        tables.read_named(tmp_path / "absent.dat")


def test_named_columns_keep_their_order(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 -4\n")
    names, table = tables.read_named(path)
    assert names == ["time", "v(a)", "v(b)"]
    assert table[1].tolist() == [1e-9, 3.0, -4.0]
    assert not math.isnan(table.sum())


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1 2\n", "time v(a)\n0 inf\n", "time v(a)\n0 one\n"])
def test_garbled_named_files_fail(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        tables.read_named(path)
