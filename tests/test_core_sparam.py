import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core_sparam
import sparam
from rfmeas.bench import DOHERTY_NODES, Doherty, Ngspice, SimulationError
from test_netlist import CELLS_SIDES, DOHERTY_SIDES, write

THERMAL_VOLTS = 0.025852                # kT/q at 27 C
SATURATION_AMPS = 1e-14
SERIES_OHMS = 100

# A diode behind a source and a series resistor stands in for the auxiliary
# behind the DAC's output resistance.
DECK = f"""bias search test
Vdac dac_source 0 0.6
Rdac dac_source a {SERIES_OHMS}
D1 a 0 dtest
.model dtest d is={SATURATION_AMPS} n=1
.end
"""


@pytest.fixture
def ngspice(tmp_path):
    deck = tmp_path / "search.sp"
    deck.write_text(DECK)
    run = Ngspice(deck, tmp_path / "search.log")
    yield run
    run.close()


def diode_stand_in():
    return SimpleNamespace(aux_emitter=[("i(vdac)", -1)], hbts=[])


def source_volts(amps):
    return amps * SERIES_OHMS + THERMAL_VOLTS * np.log(amps / SATURATION_AMPS)


# BIAS SEARCH
@pytest.mark.parametrize("target", [0.64e-3, 1.02e-3])
def test_bias_search_meets_the_target(ngspice, target):
    volts, amps, base = core_sparam.bias_to_target(ngspice, diode_stand_in(), target, 0.6)
    assert amps == pytest.approx(target, rel=core_sparam.TOLERANCE)
    assert base == pytest.approx(amps, rel=1e-6)
    assert volts == pytest.approx(source_volts(amps), abs=1e-3)


def test_force_current_keeps_its_own_resistor_when_none(ngspice):
    amps, volts = sparam.force_current(ngspice, "vdac", None, [("i(vdac)", -1)], 2e-3, 0.7,
                                       tolerance=0.001)
    assert amps == pytest.approx(2e-3, rel=0.001)
    assert volts == pytest.approx(source_volts(amps), abs=1e-3)


def test_unreachable_target_fails(ngspice):
    # a sign error in the probe leaves the current negative whatever the source does
    with pytest.raises(SimulationError):
        core_sparam.bias_to_target(ngspice, SimpleNamespace(aux_emitter=[("i(vdac)", 1)], hbts=[]),
                                   1e-3, 0.6)


# DECK
def test_dac_resistance_of_an_unknown_corner_fails():
    with pytest.raises(SimulationError, match="nokit_corner"):
        core_sparam.dac_ohms("nokit_corner")
    assert all(value > 0 for value in core_sparam.DAC_OHMS.values())


def test_deck_holds_the_doherty_alone(tmp_path):
    top, cells = write(tmp_path, doherty=DOHERTY_SIDES, cells=CELLS_SIDES)
    hierarchy = Doherty.alone(cells, top=tmp_path / "doherty.sp")
    corner = SimpleNamespace(name="tt", header="header.spice", vcc=2.5, vdd=1.2)
    lines = core_sparam.deck(corner, hierarchy, tmp_path / "cells.spice", 42.0)
    instances = [line for line in lines if line[:1].lower() == "x"]
    assert instances == [f"xdut {' '.join(DOHERTY_NODES)} doherty"]
    assert "Rdac dac_source vbias 42.0" in lines
    assert "Rforce_car force_car_source xdut.xcarrier.bias 1e12" in lines
    assert lines[-1] == ".end"


def test_doherty_alone_names_nets_from_the_bench_top(tmp_path):
    top, cells = write(tmp_path, doherty=DOHERTY_SIDES, cells=CELLS_SIDES)
    names = Doherty.alone(cells, top=tmp_path / "doherty.sp")
    assert names.vbias == "vbias"
    assert names.carrier_nodes == ["xdut.col_p", "xdut.col_n"]
    assert names.aux_emitter == [("@r.xdut.xle_aux.r1[i]", 1)]
    assert sorted(device.path for device in names.aux_ce) == ["xdut.xaux.xunit_0_.xqunit",
                                                             "xdut.xaux.xunit_1_.xqunit"]
    assert len(names.hbts) == 9
    assert [device.path for device in names.lv_mos] == []
