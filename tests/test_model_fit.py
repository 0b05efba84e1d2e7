import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from rfmeas import Levels  # noqa: E402
from rfmeas.bench import SimulationError  # noqa: E402


def chain(vt=0.0262, saturation=3e-16, sense_ohm=1010.0, ref_ohm=1065.0, iref=200e-6):
    vbias = 0.70 + 0.0015 * np.arange(64)
    replica = saturation * np.exp(vbias / vt)
    return model.ChainSweep(vbias, sense_ohm * replica, np.full(64, ref_ohm * iref), replica,
                            0.05, iref)


def test_replica_law_and_resistances():
    fit = model.fit_chain(chain(), 31)
    assert fit.replica_vt_v == pytest.approx(0.0262, rel=1e-9)
    assert fit.replica_is_a == pytest.approx(3e-16, rel=1e-6)
    assert fit.sense_ohm == pytest.approx(1010.0, rel=1e-9)
    assert fit.ref_ohm == pytest.approx(1065.0, rel=1e-9)
    assert fit.fit_rms_pct < 1e-6
    assert list(fit.codes) == list(range(25, 38))


def test_fit_weighs_only_codes_near_the_trim_code():
    sweep = chain()
    sweep.replica[:10] *= 3.0
    sweep.replica[50:] *= 0.2
    fit = model.fit_chain(sweep, 31)
    assert fit.replica_vt_v == pytest.approx(0.0262, rel=1e-9)
    assert list(model.fit_chain(sweep, 62).codes) == list(range(56, 64))


def test_fit_refuses_a_falling_or_dead_replica():
    sweep = chain()
    sweep.replica[30] = 0.0
    with pytest.raises(SimulationError):
        model.fit_chain(sweep, 31)
    sweep = chain()
    sweep.vbias = sweep.vbias[::-1].copy()
    with pytest.raises(SimulationError):
        model.fit_chain(sweep, 31)


def test_rf_table():
    pin_dbm = np.array([-14.0, -4.0, 4.0, 8.0, 10.0])
    gain_db = np.array([8.0, 8.0, 7.0, 5.0, 3.0])
    phase = np.radians([170.0, 175.0, -175.0, -170.0, -160.0])
    pin = 1e-3 * 10 ** (pin_dbm / 10)
    count = len(pin)
    levels = Levels(pin, pin * 10 ** (gain_db / 10), np.ones(count), phase, np.ones(count))
    amplitude_in, amplitude_out, phase_deg = model.rf_table(levels)
    grid_dbm = 10 * np.log10(amplitude_in ** 2 / 1e-3)
    assert grid_dbm[0] == pytest.approx(-14.0) and grid_dbm[-1] == pytest.approx(10.0)
    assert np.diff(grid_dbm) == pytest.approx(np.full(48, 0.5))
    # Gain of 7.5 dB halfway between 0 and 8 dBm, and the phase unwrapped across 180 degrees
    middle = np.argmin(np.abs(grid_dbm - 0.0))
    assert 20 * np.log10(amplitude_out[middle] / amplitude_in[middle]) == pytest.approx(7.5)
    assert phase_deg[middle] == pytest.approx(180.0)
    assert phase_deg[-1] == pytest.approx(200.0)
