import subprocess

import numpy as np
import pytest

from conftest import ROOT

SOURCES = [ROOT / "rtl" / "molvane_model.sv", ROOT / "rtl" / "cal_search.sv",
           ROOT / "benches" / "model_tb.sv"]

# Three points: gain 3, then 2.5, then 1.5 in amplitude; phase 10, 20 and 40 degrees.
TABLE = """# hand-made table
amplitude_in_sqrtw 0 0.01
amplitude_in_sqrtw 1 0.02
amplitude_in_sqrtw 2 0.04
amplitude_out_sqrtw 0 0.03
amplitude_out_sqrtw 1 0.05
amplitude_out_sqrtw 2 0.06
phase_deg 0 10
phase_deg 1 20
phase_deg 2 40
"""


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    target = tmp_path_factory.mktemp("rf") / "model_rf_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_rf_tb", "-o", str(target)]
                   + [str(path) for path in SOURCES], check=True)
    return target


def run(program, folder, table, samples):
    (folder / "table.txt").write_text(table)
    np.savetxt(folder / "in.txt", np.column_stack((samples.real, samples.imag)), fmt="%.12e")
    return subprocess.run(["vvp", "-n", str(program), f"+table={folder / 'table.txt'}",
                           f"+input={folder / 'in.txt'}", f"+output={folder / 'out.txt'}"],
                          capture_output=True, text=True)


def test_equations(program, tmp_path):
    # Below the table, inside two segments at their middles, above it, and zero.
    amplitude = np.array([0.005, 0.015, 0.03, 0.08, 0.0])
    angle = np.radians([0.0, 90.0, -135.0, 30.0, 0.0])
    result = run(program, tmp_path, TABLE, amplitude * np.exp(1j * angle))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "over_range = 1" in result.stdout.splitlines()
    values = np.loadtxt(tmp_path / "out.txt")
    output = values[:, 0] + 1j * values[:, 1]
    assert np.abs(output) == pytest.approx([0.015, 0.04, 0.055, 0.06, 0.0], abs=1e-12)
    turned = np.degrees(np.angle(output[:4] / (amplitude[:4] * np.exp(1j * angle[:4]))))
    assert turned == pytest.approx([10.0, 15.0, 30.0, 40.0], abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda table: table + "phase_deg 1 21\n", "twice"),
    (lambda table: table + "gain 0 1\n", "unknown name"),
    (lambda table: table.replace("phase_deg 2 40\n", ""), "indices"),
    (lambda table: table.replace("0.02\n", "0.05\n"), "ascend"),
    (lambda table: table.replace("phase_deg 0 10", "phase_deg 0 10 degrees"), "name index value"),
    (lambda table: table.replace("phase_deg 0 10", "phase_deg 0 nan"), "name index value"),
    (lambda table: table.replace("phase_deg 0 10", "phase_deg x 10"), "name index value"),
    (lambda table: "", "indices"),
])
def test_garbled_table_stops_the_run(program, tmp_path, change, message):
    result = run(program, tmp_path, change(TABLE), np.array([0.01 + 0j]))
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr
    assert "model_rf_tb done" not in result.stdout


def test_missing_table(program, tmp_path):
    np.savetxt(tmp_path / "in.txt", [[0.01, 0.0]])
    result = subprocess.run(["vvp", "-n", str(program), f"+table={tmp_path / 'none.txt'}",
                             f"+input={tmp_path / 'in.txt'}", f"+output={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr


def test_garbled_samples(program, tmp_path):
    (tmp_path / "table.txt").write_text(TABLE)
    (tmp_path / "in.txt").write_text("0.01 0\n0.02\n")
    result = subprocess.run(["vvp", "-n", str(program), f"+table={tmp_path / 'table.txt'}",
                             f"+input={tmp_path / 'in.txt'}", f"+output={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "is not 'i q'" in result.stdout + result.stderr
