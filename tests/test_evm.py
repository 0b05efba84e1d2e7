import numpy as np
import pytest

from rfmeas.ofdm import (RADAR_OFDM, OfdmError, OfdmFormat, demodulate, evm, mean_power, modulate,
                         reference_symbols)


@pytest.fixture(scope="module")
def symbols():
    return reference_symbols()


# FORMAT
def test_format():
    assert RADAR_OFDM.width_hz == pytest.approx(10e6)
    assert RADAR_OFDM.sample_rate_hz == pytest.approx(40e6)
    assert RADAR_OFDM.oversampling == 4
    assert len(set(RADAR_OFDM.bins)) == 64 and 0 not in RADAR_OFDM.bins


def test_constellation(symbols):
    levels = np.round(np.sqrt(42) * np.concatenate((symbols.real, symbols.imag)).ravel())
    assert set(levels) == {-7, -5, -3, -1, 1, 3, 5, 7}
    assert mean_power(symbols) == pytest.approx(1, abs=0.05)
    assert np.array_equal(symbols, reference_symbols())


# ROUND TRIP
def test_round_trip(symbols):
    samples = modulate(symbols)
    assert samples.size == RADAR_OFDM.symbols * RADAR_OFDM.symbol_length
    useful = samples.reshape(-1, RADAR_OFDM.symbol_length)[:, RADAR_OFDM.prefix:]
    assert mean_power(useful) == pytest.approx(mean_power(symbols), rel=1e-9)
    assert evm(demodulate(samples), symbols).rms < 1e-12


def test_gain_and_phase_cost_nothing(symbols):
    applied = 0.3 * np.exp(1j * np.radians(-50))
    result = evm(demodulate(applied * modulate(symbols)), symbols)
    assert result.rms < 1e-12
    assert result.gain == pytest.approx(applied, rel=1e-12)


def test_spectrum_stays_in_band(symbols):
    useful = modulate(symbols).reshape(-1, RADAR_OFDM.symbol_length)[:, RADAR_OFDM.prefix:]
    power = np.sum(np.abs(np.fft.fft(useful, axis=1)) ** 2, axis=0)
    outside = np.setdiff1d(np.arange(RADAR_OFDM.fft_size), RADAR_OFDM.bins)
    assert np.sum(power[outside]) < 1e-20 * np.sum(power)


# KNOWN ERRORS
def test_additive_error(symbols):
    # An error of a tenth of the signal's power, made orthogonal to the
    # symbols so that the fitted gain stays exactly 1: EVM is sqrt(0.1).
    error = np.random.default_rng(5).normal(size=symbols.shape) * (1 + 1j)
    error -= np.sum(error * np.conj(symbols)) / np.sum(np.abs(symbols) ** 2) * symbols
    error *= np.sqrt(0.1 * np.sum(np.abs(symbols) ** 2) / np.sum(np.abs(error) ** 2))
    result = evm(symbols + error, symbols)
    assert result.rms == pytest.approx(np.sqrt(0.1), rel=1e-9)
    assert result.percent == pytest.approx(100 * np.sqrt(0.1), rel=1e-9)
    assert result.gain == pytest.approx(1, abs=1e-12)


def test_split_rotation():
    # Half the symbols turned by +8 degrees, half by -8, with equal power in
    # each half: the fitted gain is cos(8 deg) and the EVM is tan(8 deg).
    reference = np.tile([1 + 1j, -3 + 1j, 5 - 7j, -1 - 3j], 50)
    turn = np.radians(8)
    received = reference * np.exp(1j * turn * np.repeat([1, -1], 100))
    result = evm(received, reference)
    assert result.rms == pytest.approx(np.tan(turn), rel=1e-9)
    assert result.gain == pytest.approx(np.cos(turn), rel=1e-12)


def test_through_modulation(symbols):
    # A 10% gain error on every other subcarrier survives the modulation. With
    # equal power in both halves the fitted gain would be 1.05 and the EVM
    # 0.1 / 2.1.
    spoiled = symbols.copy()
    spoiled[:, ::2] *= 1.1
    gain = (1.1 * np.sum(np.abs(symbols[:, ::2]) ** 2) + np.sum(np.abs(symbols[:, 1::2]) ** 2)) \
        / np.sum(np.abs(symbols) ** 2)
    expected = np.sqrt(np.sum(np.abs(spoiled / gain - symbols) ** 2) / np.sum(np.abs(symbols) ** 2))
    assert evm(demodulate(modulate(spoiled)), symbols).rms == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.1 / 2.1, rel=0.01)


# GARBLED INPUT
def test_wrong_length(symbols):
    samples = modulate(symbols)
    with pytest.raises(OfdmError, match="whole number"):
        demodulate(samples[:-1])
    with pytest.raises(OfdmError, match="shape"):
        evm(demodulate(samples[:-RADAR_OFDM.symbol_length]), symbols)


def test_not_a_number(symbols):
    samples = modulate(symbols)
    samples[1000] = np.nan
    with pytest.raises(OfdmError, match="finite"):
        demodulate(samples)
    received = symbols.copy()
    received[3, 4] = np.nan
    with pytest.raises(OfdmError, match="finite"):
        evm(received, symbols)


def test_no_symbols():
    with pytest.raises(OfdmError):
        demodulate(np.array([], complex))
    with pytest.raises(OfdmError, match="no symbols"):
        evm(np.zeros((0, 64), complex), np.zeros((0, 64), complex))
    with pytest.raises(OfdmError):
        modulate(np.zeros((0, 64), complex))
    with pytest.raises(OfdmError, match="no power"):
        evm(np.ones(4, complex), np.zeros(4, complex))


def test_other_format():
    form = OfdmFormat(subcarriers=16, fft_size=64, prefix=16, symbols=3)
    data = reference_symbols(form)
    assert evm(demodulate(modulate(data, form), form), data).rms < 1e-12
    with pytest.raises(OfdmError):
        demodulate(modulate(data, form), RADAR_OFDM)
