import shutil

import pytest

from conftest import ROOT


@pytest.fixture
def datasheet(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "doc"))
    import datasheet
    return datasheet


@pytest.fixture
def run(tmp_path, cases):
    (tmp_path / "spec").mkdir()
    shutil.copy(cases / "datasheet" / "values.csv", tmp_path / "spec" / "values.csv")
    return tmp_path


def row(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_results_mark_a_missed_corner_and_rows_not_run(datasheet, run):
    lines = datasheet.results_table(datasheet.read_values(run))
    gain = row(lines, "gain")
    assert gain[3:7] == ["8.060", "2.500", "5.140", "11.03"]
    assert gain[-1] == "missed"
    assert row(lines, "quiescent_power")[3] == "63.70"
    assert row(lines, "quiescent_power")[-1] == "met"
    assert row(lines, "psat")[-1] == "not run at every corner"


def test_places_with_samples(datasheet):
    assert datasheet.corner_of("slow_hot") == ("slow_hot", None)
    assert datasheet.corner_of("tt sample 3") == ("tt", 3)
    assert datasheet.corner_of("fast_cold_sample_8") == ("fast_cold", 8)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit_corner")


def test_missing_or_garbled_values_fail(datasheet, run):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(run.parent / "nothing")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,eight,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(run)


def test_section_must_be_marked(datasheet):
    text = "a\n<!-- generated: results -->\nold\n<!-- end of generated: results -->\nb\n"
    new = datasheet.replace_section(text, "results", ["| x |"], "note")
    assert "old" not in new and "| x |" in new and new.startswith("a\n") and new.endswith("b\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section(text, "model", [], "note")
