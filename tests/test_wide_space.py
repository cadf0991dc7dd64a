"""Tests of the wide-line metal space check"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wide_space  # noqa: E402

PDK_ROOT = os.environ["PDK_ROOT"]
PATCH = ROOT / "tests" / "faults" / "int1_plane_space.patch"


def write_gds(path, boxes):
    """A top cell with boxes given as (metal, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for metal, *corners in boxes:
        top.shapes(layout.layer(*wide_space.METALS[metal])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def counts(path):
    return {name: len(places) for name, _, _, _, _, places in wide_space.check(path, PDK_ROOT)}


def pair(metal, first_width, second_width, space, run=3.0, offset=0.0):
    """Two vertical lines side by side, the second shifted up by offset."""
    return [(metal, 0, 0, first_width, run),
            (metal, first_width + space, offset, first_width + space + second_width, offset + run)]


def test_kit_values_for_metal5():
    rules = {name: values for name, *values in wide_space.kit_rules(PDK_ROOT)}
    assert rules["M5.e"] == ["Metal5", 0.39, 1.0, 0.24]
    assert rules["M5.f"] == ["Metal5", 10.0, 10.0, 0.6]
    assert rules["M1.e"] == ["Metal1", 0.3, 1.0, 0.22]


def test_space_beside_a_wide_line_is_found(tmp_path):
    found = counts(write_gds(tmp_path / "a.gds", pair("Metal5", 1.0, 0.3, 0.21)))
    assert found["M5.e"] == 1
    assert sum(found.values()) == 1


def test_wide_line_on_either_side(tmp_path):
    left = counts(write_gds(tmp_path / "left.gds", pair("Metal5", 1.0, 0.3, 0.22)))
    right = counts(write_gds(tmp_path / "right.gds", pair("Metal5", 0.3, 1.0, 0.22)))
    assert left["M5.e"] == right["M5.e"] == 1


def test_space_between_two_wide_lines_is_found(tmp_path):
    assert counts(write_gds(tmp_path / "a.gds", pair("Metal5", 1.0, 4.0, 0.21)))["M5.e"] == 1


def test_rule_space_passes(tmp_path):
    assert counts(write_gds(tmp_path / "a.gds", pair("Metal5", 1.0, 0.3, 0.24)))["M5.e"] == 0


def test_lines_no_wider_than_the_rule_pass(tmp_path):
    assert counts(write_gds(tmp_path / "a.gds", pair("Metal5", 0.39, 0.39, 0.21)))["M5.e"] == 0
    assert counts(write_gds(tmp_path / "b.gds", pair("Metal5", 0.4, 0.3, 0.21)))["M5.e"] == 1


def test_short_run_passes(tmp_path):
    assert counts(write_gds(tmp_path / "a.gds", pair("Metal5", 1.0, 0.3, 0.21, offset=2.0)))["M5.e"] == 0
    assert counts(write_gds(tmp_path / "b.gds", pair("Metal5", 1.0, 0.3, 0.21, offset=1.9)))["M5.e"] == 1


def test_each_metal_has_its_own_values(tmp_path):
    # Metal1: a 0.35 um line is wide and 0.21 um is close; Metal2: a 0.35 um line is not wide;
    # Metal3: a 0.5 um line is wide and 0.23 um is close
    boxes = pair("Metal1", 0.35, 0.3, 0.21) + pair("Metal2", 0.35, 0.3, 0.23) + pair("Metal3", 0.5, 0.3, 0.23)
    found = counts(write_gds(tmp_path / "a.gds", boxes))
    assert (found["M1.e"], found["M2.e"], found["M3.e"]) == (1, 0, 1)


def test_space_beside_a_very_wide_line(tmp_path):
    found = counts(write_gds(tmp_path / "a.gds", pair("Metal4", 12.0, 12.0, 0.5, run=11.0)))
    assert (found["M4.e"], found["M4.f"]) == (0, 1)
    short = counts(write_gds(tmp_path / "b.gds", pair("Metal4", 12.0, 12.0, 0.5, run=9.0)))
    assert short["M4.f"] == 0


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    clean = write_gds(tmp_path / "clean.gds", pair("Metal5", 1.0, 0.3, 0.24))
    bad = write_gds(tmp_path / "bad.gds", pair("Metal5", 1.0, 0.3, 0.21))
    assert wide_space.main([str(clean)]) == 0
    assert wide_space.main([str(bad)]) == 1
    assert "M5.e 1 spaces" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path):
    with pytest.raises(wide_space.CheckError, match="no layout"):
        wide_space.check(tmp_path / "none.gds", PDK_ROOT)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(wide_space.CheckError):
        wide_space.check(path, PDK_ROOT)


def test_layout_without_metal_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "a.gds"))
    with pytest.raises(wide_space.CheckError, match="no shapes"):
        wide_space.check(tmp_path / "a.gds", PDK_ROOT)


def test_missing_kit_fails(tmp_path, monkeypatch):
    path = write_gds(tmp_path / "a.gds", pair("Metal5", 1.0, 0.3, 0.24))
    with pytest.raises(wide_space.CheckError, match="rule values"):
        wide_space.check(path, tmp_path / "nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert wide_space.main([str(path)]) == 2


def test_planted_plane_space_is_found(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "int1.py", tmp_path / "layout" / "int1.py")
    subprocess.run(["patch", "-p1", "--forward", "--input", str(PATCH)], cwd=tmp_path, check=True,
                   capture_output=True)
    gds = tmp_path / "int1.gds"
    environment = dict(os.environ, INT1_GDS=str(gds),
                       KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", "layout/int1.py"], cwd=tmp_path, env=environment, check=True,
                   capture_output=True)
    found = counts(gds)
    assert found["M5.e"] > 100
    assert sum(found.values()) == found["M5.e"]


def test_planted_patch_says_it_is_a_deliberate_bug():
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug")
