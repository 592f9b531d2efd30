# ----------------------------------------------------------------------------
# test_measure_rows.py  Cases for the shared input reading
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import rows
from measure.rows import InputError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("text, value", [
    ("2.1e-6", 2.1e-6),
    ("2.1u",   2.1e-6),
    ("1.8us",  1.8e-6),
    ("0.24p",  0.24e-12),
    ("150f",   150e-15),
    ("-40",    -40.0),
    ("1.5m",   1.5e-3),
    ("1.5meg", 1.5e6),
    ("10k",    1e4),
    (".5n",    0.5e-9),
])
def test_quantity(text, value):
    assert rows.quantity(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "u1", "nan", "1e400"])
def test_quantity_rejects(text):
    with pytest.raises(InputError):
        rows.quantity(text)


def test_resolve_follows_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rows.resolve("steps.txt") == tmp_path / "steps.txt"
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.chdir(tmp_path)
    assert rows.resolve("steps.txt") == Path.cwd() / "steps.txt"


def test_wrdata_repeated_and_single_scale(tmp_path):
    time = np.array([0.0, 1e-9, 3e-9])
    first, second = np.array([1.0, 2.0, 3.0]), np.array([-1.0, 0.5, 7.0])

    np.savetxt(tmp_path / "repeated.txt", np.column_stack([time, first, time, second]))
    np.savetxt(tmp_path / "single.txt", np.column_stack([time, first, second]))
    for name in ("repeated.txt", "single.txt"):
        scale, (one, two) = rows.read_wrdata(tmp_path / name, 2)
        np.testing.assert_array_equal(scale, time)
        np.testing.assert_array_equal(one, first)
        np.testing.assert_array_equal(two, second)


def test_wrdata_swapped_columns_fail(tmp_path):
    time = np.array([0.0, 1e-9, 3e-9])
    first = np.array([1.0, 2.0, 3.0])
    np.savetxt(tmp_path / "swapped.txt", np.column_stack([time, first, first, time]))
    with pytest.raises(InputError, match="repeat the scale"):
        rows.read_wrdata(tmp_path / "swapped.txt", 2)


@pytest.mark.parametrize("name, message", [
    ("missing.txt",       "no such file"),
    ("empty.txt",         "no data rows"),
    ("comments_only.txt", "no data rows"),
    ("inl_garbled.txt",   "inl_garbled.txt:2: not a number"),
    ("inl_columns.txt",   "inl_columns.txt:1: 3 columns"),
])
def test_read_table_failures_name_file_and_line(name, message):
    with pytest.raises(InputError, match=message):
        rows.read_table(CASES / name, {2})


def test_binary_file_fails(tmp_path):
    (tmp_path / "raw.bin").write_bytes(bytes([0xff, 0xfe, 0x00, 0x81]) * 8)
    with pytest.raises(InputError, match="cannot be read"):
        rows.read_table(tmp_path / "raw.bin", {2})


def test_directory_is_not_a_file(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        rows.read_table(tmp_path, {2})


def test_report_format(capsys):
    rows.report({"ct_pct": 99.123456789, "points": 9})
    assert capsys.readouterr().out == "ct_pct = 99.1235\npoints = 9\n"
