"""Delay of a single tone through the line in a transient run.

One tone fixes delay only modulo a period. The whole-period count is taken
from the arrival of the tone's envelope, the lag is then followed window by
window through the code edge, so a delay beyond half a period is never folded.
"""

import numpy as np

SAMPLES_PER_PERIOD = 64

# the line distorts a 20 mV tone by about -15 dBc, so its settled waveform keeps
# the second and third harmonics
HARMONICS = (1, 2, 3)


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 4:
        raise ValueError("time vector too short")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    out = []
    for s in signals:
        s = np.asarray(s, dtype=float)
        if s.shape != t.shape:
            raise ValueError("signal and time differ in length")
        if not np.all(np.isfinite(s)):
            raise ValueError("signal holds nan or inf")
        out.append(s)
    return t, out


def phasors(t, v, freq, t_from, t_to, periods=1):
    """Complex amplitude of v at freq over successive windows of whole periods.

    Returns window centre times and amplitudes a, with v ~ Re(a exp(j w t)).
    """
    period = 1.0 / freq
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError("window lies outside the record")
    count = int(np.floor((t_to - t_from) / (periods * period) + 1e-9))
    if count < 1:
        raise ValueError("window shorter than one period")
    n = SAMPLES_PER_PERIOD * periods
    centres = np.empty(count)
    amplitudes = np.empty(count, dtype=complex)
    for k in range(count):
        start = t_from + k * periods * period
        grid = start + (np.arange(n) + 0.5) * period / SAMPLES_PER_PERIOD
        samples = np.interp(grid, t, v)
        samples = samples - samples.mean()
        amplitudes[k] = 2.0 / n * np.sum(samples * np.exp(-2j * np.pi * freq * grid))
        centres[k] = start + periods * period / 2
    return centres, amplitudes


def envelope_delay(t, vin, vout, freq, t_from, t_to):
    """Delay between the 50% points of the input and output envelopes."""
    t, (vin, vout) = _check(t, vin, vout)
    crossings = []
    for v in (vin, vout):
        centres, amplitudes = phasors(t, v, freq, t_from, t_to)
        envelope = np.abs(amplitudes)
        final = np.median(envelope[-max(3, len(envelope) // 5):])
        if final <= 0:
            raise ValueError("no tone in the record")
        above = np.nonzero(envelope >= 0.5 * final)[0]
        if len(above) == 0 or above[0] == 0:
            raise ValueError("envelope starts above half amplitude; start the window before the tone")
        k = above[0]
        fraction = (0.5 * final - envelope[k - 1]) / (envelope[k] - envelope[k - 1])
        crossings.append(centres[k - 1] + fraction * (centres[k] - centres[k - 1]))
    return crossings[1] - crossings[0]


def lag_track(t, vin, vout, freq, t_from, t_to):
    """Lag of vout behind vin, window by window, unwrapped in time, in seconds."""
    t, (vin, vout) = _check(t, vin, vout)
    centres, a_in = phasors(t, vin, freq, t_from, t_to)
    _, a_out = phasors(t, vout, freq, t_from, t_to)
    if np.any(np.abs(a_in) == 0) or np.any(np.abs(a_out) == 0):
        raise ValueError("no tone in a window")
    lag = np.unwrap(np.angle(a_in * np.conj(a_out)))
    return centres, lag / (2 * np.pi * freq)


def edge_delay(t, vin, vout, freq, tone_start, edge, skip, stop, anchor_periods=8):
    """Delay before and after a code edge.

    The delay step at the edge must be smaller than half a period.

    tone_start: when the tone begins at the input; edge: the code edge;
    skip: time after the edge left out; stop: end of the record used.
    """
    t, (vin, vout) = _check(t, vin, vout)
    period = 1.0 / freq
    if not tone_start < edge < edge + skip < stop <= t[-1]:
        raise ValueError("tone start, edge, skip and stop are out of order")
    before = tone_start - 4 * period
    if before < t[0]:
        raise ValueError("record starts less than four periods before the tone")

    envelope = envelope_delay(t, vin, vout, freq, before, edge)
    first = edge - anchor_periods * period
    if first < tone_start:
        raise ValueError("too few periods between the tone start and the edge")
    centres, lag = lag_track(t, vin, vout, freq, first, stop)
    anchor = centres < edge
    after = centres > edge + skip
    if anchor.sum() < 2 or after.sum() < 2:
        raise ValueError("too few periods before the edge or after the skip")

    lag_before = lag[anchor].mean()
    turns = np.round((envelope - lag_before) / period)
    offset = turns * period
    # the code edge can kick the output far harder than the tone, so the unwrap
    # may slip a turn in the windows around it; the step is taken modulo a
    # period instead, which holds while the delay range stays under half a period
    step = lag[after].mean() - lag_before
    step -= period * np.round(step / period)
    return {
        "before": float(lag_before + offset),
        "after": float(lag_before + step + offset),
        "envelope": float(envelope),
        "turns": int(turns),
    }


def settled(t, node, reference, at, tolerance):
    """How far node is from reference at time at, and whether within tolerance."""
    t, (node, reference) = _check(t, node, reference)
    if not t[0] <= at <= t[-1]:
        raise ValueError("settling time outside the record")
    error = float(np.interp(at, t, node) - np.interp(at, t, reference))
    return error, abs(error) <= tolerance


def drift(t, node, at, span):
    """Change of node over the span that ends at time at."""
    t, (node,) = _check(t, node)
    if span <= 0 or at - span < t[0] or at > t[-1]:
        raise ValueError("drift window lies outside the record")
    return float(np.interp(at, t, node) - np.interp(at - span, t, node))


def glitch(t, v, freq, edge, fit_from, fit_to, tolerance):
    """Disturbance of a tone by a code edge, against its settled waveform.

    The settled waveform is an offset plus the tone and its second and third
    harmonics fitted over [fit_from, fit_to], which must lie after the
    disturbance has died.
    Returns the peak distance from it after the edge and the time from the
    edge until v stays within tolerance of it.
    """
    t, (v,) = _check(t, v)
    if not t[0] <= edge < fit_from < fit_to <= t[-1]:
        raise ValueError("edge and fit window are out of order or outside the record")
    fit = (t >= fit_from) & (t <= fit_to)
    if fit.sum() < 8 or (fit_to - fit_from) * freq < 2:
        raise ValueError("fit window shorter than two periods")
    w = 2 * np.pi * freq

    def basis(time):
        columns = [np.ones_like(time)]
        for harmonic in HARMONICS:
            columns += [np.cos(harmonic * w * time), np.sin(harmonic * w * time)]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(t[fit]), v[fit], rcond=None)
    after = (t >= edge) & (t <= fit_to)
    residual = np.abs(v[after] - basis(t[after]) @ coefficients)
    if residual[t[after] >= fit_from].max() > tolerance:
        raise ValueError("the tone has not settled within tolerance in the fit window")
    outside = np.nonzero(residual > tolerance)[0]
    settle = float(t[after][outside[-1]] - edge) if len(outside) else 0.0
    return float(residual.max()), settle
