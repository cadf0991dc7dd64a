"""Folding of parallel fingers in the extracted int1"""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(lines):
    return [line.split() for line in lines if line.split() and line.split()[0][0] in "xX"]


def test_two_fingers_fold_into_one_device():
    merged, before, after = merge.merge((CASES / "fingers.spice").read_text().splitlines())
    assert (before, after) == (3, 2)
    folded = [words for words in devices(merged) if words[0] == "X0"][0]
    values = merge.parameters(folded[6:])
    assert merge.scaled(values["w"]) == pytest.approx(10e-6)
    assert values["ng"] == "2"
    assert values["l"] == "4u"


def test_flipped_finger_adds_its_source_to_the_drain():
    merged, _, _ = merge.merge((CASES / "fingers.spice").read_text().splitlines())
    folded = [words for words in devices(merged) if words[0] == "X0"][0]
    values = merge.parameters(folded[6:])
    # X0 has its drain on a, X1 its source on a
    assert merge.scaled(values["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert merge.scaled(values["as"]) == pytest.approx(2e-12 + 3e-12)
    assert merge.scaled(values["pd"]) == pytest.approx(4e-6 + 10e-6)


def test_other_devices_pass_unchanged():
    merged, _, _ = merge.merge((CASES / "fingers.spice").read_text().splitlines())
    assert any(line.startswith("X2 a c vdd vdd") for line in merged)
    assert any(line.startswith("X3 a b cap_cmim") for line in merged)


def test_garbled_number_fails():
    lines = ["X0 a b c vdd sg13_lv_pmos ad=1q pd=4u as=2p ps=6u w=5u l=4u"]
    with pytest.raises(ValueError):
        merge.merge(lines)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(Path(merge.__file__)), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


def test_netlist_without_int1_fails(tmp_path):
    source = tmp_path / "other.spice"
    source.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SystemExit):
        merge.main([str(source), str(tmp_path / "out.spice")])
