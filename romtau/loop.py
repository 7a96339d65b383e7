"""Phase margin and unity-gain frequency of a feedback loop from its return ratio."""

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


def double_injection(voltage_ratio, current_ratio):
    """Return ratio from a voltage and a current injection at one point (Middlebrook).

    voltage_ratio is -v(return side)/v(driven side) with a series source, current_ratio
    -i(return side)/i(driven side) with a shunt source; neither needs the point to be ideal.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1:
        raise ValueError("the two injections must give equal-length vectors")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("an injection ratio holds nan or inf")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("the injections give no return ratio at some frequency")
    return (tv * ti - 1) / denominator


def injection_figures(voltage_path, current_path):
    columns_v = table.read(voltage_path, ["frequency", "tv_re", "tv_im"])
    columns_i = table.read(current_path, ["frequency", "ti_re", "ti_im"])
    if columns_v["frequency"].shape != columns_i["frequency"].shape or \
            not np.allclose(columns_v["frequency"], columns_i["frequency"]):
        raise ValueError("the two injection sweeps differ")
    gain = double_injection(table.complex_column(columns_v, "tv"), table.complex_column(columns_i, "ti"))
    return margin(columns_v["frequency"], gain)
