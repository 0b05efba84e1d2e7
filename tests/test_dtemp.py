import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import dtemp
from rfmeas.bench import SimulationError, printed_figures
from rfmeas.netlist import read_subckts


@pytest.fixture
def deck(cases):
    return (cases / "dtemp_deck.sp").read_text()


@pytest.fixture
def cells(cases):
    return (cases / "dtemp_cells.sp").read_text()


# STATEMENTS
def test_continuation_lines_join_their_statement(deck):
    statement = dtemp.find_statement(deck, r"xdut\s")
    assert statement.endswith("code2 code1 code0 molvane")
    assert statement.split()[-1] == "molvane"


def test_replaced_statement_keeps_its_place(deck):
    text = dtemp.replace_statement(deck, r"xdut\s", ["xdut a b molvane_analog"])
    lines = text.splitlines()
    assert lines.index("xdut a b molvane_analog") == deck.splitlines().index("Ren en_source en 100") + 2
    assert "+ code1 code0 molvane" not in lines
    assert lines[-1] == ".end"
    assert len(lines) == len(deck.splitlines()) - 1


@pytest.mark.parametrize("gap", ["* a comment", ""])
def test_continuation_after_a_gap_fails(deck, gap):
    text = deck.replace("+ code1 code0 molvane", gap + "\n+ code1 code0 molvane")
    with pytest.raises(dtemp.DeckError, match="continues no statement"):
        dtemp.statements(text)


def test_missing_statement_fails(deck):
    with pytest.raises(dtemp.DeckError, match="found 0"):
        dtemp.replace_statement(deck, r"vclk\s", ["Vclk clk 0 0"])


def test_repeated_statement_fails(deck):
    with pytest.raises(dtemp.DeckError, match="found 2"):
        dtemp.find_statement(deck + "Ven other 0 1\n", r"ven\s")


def test_block_is_replaced_in_place(deck):
    text = dtemp.replace_block(deck, r"\.control$", r"\.endc$", ["Vtrim0 s 0 0"])
    lines = text.splitlines()
    assert ".control" not in lines and "run" not in lines and ".endc" not in lines
    assert lines[-3:] == ["Vtrim0 s 0 0", "", ".end"]
    assert ".tran 0.5n 3u 0 10n" in lines


def test_block_without_end_fails(deck):
    with pytest.raises(dtemp.DeckError, match=r"\\.endc"):
        dtemp.replace_block(deck.replace(".endc", "* no end"), r"\.control$", r"\.endc$", [])


# OPERATING POINT EDITS
def test_enable_is_held_at_the_logic_supply(deck):
    statement = dtemp.find_statement(deck, r"ven\s")
    assert dtemp.held_high(statement) == "Ven en_source 0 {vdd_low}"


def test_only_a_voltage_source_is_held_high():
    with pytest.raises(dtemp.DeckError, match="not a voltage source"):
        dtemp.held_high("Ren en_source en 100")


def test_code_outputs_are_tied_to_the_trim_nodes(cells):
    links = dtemp.trim_links(dtemp.find_statement(cells, r"adac\s"))
    assert links == [
        "Rtrim_code5_l trim_code5 code5_l 1", "Rtrim_code4_l trim_code4 code4_l 1",
        "Rtrim_code3_l trim_code3 code3_l 1", "Rtrim_code2_l trim_code2 code2_l 1",
        "Rtrim_code1_l trim_code1 code1_l 1", "Rtrim_code0_l trim_code0 code0_l 1",
        "Rtrim_cmp_clk_l cmp_clk_l 0 1", "Rtrim_done_l done_l 0 1", "Rtrim_cal_err_l cal_err_l 0 1"]


def test_bridge_without_a_code_input_fails(cells):
    statement = dtemp.find_statement(cells, r"adac\s").replace("code3_dig", "spare_dig")
    with pytest.raises(dtemp.DeckError, match="code3_dig"):
        dtemp.trim_links(statement)


def test_bridge_with_unequal_lists_fails(cells):
    statement = dtemp.find_statement(cells, r"adac\s").replace(" cal_err_l]", "]")
    with pytest.raises(dtemp.DeckError, match="one length"):
        dtemp.trim_links(statement)


def test_logic_is_removed_and_its_bridge_replaced_in_place(cells):
    links = dtemp.trim_links(dtemp.find_statement(cells, r"adac\s"))
    text = dtemp.replace_statement(cells, r"acal\s", [])
    lines = dtemp.replace_statement(text, r"adac\s", links).splitlines()
    assert not any(line.startswith(("acal", "adac", "+ [")) for line in lines)
    model = lines.index(next(line for line in lines if line.startswith(".model cal_logic")))
    assert lines[model + 1:model + 10] == links
    assert lines[model + 10] == ".ends molvane"


# DEVICE UNDER TEST
def test_analog_scope_inside_the_whole_ip(cases, deck):
    subckts = read_subckts(cases / "dtemp_cells.sp")
    instance, nodes = dtemp.analog_scope(subckts, dtemp.find_statement(deck, r"xdut\s"))
    assert instance == "xdut.xanalog"
    assert nodes[:8] == ["rf_in", "rf_outp", "rf_outn", "vcc", "vdd", "0", "iref", "xdut.en_b"]
    assert nodes[-1] == "xdut.cmp"


def test_analog_scope_of_the_analog_top(cases):
    subckts = read_subckts(cases / "dtemp_cells.sp")
    assert dtemp.analog_scope(subckts, "xdut a b c molvane_analog") == ("xdut", ["a", "b", "c"])


def test_analog_scope_refuses_another_cell(cases):
    subckts = read_subckts(cases / "dtemp_cells.sp")
    with pytest.raises(dtemp.DeckError, match="neither"):
        dtemp.analog_scope(subckts, "xdut a b c doherty")


# FIGURES
def test_figures_pass_through_as_printed():
    lines = ["@q.xdut.xq1.qnpn13g2[area] = 1.0", "aux_current = 8.8e-04 from= 8e-07 to= 1.2e-06",
             "t_cal_us = 1.83058", "code = 30"]
    assert printed_figures(lines) == [("t_cal_us", "1.83058"), ("code", "30")]


@pytest.mark.parametrize("lines, message", [
    (["the transient stopped before 3 us and no figure is printed"], "no figure"),
    (["pq_mw = nan"], "no valid value"),
    (["pq_mw = 63.6.6"], "not a number"),
])
def test_figures_refuse(lines, message):
    with pytest.raises(SimulationError, match=message):
        printed_figures(lines)


# COMMAND LINE
def run_bench(*arguments):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dtemp.py"), *arguments],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_bench_outside_signoff_exits_non_zero(cases):
    result = run_bench(str(cases / "dtemp_deck.sp"))
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr and not result.stdout


def test_missing_deck_exits_non_zero(tmp_path):
    result = run_bench(str(tmp_path / "nodeck.sp"))
    assert result.returncode != 0
    assert "nodeck.sp" in result.stderr and not result.stdout
