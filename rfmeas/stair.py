from dataclasses import dataclass

import numpy as np

from .tone import mean, phasor


class StairError(ValueError):
    pass


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def windows(first_start, level_time, count, period, window_periods):
    """(start, stop) of the FFT window at the end of each of count levels."""
    stops = first_start + level_time * np.arange(1, count + 1)
    return [(stop - window_periods * period, stop) for stop in stops]


@dataclass
class Levels:
    pin: np.ndarray            # W, delivered into the input port
    pout: np.ndarray           # W, differential into the load
    pdc: np.ndarray            # W, all supplies
    phase: np.ndarray          # rad, output against input
    r_carrier: np.ndarray      # ohm, 1/Re(Y) at the carrier load node

    @property
    def pin_dbm(self):
        return dbm(self.pin)

    @property
    def pout_dbm(self):
        return dbm(self.pout)

    @property
    def gain_db(self):
        return 10 * np.log10(self.pout / self.pin)

    @property
    def pae(self):
        return (self.pout - self.pin) / self.pdc


def join_levels(parts):
    """One Levels of several, in their order."""
    if not parts:
        raise StairError("no levels to join")
    return Levels(*(np.concatenate([getattr(part, name) for part in parts])
                    for name in ("pin", "pout", "pdc", "phase", "r_carrier")))


def measure_levels(time, frequency, spans, v_in, i_in, v_outp, v_outn, load=100.0,
                   supplies=(), v_carrier=None, i_carrier=None):
    """Per-level figures of a power stair.

    i_in is the current into the input port, each supply current flows into
    the circuit from its voltage, and i_carrier flows from the carrier into
    the node at v_carrier.
    """
    pin, pout, pdc, phase, r_carrier = [], [], [], [], []
    for start, stop in spans:
        voltage_in = phasor(time, v_in, frequency, start, stop)
        current_in = phasor(time, i_in, frequency, start, stop)
        voltage_out = (phasor(time, v_outp, frequency, start, stop)
                       - phasor(time, v_outn, frequency, start, stop))
        pin.append(0.5 * np.real(voltage_in * np.conj(current_in)))
        pout.append(abs(voltage_out) ** 2 / (2 * load))
        pdc.append(sum(mean(time, np.asarray(v) * np.asarray(i), start, stop)
                       for v, i in supplies))
        phase.append(np.angle(voltage_out / voltage_in))
        if v_carrier is not None:
            admittance = (phasor(time, i_carrier, frequency, start, stop)
                          / phasor(time, v_carrier, frequency, start, stop))
            r_carrier.append(1 / np.real(admittance))
        else:
            r_carrier.append(np.nan)
    levels = Levels(*(np.array(values, float) for values in (pin, pout, pdc, phase, r_carrier)))
    if np.any(levels.pin <= 0):
        raise StairError("input power is not positive at every level (check the current sign)")
    if np.any(levels.pout <= 0):
        raise StairError("no output at some level")
    return levels


def _between(x, y, target, what):
    """x where y first rises through target, by straight lines between levels."""
    above = np.nonzero(y >= target)[0]
    if len(above) == 0:
        raise StairError(f"stair ends before {what}")
    k = above[0]
    if k == 0:
        raise StairError(f"stair starts beyond {what}")
    share = (target - y[k - 1]) / (y[k] - y[k - 1])
    return x[k - 1] + share * (x[k] - x[k - 1])


def _at(x, y, where, what):
    if where < x[0] or where > x[-1]:
        raise StairError(f"{what} at {where:.2f} lies outside the stair "
                         f"({x[0]:.2f} to {x[-1]:.2f})")
    return float(np.interp(where, x, y))


@dataclass
class Summary:
    gain_lin_db: float
    pin_sat_dbm: float
    psat_dbm: float
    pae_backoff: float
    ampm_deg: float
    zcar_ratio: float


def compression_point(levels, compression_db=3.0):
    """Input and output power, dBm, where the gain has fallen compression_db below the first level's.

    The levels must ascend in drive and the first must be small-signal. Both
    powers are interpolated on straight lines in dB between levels.
    """
    pin = levels.pin_dbm
    if np.any(np.diff(pin) <= 0):
        raise StairError("levels do not ascend in input power")
    compression = levels.gain_db[0] - levels.gain_db
    pin_sat = _between(pin, compression, compression_db, f"{compression_db:g} dB compression")
    return float(pin_sat), float(_at(pin, levels.pout_dbm, pin_sat, "Psat"))


def summarize(levels, compression_db=3.0, backoff_db=6.0, zcar_span_db=20.0):
    """Psat at compression_db below the first level's gain, and the figures tied to it.

    The levels must ascend in drive and the first must be small-signal.
    """
    pin_sat, psat = compression_point(levels, compression_db)
    pin = levels.pin_dbm
    pout = levels.pout_dbm
    gain = levels.gain_db
    compression = gain[0] - gain
    saturated = int(np.nonzero(compression >= compression_db)[0][0])

    rising = slice(0, saturated + 1)
    pout_backoff = psat - backoff_db
    pin_backoff = _between(pin[rising], pout[rising], pout_backoff, "the back-off level")
    pae = _at(pin, levels.pae, pin_backoff, "back-off PAE")

    phase = np.unwrap(levels.phase)
    ampm = np.degrees(_at(pin, phase, pin_sat, "AM-PM") - phase[0])

    if np.all(np.isnan(levels.r_carrier)):
        ratio = np.nan
    else:
        r_sat = _at(pin, levels.r_carrier, pin_sat, "carrier load at Psat")
        r_low = _at(pin, levels.r_carrier, pin_sat - zcar_span_db,
                    f"carrier load {zcar_span_db:g} dB below Psat drive")
        ratio = r_sat / r_low

    return Summary(float(gain[0]), float(pin_sat), float(psat), float(pae),
                   float(ampm), float(ratio))
