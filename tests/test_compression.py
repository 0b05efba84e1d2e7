import numpy as np
import pytest

from rfmeas import Levels, StairError, compression_point, summarize


def stair(pin_dbm, gain_db):
    pin = 1e-3 * 10 ** (np.asarray(pin_dbm, float) / 10)
    pout = pin * 10 ** (np.asarray(gain_db, float) / 10)
    count = len(pin)
    return Levels(pin, pout, np.full(count, 0.05), np.zeros(count), np.full(count, np.nan))


def test_three_db_point():
    # 3 dB compression falls exactly on the fourth level: 5 dBm in, 12 dBm out.
    levels = stair([-10, -5, 0, 5, 10], [10, 10, 9, 7, 6])
    assert compression_point(levels) == pytest.approx((5.0, 12.0), abs=1e-9)
    assert compression_point(levels, 1.0) == pytest.approx((0.0, 9.0), abs=1e-9)


def test_between_levels():
    # Compression 2 dB at 0 dBm and 4 dB at 2 dBm: 3 dB at 1 dBm in, where
    # Pout is 8 dBm at both levels.
    levels = stair([-10, 0, 2], [10, 8, 6])
    pin_sat, psat = compression_point(levels)
    assert pin_sat == pytest.approx(1.0, abs=1e-9)
    assert psat == pytest.approx(8.0, abs=1e-9)
    assert summarize(levels).psat_dbm == pytest.approx(psat, abs=1e-12)


def test_expansion_before_compression():
    levels = stair([-10, -4, 0, 4], [10, 11, 9, 6])
    assert compression_point(levels)[0] == pytest.approx(2 / 3 * 4, abs=1e-9)


def test_rejects_short_or_unordered_stairs():
    with pytest.raises(StairError, match="ends before"):
        compression_point(stair([-10, 0, 5], [10, 9, 8]))
    with pytest.raises(StairError, match="ascend"):
        compression_point(stair([-10, 5, 0], [10, 6, 9]))
