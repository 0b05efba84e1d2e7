from dataclasses import dataclass

import numpy as np


class OfdmError(ValueError):
    pass


@dataclass(frozen=True)
class OfdmFormat:
    """64-QAM OFDM test signal, 10 MHz wide.

    Subcarriers -32 to +32 without DC, 156.25 kHz apart, carry data. The FFT
    has 256 points, so the sample rate is 40 MHz, four times the occupied
    width. Each symbol has a cyclic prefix of a quarter of its length.
    """
    subcarriers: int = 64            # active, half each side of an empty DC bin
    spacing_hz: float = 156.25e3
    fft_size: int = 256
    prefix: int = 64                 # cyclic prefix, samples
    symbols: int = 100
    seed: int = 79

    @property
    def sample_rate_hz(self):
        return self.fft_size * self.spacing_hz

    @property
    def width_hz(self):
        return self.subcarriers * self.spacing_hz

    @property
    def oversampling(self):
        return self.fft_size / self.subcarriers

    @property
    def symbol_length(self):
        return self.fft_size + self.prefix

    @property
    def bins(self):
        half = self.subcarriers // 2
        return np.concatenate((np.arange(1, half + 1), self.fft_size - np.arange(half, 0, -1)))


RADAR_OFDM = OfdmFormat()


def qam64(count, rng):
    """count 64-QAM points of unit mean power over the constellation."""
    levels = np.arange(-7, 8, 2)
    points = rng.choice(levels, count) + 1j * rng.choice(levels, count)
    return points / np.sqrt(42)


def reference_symbols(form=RADAR_OFDM):
    """The data of every symbol and subcarrier, from the format's seed."""
    rng = np.random.default_rng(form.seed)
    return qam64(form.symbols * form.subcarriers, rng).reshape(form.symbols, form.subcarriers)


def modulate(symbols, form=RADAR_OFDM):
    """Complex baseband samples; over each useful part their mean power is the symbols'."""
    symbols = np.asarray(symbols)
    if symbols.ndim != 2 or symbols.shape[1] != form.subcarriers or symbols.shape[0] == 0:
        raise OfdmError(f"need symbols x {form.subcarriers} subcarriers, got shape {symbols.shape}")
    spectrum = np.zeros((symbols.shape[0], form.fft_size), complex)
    spectrum[:, form.bins] = symbols
    useful = np.fft.ifft(spectrum, axis=1) * form.fft_size / np.sqrt(form.subcarriers)
    framed = np.concatenate((useful[:, -form.prefix:], useful), axis=1)
    return framed.reshape(-1)


def demodulate(samples, form=RADAR_OFDM):
    """Subcarrier values of each symbol, prefix dropped, in the scale of modulate."""
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size == 0:
        raise OfdmError("need a non-empty 1-D array of samples")
    if samples.size % form.symbol_length:
        raise OfdmError(f"{samples.size} samples is not a whole number of "
                        f"{form.symbol_length}-sample symbols")
    if not np.all(np.isfinite(samples)):
        raise OfdmError("samples are not all finite")
    framed = samples.reshape(-1, form.symbol_length)[:, form.prefix:]
    spectrum = np.fft.fft(framed, axis=1) * np.sqrt(form.subcarriers) / form.fft_size
    return spectrum[:, form.bins]


@dataclass
class Evm:
    rms: float                       # error over reference, rms, as a ratio
    gain: complex                    # received over reference, removed before the error

    @property
    def percent(self):
        return 100 * self.rms


def evm(received, reference):
    """RMS error vector magnitude after removing one complex gain.

    The gain is the least-squares fit of received to reference, so a constant
    gain and phase shift cost nothing; the error is normalised to the
    reference's mean power.
    """
    received = np.asarray(received)
    reference = np.asarray(reference)
    if received.shape != reference.shape:
        raise OfdmError(f"received {received.shape} and reference {reference.shape} differ in shape")
    if reference.size == 0:
        raise OfdmError("no symbols")
    if not (np.all(np.isfinite(received)) and np.all(np.isfinite(reference))):
        raise OfdmError("symbols are not all finite")
    power = np.sum(np.abs(reference) ** 2)
    if power <= 0:
        raise OfdmError("reference has no power")
    gain = np.sum(received * np.conj(reference)) / power
    if gain == 0:
        raise OfdmError("received carries none of the reference")
    error = received / gain - reference
    return Evm(float(np.sqrt(np.sum(np.abs(error) ** 2) / power)), complex(gain))


def mean_power(samples):
    samples = np.asarray(samples)
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise OfdmError("need finite samples")
    return float(np.mean(np.abs(samples) ** 2))
