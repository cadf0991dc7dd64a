"""Tests of the loop bench's lumped wiring loads"""
from pathlib import Path

import pytest

from rebtune import loop_extracted
from rebtune.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FEMTO = 1e-15


def case_loads(extraction="chop_extraction.spice"):
    return loop_extracted.loads((CASES / "chop_cells.spice").read_text(), (CASES / extraction).read_text())


def result_lines(skip=None):
    lines = []
    for phase, offset in (("straight", 0.0), ("crossed", -0.5)):
        for word, margin in ((0, 64.0), (31, 57.0)):
            if (phase, word) == skip:
                continue
            lines.append(f"{phase}, word {word}: pm {margin + offset} deg, cm pm {margin + 5} deg, "
                         f"crossover {1.1 + word / 100} MHz, gbw 2.06 MHz, a0 78.0 dB, out cm 298.4 mV")
    return "\n".join(["Note: a line that is no result"] + lines)


# values and capacitors

@pytest.mark.parametrize("word, value", [("1.94259e-15", 1.94259e-15), ("2f", 2e-15), ("0.5fF", 0.5e-15),
                                         ("1.2p", 1.2e-12), ("3meg", 3e6), ("-4e-18", -4e-18)])
def test_spice_values(word, value):
    assert loop_extracted.spice_number(word) == pytest.approx(value, rel=1e-12, abs=0)


def test_a_garbled_value_is_refused():
    with pytest.raises(MeasureError):
        loop_extracted.spice_number("1.2.3f")


def test_capacitors_of_the_extraction():
    cells = loop_extracted.subcircuits((CASES / "chop_extraction.spice").read_text())
    found = loop_extracted.capacitors(cells)
    print(f"capacitors: {len(found)}, {sum(value for _, _, value in found) / FEMTO:.2f} fF")
    assert len(found) == 19
    assert sum(value for _, _, value in found) == pytest.approx(1052.5 * FEMTO, rel=1e-9, abs=0)


def test_a_schematic_without_capacitors_is_refused():
    cells = loop_extracted.subcircuits((CASES / "chop_cells.spice").read_text())
    with pytest.raises(MeasureError, match="not an extraction"):
        loop_extracted.capacitors(cells)


def test_a_netlist_without_int1_is_refused():
    with pytest.raises(MeasureError):
        loop_extracted.capacitors(loop_extracted.subcircuits("* nothing\n.subckt other a b\n.ends\n"))


# lumping

def test_lumped_loads_of_a_known_extraction():
    ground, coupling, on_node = case_loads()
    print(f"lumped: ground {ground}, coupling {coupling}")
    assert ground["vgn"] == pytest.approx(15 * FEMTO, rel=1e-9, abs=0)
    assert ground["vgp"] == pytest.approx(1.5 * FEMTO, rel=1e-9, abs=0)
    assert ground["outp"] == pytest.approx(4 * FEMTO, rel=1e-9, abs=0)
    assert ground["outn"] == pytest.approx(6 * FEMTO, rel=1e-9, abs=0)
    assert ground["xota.zerop"] == pytest.approx(7 * FEMTO, rel=1e-9, abs=0)
    assert ground["xota.firstp"] == pytest.approx(2 * FEMTO, rel=1e-9, abs=0)
    assert "xota.firstn" not in ground
    assert coupling == pytest.approx({
        ("vgn", "vgp"): 2 * FEMTO,
        ("xota.firstn", "xota.firstp"): 3 * FEMTO,
        ("outn", "outp"): 0.5 * FEMTO,
        ("xota.zeron", "xota.zerop"): 0.25 * FEMTO,
        ("outp", "xota.sense"): 1.25 * FEMTO,
    }, rel=1e-9, abs=0)
    assert on_node["xota.firstp"] == pytest.approx(5 * FEMTO, rel=1e-9, abs=0)

    # the 1 pF between two nets outside ota1 and the firstp-firstp capacitor are left out
    assert sum(on_node.values()) == pytest.approx((10 + 5 + 1.5 + 4 + 6 + 2 + 2 + 1 + 1 + 7 + 3 + 2
                                                   + 2 * (2 + 3 + 0.5 + 0.25 + 1.25)) * FEMTO, rel=1e-9, abs=0)


def test_a_missing_net_is_refused():
    text = (CASES / "chop_extraction.spice").read_text().replace("C10 xota_gatep vss 2f\n", "")
    with pytest.raises(MeasureError, match="xota_gatep"):
        loop_extracted.loads((CASES / "chop_cells.spice").read_text(), text)


def test_a_net_unknown_to_ota1_is_refused():
    text = (CASES / "chop_extraction.spice").read_text().replace(".ends int1", "C99 xota_stray vss 1f\n.ends int1")
    with pytest.raises(MeasureError, match="xota_stray"):
        loop_extracted.loads((CASES / "chop_cells.spice").read_text(), text)


def test_loads_are_written_as_capacitors():
    ground, coupling, _ = case_loads()
    text = loop_extracted.loads_text(ground, coupling)
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert "cground0 outn 0 6e-15" in lines
    assert "ccoupling0 outn outp 5e-16" in lines
    assert len(lines) == 1 + len(ground) + len(coupling)


# margins

def test_results_give_the_worst_margins():
    results = loop_extracted.read_results(result_lines())
    values = loop_extracted.figures(results, {"vgp": 700 * FEMTO, "vgn": 650 * FEMTO, "outp": 600 * FEMTO})
    print(f"figures: {values}")
    assert values["pm_deg"] == pytest.approx(56.5, abs=1e-9)
    assert values["cm_pm_deg"] == pytest.approx(62.0, abs=1e-9)
    assert values["pm0_straight_deg"] == pytest.approx(64.0, abs=1e-9)
    assert values["pm31_crossed_deg"] == pytest.approx(56.5, abs=1e-9)
    assert values["ugf_mhz"] == pytest.approx(1.41, abs=1e-9)
    assert values["lumped_pf"] == pytest.approx(1.95, rel=1e-9)
    assert values["summing_ff"] == pytest.approx(700.0, rel=1e-9)


def test_results_missing_a_phase_are_refused():
    with pytest.raises(MeasureError, match="crossed word 31"):
        loop_extracted.read_results(result_lines(skip=("crossed", 31)))


# the bench's own failures

@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "chop_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def test_an_unreadable_extraction_fails(bench):
    assert loop_extracted.main(["--extraction", str(bench / "absent.spice")]) == 1
    assert not (bench / "run.sp").exists()


def test_a_schematic_netlist_fails(bench):
    assert loop_extracted.main([]) == 1
    assert not (bench / "run.sp").exists()
