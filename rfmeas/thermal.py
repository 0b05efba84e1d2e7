import numpy as np

from .tone import WindowError, _clip, mean

# npn13G2 thermal network of the kit's model card (sg13g2_hbt_mod.lib)
RTH_NX4 = 3260.0           # K/W at Nx = 4
RTH_EXPONENT = 0.9


class ThermalError(ValueError):
    pass


def thermal_resistance(nx):
    """Junction to ambient resistance of one npn13G2 with self-heating on, K/W."""
    nx = np.asarray(nx, float)
    if np.any(~np.isfinite(nx)) or np.any(nx < 1):
        raise ThermalError(f"Nx must be a number of 1 or more, got {nx}")
    return RTH_NX4 * (4 / nx) ** RTH_EXPONENT


def junction_rise(time, power, nx, start, stop):
    """Settled temperature rise of a device whose dissipation is the waveform power, K.

    Only the mean over the window counts: the thermal time constant spans
    hundreds of RF periods, so the junction does not follow the ripple.
    """
    watts = mean(time, power, start, stop)
    if not np.isfinite(watts):
        raise ThermalError("dissipation is not a number")
    return float(thermal_resistance(nx) * watts)


def moved_db(before_watts, after_watts):
    """Change of a power in dB, refusing a power that is not positive."""
    if not (before_watts > 0 and after_watts > 0):
        raise ThermalError(f"powers must be positive: {before_watts}, {after_watts}")
    return float(10 * np.log10(after_watts / before_watts))


# STRESS
def peak(time, values, start, stop):
    """Largest sample of a waveform inside the window, edges interpolated."""
    _, signal = _clip(time, values, start, stop)
    return float(np.max(signal))


def largest_across(time, terminals, start, stop):
    """Largest voltage between any two of the terminal waveforms inside the window."""
    if len(terminals) < 2:
        raise WindowError("at least two terminals are needed")
    clipped = np.array([_clip(time, values, start, stop)[1] for values in terminals])
    return float(np.max(clipped.max(axis=0) - clipped.min(axis=0)))


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"need finite values, got {values}")
    return float(values[np.argmax(np.abs(values))])
