"""Phase margin and unity-gain frequency of the level loop from its return ratio."""

import numpy as np

from romtau import table


def read(path):
    columns = table.read(path, ["frequency", "loop_re", "loop_im"])
    return columns["frequency"], table.complex_column(columns, "loop")


def margin(frequency, gain):
    """(phase_margin_deg, unity_gain_hz) at the first fall of |gain| through 1.

    gain is the return ratio, positive real at low frequency for negative feedback.
    """
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 2:
        raise ValueError("frequency and loop gain must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise ValueError("loop gain holds nan or inf")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(t == 0):
        raise ValueError("loop gain is exactly zero somewhere")

    magnitude = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain starts at {phase[0]:.0f} degrees, so the feedback is not negative")
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below unity at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise ValueError("loop gain never falls through unity in the sweep")

    # log-log interpolation across the crossing
    k = falls[0]
    x0, x1 = np.log(f[k]), np.log(f[k + 1])
    y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    share = y0 / (y0 - y1)
    unity = float(np.exp(x0 + share * (x1 - x0)))
    phase_at_unity = phase[k] + share * (phase[k + 1] - phase[k])
    return float(180 + phase_at_unity), unity


def figures(path):
    return margin(*read(path))
