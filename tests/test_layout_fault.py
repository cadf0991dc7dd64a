"""Tests of the planted layout fault"""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "int1_short_r1.patch"


def test_patch_applies_to_a_copy_and_shorts_r1(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "int1.py", tmp_path / "layout" / "int1.py")
    subprocess.run(["patch", "-p1", "--forward", "--input", str(PATCH)], cwd=tmp_path, check=True,
                   capture_output=True)
    patched = (tmp_path / "layout" / "int1.py").read_text()
    assert '"r1n": ["inn", "r1nm", "r1p"]' in patched
    assert '"r1n": ["inn", "r1nm", "r1n"]' in (ROOT / "layout" / "int1.py").read_text()


def test_patch_says_it_is_a_deliberate_bug():
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug")
