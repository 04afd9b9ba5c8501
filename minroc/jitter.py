# ============================================================================
# jitter.py   Period jitter from charging-current noise
# ============================================================================
"""Period jitter of a relaxation oscillator from its charging-current noise.

The one-period jitter for a noise current in parallel with the charging
current is sqrt(S_i f_osc / 2) / I (Gierkink, as given in "Design of an RC
Oscillator for Automotive Applications", section 2.2.2).
"""

import numpy as np


class JitterError(ValueError):
    """The noise spectrum cannot give a jitter figure."""


def effective_density(frequency, density, high):
    """Mean of S_i (A^2/Hz) over 0 to `high`, from an amplitude spectrum in A/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise JitterError("frequency and density must be equal vectors")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("noise density has negative or non-finite points")
    keep = frequency <= high
    if keep.sum() < 2 or frequency[0] > high / 100:
        raise JitterError("the spectrum does not cover the band below f_osc / 2")
    power = density[keep] ** 2
    band = frequency[keep]
    area = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))
    return area / (band[-1] - band[0])


def period_ppm(frequency, density, charge_current, f_osc):
    """Relative one-period jitter in ppm rms."""
    if charge_current <= 0 or f_osc <= 0:
        raise JitterError("charging current and frequency must be positive")
    s_i = effective_density(frequency, density, f_osc / 2)
    return 1e6 * np.sqrt(s_i * f_osc / 2) / charge_current
