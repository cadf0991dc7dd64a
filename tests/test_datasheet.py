"""Tests of the datasheet generator"""
import pytest

from rebtune import datasheet
from rebtune.datasheet import DatasheetError


@pytest.mark.parametrize("entries", [
    [("tt", 1.0, "%"), ("slow", -3.0, "%"), ("fast", 2.0, "%")],
    [("fast", 2.0, "%"), ("slow", -3.0, "%"), ("tt", 1.0, "%")],
])
def test_spread_keeps_tt_as_typical_in_any_order(entries):
    assert datasheet.spread(entries) == (-3.0, 1.0, 2.0)


def test_spread_of_samples_alone_takes_their_mean():
    entries = [("tt sample 1", 1.0, "%"), ("tt sample 2", 3.0, "%")]
    assert datasheet.spread(entries) == (1.0, 2.0, 3.0)


def test_bank_law_ends():
    assert datasheet.bank(1.0, 0) == pytest.approx(0.7)
    assert datasheet.bank(1.0, 31) == pytest.approx(1.3)


def test_a_run_without_values_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path)


def test_main_fails_on_a_missing_run(tmp_path):
    assert datasheet.main([str(tmp_path), str(tmp_path), "nothing"]) == 1
