"""Small-signal and transient figures of the delay line.

Every function takes plain numpy arrays and raises ValueError on input it
cannot judge, so that a bench fails instead of printing a wrong number.
"""

import numpy as np

BAND = (1.0e9, 2.5e9)
F_CENTER = 1.75e9


def _vectors(*arrays):
    out = [np.asarray(a) for a in arrays]
    length = len(out[0])
    for a in out:
        if a.ndim != 1 or len(a) != length:
            raise ValueError("vectors must be one-dimensional and of equal length")
        if length < 2:
            raise ValueError("need at least two points")
        if not np.all(np.isfinite(a)):
            raise ValueError("vector holds nan or inf")
    return out


def _frequencies(f):
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")


def _at(f, y, f0):
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0:g} Hz lies outside the sweep")
    return float(np.interp(f0, f, y))


def true_delay(f, h):
    """-unwrapped phase / (2 pi f), in seconds, unwrapped from the lowest frequency."""
    f, h = _vectors(f, h)
    _frequencies(f)
    if np.any(h == 0):
        raise ValueError("transfer function is zero")
    phase = np.unwrap(np.angle(h))
    # the sweep must start where the lag is well under half a turn, or the
    # whole-period count is lost before the unwrap begins
    if abs(phase[0]) > np.pi / 2:
        raise ValueError("phase at the first frequency exceeds 90 degrees; start the sweep lower")
    return -phase / (2 * np.pi * f)


def delay_at(f, h, f0=F_CENTER):
    """True delay at f0, in seconds."""
    f, h = _vectors(f, h)
    return _at(f, true_delay(f, h), f0)


def band_figures(f, h, band=BAND, f0=F_CENTER):
    """Delay at f0, RMS delay error about the band mean, half peak-to-peak gain (dB)."""
    f, h = _vectors(f, h)
    tau = true_delay(f, h)
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if inside.sum() < 5:
        raise ValueError("fewer than five points in the band")
    tau_band = tau[inside]
    gain_db = 20 * np.log10(np.abs(h[inside]))
    return {
        "delay": _at(f, tau, f0),
        "rms_error": float(np.sqrt(np.mean((tau_band - tau_band.mean()) ** 2))),
        "flatness_db": float((gain_db.max() - gain_db.min()) / 2),
        "gain_db": _at(f, 20 * np.log10(np.abs(h)), f0),
    }


def peak_over_center(f, h, f0=F_CENTER, f_max=10e9):
    """Highest gain up to f_max above the gain at f0, in dB."""
    f, h = _vectors(f, h)
    _frequencies(f)
    if f[-1] < f_max * (1 - 1e-9):
        raise ValueError("sweep stops below the peaking limit")
    gain_db = 20 * np.log10(np.abs(h))
    return float(gain_db[f <= f_max * (1 + 1e-9)].max() - _at(f, gain_db, f0))


def nonmonotonic_steps(delays):
    """Code steps whose delay does not rise, for delays ordered by code."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need a finite delay for each code")
    return int(np.sum(np.diff(delays) <= 0))


def rejection_db(h_supply):
    """Attenuation from supply to output, in dB (positive is rejection)."""
    h_supply = np.asarray(h_supply)
    if not np.all(np.isfinite(h_supply)) or np.any(h_supply == 0):
        raise ValueError("supply transfer must be finite and nonzero")
    return -20 * np.log10(np.abs(h_supply))


def own_supply_gain(supply_in, supply_out, signal_gain):
    """A cell's own share of supply ripple: out - H * in, all per volt of vdd."""
    supply_in, supply_out, signal_gain = (np.asarray(x) for x in (supply_in, supply_out, signal_gain))
    if not all(np.all(np.isfinite(x)) for x in (supply_in, supply_out, signal_gain)):
        raise ValueError("supply vectors must be finite")
    return np.abs(supply_out - signal_gain * supply_in)


def worst(values, pick):
    """The worst of named figures, with its name: pick is max or min."""
    if not values:
        raise ValueError("no figures to choose from")
    if pick not in (max, min):
        raise ValueError("pick must be max or min")
    name = pick(values, key=lambda key: values[key])
    if not np.isfinite(values[name]):
        raise ValueError(f"figure {name} is not finite")
    return name, values[name]


BOLTZMANN = 1.380649e-23


def thermal_noise_ratio(density, ohms, celsius):
    """Measured noise density of a resistor over sqrt(4 k T R)."""
    if not (np.isfinite(density) and density >= 0 and np.isfinite(ohms) and ohms > 0):
        raise ValueError("noise density and resistance must be finite and positive")
    return float(density / np.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms))


def level_error(levels, reference):
    """Largest distance of the named levels from the reference, with its name."""
    if not levels:
        raise ValueError("no levels")
    distances = {}
    for name, level in levels.items():
        if not (np.isfinite(level) and np.isfinite(reference)):
            raise ValueError(f"level {name} is not finite")
        distances[name] = abs(level - reference)
    return worst(distances, max)


def supply_change(delays, reference):
    """Largest change of delay from its value at the reference supply, in percent, with its supply."""
    if reference not in delays:
        raise ValueError(f"no delay at the reference supply {reference:g} V")
    base = delays[reference]
    if not (np.isfinite(base) and base > 0):
        raise ValueError("delay at the reference supply must be finite and positive")
    changes = {}
    for supply, delay in delays.items():
        if not np.isfinite(delay):
            raise ValueError(f"delay at {supply:g} V is not finite")
        changes[supply] = 100 * abs(delay / base - 1)
    return worst(changes, max)


def input_capacitance(f, admittance):
    """Capacitance of an input from its admittance at one frequency: Im(Y) / (2 pi f)."""
    if not (np.isfinite(f) and f > 0):
        raise ValueError("frequency must be finite and positive")
    if not np.isfinite(admittance):
        raise ValueError("admittance is not finite")
    farad = float(np.imag(admittance) / (2 * np.pi * f))
    if farad <= 0:
        raise ValueError(f"input is not capacitive ({farad:g} F)")
    return farad
