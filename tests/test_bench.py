import numpy as np
import pytest

from rfmeas import read_plot
from rfmeas.bench import ERROR, Ngspice
from rfmeas.stair import Levels, StairError, join_levels

F0 = 79e9
PERIOD = 1 / F0
STEP = PERIOD / 32

DECK = """window test
V1 a 0 sin(0 1 79g)
R1 a b 50
C1 b 0 20f
V2 c 0 0.7
R2 c d 1k
R3 d 0 3k
.save v(a) v(b) i(v1) v(c) v(d) i(v2)
.end
"""


@pytest.fixture
def ngspice(tmp_path):
    deck = tmp_path / "window.sp"
    deck.write_text(DECK)
    run = Ngspice(deck, tmp_path / "window.log")
    yield run
    run.close()


def test_windows_of_a_paused_transient(ngspice, tmp_path):
    first = ngspice.stop(4 * PERIOD, f"tran {STEP:.4e} {20 * PERIOD:.6e} 0 {STEP:.4e}")
    last = ngspice.stop(9 * PERIOD)
    names = ngspice.write_window("tran1", ["v(a)", "i(v1)"], first - 4, last - 1, tmp_path / "w.raw")
    plot = read_plot(tmp_path / "w.raw")
    time = plot.scale
    assert time[0] < 4 * PERIOD < time[1] + STEP
    assert 9 * PERIOD < time[-1] < 9 * PERIOD + 2 * STEP
    assert len(time) == last - first + 4
    assert plot[names["v(a)"]] == pytest.approx(np.sin(2 * np.pi * F0 * time), abs=1e-6)
    assert plot[names["i(v1)"]] is plot[f"i({names['i(v1)']})"]
    assert len(plot[names["i(v1)"]]) == len(time)

    # the save list survives the stops and the transient goes on
    assert "save" in " ".join(ngspice.run(["status"]))
    assert ngspice.stop(15 * PERIOD) > last


def test_values_after_an_operating_point(ngspice):
    ngspice.run(["op"])
    found = ngspice.values(["v(d)", "v(c)", "i(v2)"], chunk=2)
    assert found["v(d)"] == pytest.approx(0.525)
    assert found["v(c)"] == pytest.approx(0.7)
    assert found["i(v2)"] == pytest.approx(-0.7 / 4e3)


def test_join_levels_keeps_the_order():
    def one(value):
        return Levels(*(np.array([value + offset]) for offset in range(5)))
    joined = join_levels([one(1.0), one(10.0), one(100.0)])
    assert list(joined.pin) == [1.0, 10.0, 100.0]
    assert list(joined.r_carrier) == [5.0, 14.0, 104.0]
    with pytest.raises(StairError):
        join_levels([])


@pytest.mark.parametrize("line, fatal", [
    ("Warning: singular matrix:  check node n.x1.nr1#i1", False),
    ("Note: Dynamic gmin stepping completed", False),
    ("Warning: Dynamic gmin stepping failed", True),
    ("Warning: source stepping failed", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.003e-07", True),
    ("run simulation(s) aborted", True),
    ("tran simulation interrupted", False),
])
def test_only_failed_analyses_are_errors(line, fatal):
    assert bool(ERROR.search(line)) is fatal
