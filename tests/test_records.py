# ----------------------------------------------------------------------------
# test_records.py  Cases for the crossing and mismatch records
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("records", ROOT / "doc" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

ROWS = [
    {"name": "offset",        "figure": "offset.vos_mv", "about": "Column offset (sigma)",
     "max": 2.0, "samples": 30, "statistic": "sigma"},
    {"name": "offset_sample", "figure": "offset.vos_mv", "about": "Offset, each sample",
     "samples": 30, "stretch": True},
    {"name": "offset_mean",   "figure": "offset.vos_mv", "about": "Offset, mean",
     "samples": 30, "statistic": "mean", "stretch": True},
]


# ============================================================================
# Worst sample
# ============================================================================

@pytest.mark.parametrize("samples", [
    [(1, 9.0), (2, 13.5), (3, 10.5)],
    [(3, 10.5), (2, 13.5), (1, 9.0)],
])
def test_worst_sample_above_mean(samples):
    assert records.worst_sample(samples, 11.0) == (2, 13.5)


@pytest.mark.parametrize("samples", [
    [(1, 7.0), (2, 13.5), (3, 12.5)],
    [(3, 12.5), (2, 13.5), (1, 7.0)],
])
def test_worst_sample_below_mean(samples):
    assert records.worst_sample(samples, 11.0) == (1, 7.0)


def test_worst_sample_of_none_fails():
    with pytest.raises(records.RecordError):
        records.worst_sample([], 0.0)


# ============================================================================
# Reading signoff's results
# ============================================================================

def test_sample_run_known_answer():
    run = records.sample_run(CASES / "records_offset", ROWS)
    assert run["sigma"] == 1.5
    assert run["mean"] == 11.0
    assert sorted(run["samples"]) == [(1, 9.0), (2, 13.5), (3, 10.5)]
    assert run["netlists"] == {"schematic"}


def test_sample_run_with_samples_missing_fails():
    with pytest.raises(records.RecordError, match="2 samples"):
        records.sample_run(CASES / "records_short", ROWS)


def test_sample_run_with_no_folder_fails():
    with pytest.raises(OSError):
        records.sample_run(CASES / "records_absent", ROWS)


def test_garbled_table_fails():
    with pytest.raises(records.RecordError, match="unreadable line"):
        records.read_table(CASES / "records_garbled.md")


def test_table_that_is_not_signoffs_fails():
    with pytest.raises(records.RecordError, match="not a signoff table"):
        records.read_table(CASES / "empty.txt")


def test_garbled_value_fails():
    with pytest.raises(records.RecordError, match="unreadable value"):
        records.read_values(CASES / "records_nan_values.csv")


# ============================================================================
# Columns of the crossing record
# ============================================================================

EVERY = {"name": "channel",    "figure": "channel.gain_ratio", "min": 0.8, "max": 1.15}
TYPICAL = {"name": "channel_tt", "figure": "channel.gain_ratio", "min": 0.9, "max": 1.05,
           "corners": ["tt"]}
STRETCH = {"name": "transfer_stretch", "figure": "transfer_hg.ct_pct", "min": 99.5,
           "stretch": True}
PRINTED = {"name": "offset_nominal", "figure": "offset.vos_mv", "stretch": True}


@pytest.mark.parametrize("rows", [[EVERY, TYPICAL], [TYPICAL, EVERY]])
def test_column_takes_the_row_held_everywhere(rows):
    assert records.columns(rows, ["channel"]) == [EVERY]


def test_columns_leave_out_limited_stretch_and_sampled_rows():
    rows = [STRETCH, PRINTED, ROWS[0], TYPICAL]
    assert records.columns(rows, ["transfer_hg", "offset", "channel"]) == [PRINTED, TYPICAL]


def test_columns_follow_bench_order():
    rows = [PRINTED, EVERY]
    assert records.columns(rows, ["channel", "offset"]) == [EVERY, PRINTED]
