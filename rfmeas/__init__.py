from .raw import MissingVector, RawError, RawPlot, read_plot, read_raw
from .sparam import SparamError, at_frequency, gain_db, lowest_mu, mixed_mode, mu, s_matrix
from .ofdm import Evm, OfdmError, OfdmFormat, RADAR_OFDM, demodulate, evm, modulate, reference_symbols
from .stair import (Levels, StairError, Summary, compression_point, dbm, join_levels, measure_levels,
                    summarize, windows)
from .thermal import (ThermalError, junction_rise, largest_across, largest_magnitude, moved_db, peak,
                      thermal_resistance)
from .tone import WindowError, harmonics, largest_spur, mean, phasor
