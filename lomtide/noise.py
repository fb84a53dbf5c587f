import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K
SOURCE_RESISTANCE = 50.0  # ohm


def noise_figure_db(inoise, source_resistance=SOURCE_RESISTANCE):
    """Noise figure from ngspice's inoise_spectrum (V/sqrt(Hz)) with a noiseless source resistor."""
    source_density = np.asarray(inoise, dtype=float) ** 2
    factor = 1 + source_density / (4 * BOLTZMANN * T0 * source_resistance)
    return 10 * np.log10(factor)
