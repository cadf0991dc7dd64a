"""Tests of the tuning drift bench"""
import subprocess
from pathlib import Path

import pytest

from rebtune import drift
from rebtune.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_word_bits_are_lsb_first():
    bits = drift.word_bits(22)
    print(f"drift: word 22 as {bits}")
    assert bits == {"fw0": 0, "fw1": 1, "fw2": 1, "fw3": 0, "fw4": 1}


@pytest.mark.parametrize("word", [-1, 32])
def test_word_bits_refuse_a_word_outside_five_bits(word):
    with pytest.raises(MeasureError):
        drift.word_bits(word)


@pytest.mark.parametrize("first, second, expected", [(2.5, -4.0, -4.0), (-4.0, 2.5, -4.0),
                                                     (5.1, -1.0, 5.1), (-1.0, 5.1, 5.1)])
def test_worse_direction_in_both_orders(first, second, expected):
    assert drift.worse(first, second) == expected


def test_compose_sets_the_temperature_after_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp 0\n.param vdd=1.08\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt int1 a b\n.ends int1\n")
    text = drift.compose(CASES / "drift_deck.sp", header, cells, 70, {"fw4": 1})
    lines = text.splitlines()
    print(f"drift: composed deck of {len(lines)} lines")
    assert lines[0] == "Drift case deck at 70 C"
    assert lines.index(".temp 70") > lines.index(".temp 0")
    assert ".param fw4=1" in lines
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert "$ROOT" not in text
    assert "rclock clocksource clk 50" in lines


def test_compose_refuses_a_missing_deck(tmp_path):
    with pytest.raises(MeasureError):
        drift.compose(tmp_path / "missing.sp", tmp_path / "header.spice", tmp_path / "cells.spice", 0)


def test_main_fails_without_the_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert drift.main() == 1


def test_a_failed_simulation_fails(tmp_path, monkeypatch):
    def failing(arguments, cwd, stdout, stderr, timeout):
        stdout.write("Error: no such device\n")
        return subprocess.CompletedProcess(arguments, 1)

    monkeypatch.setattr(drift.subprocess, "run", failing)
    with pytest.raises(MeasureError):
        drift.simulate(tmp_path / "run", "Empty deck\n.end\n")


def test_a_search_without_data_fails(tmp_path):
    with pytest.raises(MeasureError):
        drift.searched_word(tmp_path)
    with pytest.raises(MeasureError):
        drift.forced_error(tmp_path)


def test_compose_leaves_out_a_cell_that_the_netlist_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt int1 a b\n.ends int1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Supplied cell deck\n.include $ROOT/cells/int1.spice\n.include $ROOT/cells/int2.spice\n.end\n")
    text = drift.compose(deck, header, cells, 27)
    print(f"drift: composed deck of {len(text.splitlines())} lines")
    assert ".subckt int2" in text
    assert ".subckt int1 inp" not in text


def test_compose_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(MeasureError):
        drift.compose(CASES / "drift_deck.sp", header, tmp_path / "none.spice", 27)
