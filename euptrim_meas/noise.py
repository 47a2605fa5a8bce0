#==================================================================================================
# noise.py  noise density readings and integrated noise
#==================================================================================================
import numpy as np

from .table import MeasureError


def check_sweep(freq, density, band):
    """A .noise table: frequencies rising and covering band (low, high), densities finite, >= 0."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasureError("a noise sweep needs two or more frequencies, each with one density")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("non-finite value in the noise sweep")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("the noise sweep's frequencies do not rise from above zero")
    if freq[0] > band[0] * (1 + 1e-6) or freq[-1] < band[1] * (1 - 1e-6):
        raise MeasureError(f"the noise sweep {freq[0]:g}-{freq[-1]:g} Hz does not cover "
                           f"{band[0]:g}-{band[1]:g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return freq, density


def density_at(freq, density, at):
    """Density at one frequency inside the sweep, interpolated on log-log axes."""
    freq, density = check_sweep(freq, density, (at, at))
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(np.maximum(density, 1e-300)))))


def integrated(freq, density):
    """rms over the whole sweep: the root of the trapezoidal integral of the density squared."""
    freq, density = check_sweep(freq, density, (freq[0], freq[-1]))
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))
