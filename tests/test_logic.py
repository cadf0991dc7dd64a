"""Tests of the logic bench"""
import shutil
import subprocess
from pathlib import Path

import pytest

from rebtune import logic
from rebtune.measure import MeasureError

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "logic_bs_rising_edge.patch"

TRANSCRIPT = """reset
  pass  no unknown output during por
  pass  por: power-down state
  unknown output 000000000110x11100 at 2000
  FAIL  no unknown output after por (at 167960000 ns)
  word 5, ready 35.00 clocks after pd fell
  pass  search ends on the target
3 passed, 1 failed
2 outputs unknown after reset
"""


def test_summary_known_answer():
    failed, unknown = logic.read_summary(TRANSCRIPT)
    print(f"logic: {failed} failed, {unknown} unknown")
    assert (failed, unknown) == (1, 2)


def test_clean_run_reads_zero():
    text = "  pass  one\n  pass  two\n2 passed, 0 failed\n0 outputs unknown after reset\n"
    assert logic.read_summary(text) == (0, 0)


def test_every_output_unknown_is_read():
    assert logic.read_summary(TRANSCRIPT.replace("2 outputs unknown", "18 outputs unknown")) == (1, 18)


@pytest.mark.parametrize("old, new", [
    ("3 passed, 1 failed\n", ""),
    ("2 outputs unknown after reset\n", ""),
    ("3 passed, 1 failed", "3 passed, l failed"),
    ("3 passed, 1 failed", "1 passed, 3 failed"),
    ("3 passed, 1 failed\n", "3 passed, 1 failed\n3 passed, 1 failed\n"),
    ("2 outputs unknown", "two outputs unknown"),
    ("2 outputs unknown", "19 outputs unknown"),
    ("  FAIL  no unknown output after por (at 167960000 ns)\n", ""),
])
def test_garbled_or_missing_summary_fails(old, new):
    with pytest.raises(MeasureError):
        logic.read_summary(TRANSCRIPT.replace(old, new))


def test_empty_transcript_fails():
    with pytest.raises(MeasureError):
        logic.read_summary("")


def test_exit_code_must_fit_the_failures():
    assert logic.judge(TRANSCRIPT, 1) == (1, 2)
    clean = "  pass  one\n1 passed, 0 failed\n0 outputs unknown after reset\n"
    assert logic.judge(clean, 0) == (0, 0)
    for text, code in ((TRANSCRIPT, 0), (clean, 1), (clean, -11), (TRANSCRIPT, 2)):
        with pytest.raises(MeasureError):
            logic.judge(text, code)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        logic.run(tmp_path / "logic")


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tuner_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", [broken])
    with pytest.raises(MeasureError):
        logic.run(tmp_path / "logic")


def test_patch_applies_to_a_copy_and_moves_the_bitstream_edge(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "tuner.sv", tmp_path / "rtl" / "tuner.sv")
    subprocess.run(["patch", "-p1", "--forward", "--input", str(PATCH)], cwd=tmp_path, check=True,
                   capture_output=True)
    edge = "always_ff @({} clk or posedge power_down)\n    if (power_down)\n      bs <= 1'b0;"
    assert edge.format("posedge") in (tmp_path / "rtl" / "tuner.sv").read_text()
    assert edge.format("negedge") in (ROOT / "rtl" / "tuner.sv").read_text()


def test_patch_says_it_is_a_deliberate_bug():
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug")
