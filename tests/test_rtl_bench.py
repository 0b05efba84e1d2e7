import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl_bench.py")
rtl_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rtl_bench)


def run_case(cases, tmp_path, name):
    return rtl_bench.run(cases / f"rtl_{name}_tb.sv", [], tmp_path)


def test_figure_of_a_complete_run(cases, tmp_path):
    figures, lines = run_case(cases, tmp_path, "good")
    assert figures == {"failures": 3}
    assert "FAIL made_up_case: code 3, ideal code 7" in lines
    assert (tmp_path / "rtl_good_tb.log").is_file()


@pytest.mark.parametrize("name, message", [
    ("no_marker", "did not reach"),
    ("no_figure", "printed no figure"),
    ("unknown_figure", "printed no figure"),
    ("fatal", "vvp exited with 1"),
    ("broken", "iverilog failed"),
])
def test_refusals(cases, tmp_path, name, message):
    with pytest.raises(rtl_bench.BenchError, match=message):
        run_case(cases, tmp_path, name)


def test_missing_testbench_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "rtl_bench.py"), "nokit",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
