"""Tests of the logic leakage bench"""
import re
import subprocess
from pathlib import Path

import pytest

from rebtune import leakage
from rebtune.measure import MeasureError
from rebtune.model_bench import read_figures

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def case_netlist():
    return leakage.read_netlist((CASES / "leakage_netlist.v").read_text())


def case_library():
    return leakage.cell_ports((CASES / "leakage_cells.spice").read_text())


def figures(name):
    return read_figures((CASES / name).read_text())


def test_cell_ports_join_continuation_lines():
    library = case_library()
    print(f"leakage: cells {library}")
    assert library["case_dfr_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert library["case_inv_1"] == ["Y", "A", "VDD", "VSS"]


def test_netlist_ports_follow_the_declared_ranges():
    netlist = case_netlist()
    print(f"leakage: ports {netlist.ports}")
    assert netlist.module == "pair"
    assert netlist.ports == [("clk", None), ("rst_n", None), ("d", 1), ("d", 0), ("q", 0), ("q", 1),
                             ("odd.name", None)]
    assert len(netlist.instances) == 4


def test_conversion_gives_the_known_subcircuit():
    text = leakage.spice_subcircuit(case_netlist(), case_library())
    print(text)
    assert text == (CASES / "leakage_answer.spice").read_text()


def test_the_kit_spice_holds_the_cells_that_synthesis_uses():
    if not leakage.CELL_SPICE.is_file():
        pytest.skip("the kit is not installed")
    library = leakage.cell_ports(leakage.CELL_SPICE.read_text())
    assert library["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert library["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]


@pytest.mark.parametrize("change, message", [
    (("case_inv_1 _3_", "case_nand9_1 _3_"), "not in the kit"),
    (("  wire _1_;", "  wire _1_;\n  assign q[1] = _1_;"), "assign"),
    ((".A(_1_)", ".A(1'h0)"), "name expected"),
    ((".A(_1_)", ".A()"), "left open"),
    ((".A(_1_),", ""), "open"),
    ((".A(_1_)", ".A(_9_)"), "not declared"),
    ((".A(_1_)", ".A(d)"), "does not have"),
    ((".A(_1_)", ".A(d[2])"), "does not have"),
    ((".A(_1_)", ".A(_1_), .B(_1_)"), "does not have"),
    (("endmodule", ""), "ends inside"),
])
def test_a_garbled_netlist_fails(change, message):
    text = (CASES / "leakage_netlist.v").read_text().replace(*change)
    with pytest.raises(MeasureError, match=message):
        leakage.spice_subcircuit(leakage.read_netlist(text), case_library())


def test_nets_that_clash_as_nodes_fail():
    text = (CASES / "leakage_netlist.v").read_text().replace("wire _1_;", "wire _1_;\n  wire d_1;")
    text = text.replace(".A(_1_)", ".A(d_1)")
    with pytest.raises(MeasureError, match="clash"):
        leakage.spice_subcircuit(leakage.read_netlist(text), case_library())
    for name in ("vss", "VDD", "D_1", "\\0 "):
        text = (CASES / "leakage_netlist.v").read_text().replace("_1_", name)
        with pytest.raises(MeasureError, match="clash"):
            leakage.spice_subcircuit(leakage.read_netlist(text), case_library())


def test_synthesis_script_maps_flops_latches_and_constants():
    script = leakage.synthesis_script("tuner.sv", "typ.lib", "tuner.v")
    print(script)
    assert "read_slang tuner.sv" in script
    assert "dfflibmap -liberty typ.lib" in script
    assert "-dont_use sg13g2_dfrbp_2" in script
    assert "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" in script
    assert script.index("check -assert -mapped") < script.index("write_verilog")


def test_a_failed_synthesis_fails(tmp_path, monkeypatch):
    def failing(arguments, cwd, stdout, stderr, env, timeout):
        stdout.write("ERROR: syntax error\n")
        return subprocess.CompletedProcess(arguments, 1)

    monkeypatch.setattr(leakage.subprocess, "run", failing)
    with pytest.raises(MeasureError, match="synthesis failed"):
        leakage.synthesise(tmp_path / "synthesis", CASES / "leakage_netlist.v")


def test_the_stored_word_is_read_from_the_levels():
    values = figures("leakage_word31.log")
    assert leakage.stored_word(values, VDD) == (31, 1)
    leakage.check_state(values, VDD, 31)
    for bit in range(leakage.BITS):
        values[f"bank{bit}"] = 1.0e-7 if bit % 2 else 1.19
    assert leakage.stored_word(values, VDD) == (0b10101, 1)


def test_a_wrong_word_fails():
    values = figures("leakage_word31.log")
    with pytest.raises(MeasureError, match="holds word 31"):
        leakage.check_state(values, VDD, 0)
    values["word_valid"] = 2e-8
    with pytest.raises(MeasureError, match="word_valid 0"):
        leakage.check_state(values, VDD, 31)


def test_ready_high_in_power_down_fails():
    values = figures("leakage_word31.log")
    values["ready"] = 1.2
    with pytest.raises(MeasureError, match="ready is high"):
        leakage.check_state(values, VDD, 31)


# state of the word register

def register_netlist():
    return leakage.read_netlist((CASES / "leakage_register.v").read_text())


CASE_STORAGE = {"case_dfr_1": ("m", "mb")}


@pytest.mark.parametrize("word, high", [(1, [0]), (16, [4]), (31, [0, 1, 2, 3, 4]), (0, [])])
def test_register_levels_put_bit_zero_first_and_the_flag_high(word, high):
    levels = leakage.register_levels(word)
    assert levels == {**{f"word[{bit}]": int(bit in high) for bit in range(5)}, "word_valid": 1}


def test_state_conditions_set_each_flop_through_its_latch():
    lines = leakage.state_conditions(register_netlist(), leakage.register_levels(0b00101), 1.2, CASE_STORAGE)
    print(lines)
    assert lines.splitlines() == [
        ".ic v(xlogic.x_10_.m)=1.2 v(xlogic.x_10_.mb)=0",
        ".ic v(xlogic.x_11_.m)=0 v(xlogic.x_11_.mb)=1.2",
        ".ic v(xlogic.x_12_.m)=1.2 v(xlogic.x_12_.mb)=0",
        ".ic v(xlogic.x_13_.m)=0 v(xlogic.x_13_.mb)=1.2",
        ".ic v(xlogic.xword_4_.m)=0 v(xlogic.xword_4_.mb)=1.2",
        ".ic v(xlogic.x_15_.m)=1.2 v(xlogic.x_15_.mb)=0",
    ]


def test_deck_pins_follow_the_netlist():
    leakage.check_pins((CASES / "leakage_deck.sp").read_text(), register_netlist())


@pytest.mark.parametrize("change", [
    ("d4 d3", "d3 d4"),
    ("d0\n", "\n"),
    ("d0\n", "d0 chop\n"),
    ("vddlogic 0 register", "vddlogic register"),
    ("xlogic", "xregister"),
])
def test_deck_pins_off_the_netlist_fail(change):
    text = (CASES / "leakage_deck.sp").read_text().replace(*change)
    with pytest.raises(MeasureError):
        leakage.check_pins(text, register_netlist())


def rtl_ports(text):
    """Port bits of an ANSI module header in order, as yosys lists them."""
    header = text.split("(", 1)[1].split(");", 1)[0]
    ports = []
    for match in re.finditer(r"(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header):
        first, last, name = match.groups()
        if first is None:
            ports.append((name, None))
        else:
            step = -1 if int(first) > int(last) else 1
            ports += [(name, bit) for bit in range(int(first), int(last) + step, step)]
    return ports


def test_the_bench_deck_follows_the_rtl_ports():
    ports = rtl_ports(leakage.RTL.read_text())
    print(f"leakage: {len(ports)} port bits")
    assert ports[:6] == [("clk", None), ("pd", None), ("por_n", None), ("force_en", None), ("chop_en", None),
                         ("fw", 4)]
    assert ports[-1] == ("chop", None) and len(ports) == 11 + 18
    leakage.check_pins(leakage.DECK.read_text(), leakage.Netlist(leakage.TOP, ports, []))


def test_a_bit_that_no_flop_drives_fails():
    with pytest.raises(MeasureError, match=r"no flop drives q\[1\]"):
        leakage.state_conditions(case_netlist(), {"q[1]": 1}, 1.2, CASE_STORAGE)
    with pytest.raises(MeasureError, match=r"no flop drives word\[5\]"):
        leakage.state_conditions(register_netlist(), {"word[5]": 1}, 1.2, CASE_STORAGE)


def test_a_flop_of_unknown_storage_fails():
    with pytest.raises(MeasureError, match="latch nodes"):
        leakage.state_conditions(register_netlist(), leakage.register_levels(3), 1.2, {})


def test_the_kit_flops_hold_q_on_their_slave_latch():
    library = leakage.CELL_SPICE.read_text()
    for cell, (same, opposite) in leakage.STORAGE.items():
        body = library.split(f".subckt {cell} ")[1].split(".ends")[0]
        print(f"leakage: {cell} stores Q on {same} and its complement on {opposite}")
        assert f" {same} " in body and f" {opposite} " in body


@pytest.mark.parametrize("level", [0.6, -1.0, 1.5, float("nan")])
def test_a_level_off_the_rails_fails(level):
    values = figures("leakage_word31.log")
    values["bank3"] = level
    with pytest.raises(MeasureError, match="bank3"):
        leakage.check_state(values, VDD, 31)


def test_a_missing_level_fails():
    values = figures("leakage_word31.log")
    del values["word_valid"]
    with pytest.raises(MeasureError, match="word_valid"):
        leakage.check_state(values, VDD, 31)


def test_the_current_is_the_mean_of_both_halves():
    current = leakage.sleep_current(figures("leakage_word31.log"))
    print(f"leakage: {current} nA")
    assert current == pytest.approx(29.87635)


@pytest.mark.parametrize("name", ["leakage_missing.log", "leakage_infinite.log", "leakage_nan.log"])
def test_a_missing_or_infinite_current_fails(name):
    with pytest.raises(MeasureError):
        leakage.sleep_current(figures(name))


@pytest.mark.parametrize("first, second", [(-29.9, -29.9), (29.9, -29.9), (-29.9, 29.9)])
def test_a_current_that_is_not_positive_fails(first, second):
    values = figures("leakage_word31.log")
    values["first_na"], values["second_na"] = first, second
    with pytest.raises(MeasureError, match="not a positive"):
        leakage.sleep_current(values)


@pytest.mark.parametrize("first, second", [(29.0, 29.6), (29.6, 29.0)])
def test_a_current_still_moving_fails(first, second):
    values = figures("leakage_word31.log")
    values["first_na"], values["second_na"] = first, second
    with pytest.raises(MeasureError, match="not settled"):
        leakage.sleep_current(values)


@pytest.mark.parametrize("currents, expected", [({0: 27.5, 31: 31.25}, (31, 31.25)),
                                                ({31: 31.25, 0: 27.5}, (31, 31.25)),
                                                ({0: 31.25, 31: 27.5}, (0, 31.25)),
                                                ({31: 27.5, 0: 31.25}, (0, 31.25))])
def test_worse_word_in_both_orders(currents, expected):
    assert leakage.worse(currents) == expected


def test_worse_of_nothing_fails():
    with pytest.raises(MeasureError):
        leakage.worse({})


def test_main_fails_without_the_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert leakage.main() == 1


def signoff_variables(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_DIR", tmp_path / "run"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))

    def synthesised(folder):
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "register.v"
        netlist.write_text((CASES / "leakage_register.v").read_text())
        return netlist

    monkeypatch.setattr(leakage, "synthesise", synthesised)
    monkeypatch.setattr(leakage, "CELL_SPICE", CASES / "leakage_cells.spice")
    monkeypatch.setattr(leakage, "DECK", CASES / "leakage_deck.sp")
    monkeypatch.setattr(leakage, "STORAGE", CASE_STORAGE)


def simulator(logs, error=""):
    """A stand-in for ngspice that prints the log of the word that its folder's state sets."""
    def run(arguments, cwd, stdout, stderr, timeout):
        state = (Path(cwd) / "state.spice").read_text()
        stdout.write((CASES / logs["word 31" in state]).read_text())
        stderr.write(error)
        return subprocess.CompletedProcess(arguments, 0)
    return run


def test_main_prints_the_worse_word(tmp_path, monkeypatch, capsys):
    signoff_variables(tmp_path, monkeypatch)
    monkeypatch.setattr(leakage.subprocess, "run", simulator({False: "leakage_word0.log", True: "leakage_word31.log"}))
    assert leakage.main() == 0
    printed = read_figures(capsys.readouterr().out)
    print(f"leakage: printed {printed}")
    assert printed == {"word0_na": pytest.approx(29.6028), "word31_na": pytest.approx(29.8764, abs=1e-4),
                       "logic_pd_na": pytest.approx(29.8764, abs=1e-4), "logic_cells": 7}
    assert "tuner logic" in (tmp_path / "run" / "word31" / "logic.spice").read_text()
    assert ".ic v(xlogic.xword_4_.m)=1.2" in (tmp_path / "run" / "word31" / "state.spice").read_text()
    assert ".ic v(xlogic.xword_4_.m)=0" in (tmp_path / "run" / "word0" / "state.spice").read_text()


def test_main_fails_on_a_wrong_word(tmp_path, monkeypatch):
    signoff_variables(tmp_path, monkeypatch)
    monkeypatch.setattr(leakage.subprocess, "run", simulator({False: "leakage_word31.log", True: "leakage_word31.log"}))
    assert leakage.main() == 1


def test_main_fails_when_the_deck_misses_a_pin(tmp_path, monkeypatch):
    signoff_variables(tmp_path, monkeypatch)
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "leakage_deck.sp").read_text().replace("d0\n", "\n"))
    monkeypatch.setattr(leakage, "DECK", deck)
    monkeypatch.setattr(leakage.subprocess, "run", simulator({False: "leakage_word0.log", True: "leakage_word31.log"}))
    assert leakage.main() == 1


def test_main_fails_on_an_aborted_simulation(tmp_path, monkeypatch):
    signoff_variables(tmp_path, monkeypatch)
    failing = simulator({False: "leakage_word0.log", True: "leakage_word31.log"},
                        "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
    monkeypatch.setattr(leakage.subprocess, "run", failing)
    assert leakage.main() == 1


def test_main_fails_when_the_operating_point_falls_back_on_a_transient(tmp_path, monkeypatch):
    signoff_variables(tmp_path, monkeypatch)
    failing = simulator({False: "leakage_word0.log", True: "leakage_word31.log"},
                        "Warning: source stepping failed\nNote: Transient op started\n")
    monkeypatch.setattr(leakage.subprocess, "run", failing)
    assert leakage.main() == 1
