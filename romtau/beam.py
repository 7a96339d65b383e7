"""Beam of four model channels, steered by the line's delay codes.

Run by signoff as the command bench `beam`. The cell is simulated and fitted
at the bench's corner as in the model bench, and each channel is a chain of
four model cells in Icarus. Every corner is steered to STEER_DEG, the
widest angle that the worst corner's delay range allows, with each channel's
codes rounded to the nearest delay that the line can make. The arrival angle
is then swept by superposition of the channels' responses at 1, 1.75 and
2.5 GHz, and the beam peak is held against the steer. The bench also prints
the widest angle of its own corner, and fails where that is short of the
steer.
"""

import itertools
import os
import sys

import numpy as np

from romtau import cli, measure, model, ngspice

CHANNELS = 4
CELLS = 4
CODES = 8

# d/c: half a wavelength at 2.5 GHz
SPACING = 200e-12

# sin(theta) = range / (3 d/c) with the smallest line delay range of the five
# corners, 45.3 ps at ff_cold with the cell extracted (4.33 degrees; whole run of
# 2026-12-21 with the trim source on dl), rounded down
STEER_DEG = 4.3

# a corner may fall short of the steer by this much of its span, which
# rounding of the angle covers
REACH_TOLERANCE = 0.1e-12

FREQUENCIES = (1.0e9, 1.75e9, 2.5e9)
GRID_DEG = 0.01


def widest(cell_delays):
    """Widest steer in degrees and the line's delay range, from one cell's delay at each code."""
    delays = np.asarray(cell_delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"need a finite delay for each of {CODES} codes")
    span = CELLS * (delays[-1] - delays[0])
    if span <= 0:
        raise ValueError("the line's delay does not rise from code 0 to code 7")
    sine = span / ((CHANNELS - 1) * SPACING)
    if sine > 1:
        raise ValueError("the delay range exceeds the array's end-fire delay")
    return float(np.degrees(np.arcsin(sine))), float(span)


def line_codes(cell_delays, target):
    """The four cell codes whose delays add nearest target; ties go to the most even spread."""
    def cost(codes):
        total = sum(cell_delays[c] for c in codes)
        return (round(abs(total - target) * 1e15), max(codes) - min(codes), codes)
    best = min(itertools.combinations_with_replacement(range(CODES), CELLS), key=cost)
    return tuple(sorted(best, reverse=True))


def steer_span(steer_deg):
    """Delay between the first and the last channel that steers to steer_deg."""
    return (CHANNELS - 1) * SPACING * float(np.sin(np.radians(steer_deg)))


def targets(cell_delays, steer_deg):
    """Line delay of each channel: channel 0, reached first, waits longest."""
    span = steer_span(steer_deg)
    if span > CELLS * (cell_delays[-1] - cell_delays[0]) + REACH_TOLERANCE:
        raise ValueError(f"the line's delay range cannot steer to {steer_deg:g} degrees")
    lowest = CELLS * cell_delays[0]
    return [lowest + (CHANNELS - 1 - n) * span / (CHANNELS - 1) for n in range(CHANNELS)]


def array_factor(responses, freq, angles_deg):
    """|sum of channel responses| for a plane wave from each angle; channel n lies n spacings along."""
    responses = np.asarray(responses, dtype=complex)
    if responses.shape != (CHANNELS,) or not np.all(np.isfinite(responses)):
        raise ValueError(f"need a finite response for each of {CHANNELS} channels")
    arrival = np.outer(np.sin(np.radians(angles_deg)), np.arange(CHANNELS)) * SPACING
    return np.abs(np.exp(-2j * np.pi * freq * arrival) @ responses)


def peak_angle(responses, freq):
    """Angle of the beam peak in degrees, on a 0.01 degree grid refined by a parabola."""
    angles = np.arange(-90.0, 90.0 + GRID_DEG / 2, GRID_DEG)
    gain = array_factor(responses, freq, angles)
    k = int(np.argmax(gain))
    if k in (0, len(angles) - 1):
        raise ValueError(f"beam peak at {freq / 1e9:.3g} GHz lies at end-fire")
    left, centre, right = gain[k - 1:k + 2]
    bend = left - 2 * centre + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return float(angles[k] + shift * GRID_DEG)


def peak_error(peaks, steer_deg):
    """Largest distance of the beam peak from the steer, with its frequency."""
    return measure.worst({freq: abs(angle - steer_deg) for freq, angle in peaks.items()}, max)


def _label(freq):
    return f"{freq / 1e9:g}".replace(".", "p") + "g"


def main():
    folder, header, netlist = ngspice.environment()
    model.fitted_model(folder, header, netlist)

    single = model.compile_model(folder, 1)
    cell_delays = [model.phase_delay(model.run_model(folder, single, [code], measure.F_CENTER), measure.F_CENTER)
                   for code in range(CODES)]
    widest_deg, span = widest(cell_delays)
    print(f"range_ps = {span * 1e12:.4g}")
    print(f"widest_deg = {widest_deg:.4g}")
    channel_codes = [line_codes(cell_delays, target) for target in targets(cell_delays, STEER_DEG)]

    chain = model.compile_model(folder, CELLS)
    peaks = {}
    pattern = {}
    angles = np.arange(-90.0, 90.0 + 0.25, 0.5)
    for freq in FREQUENCIES:
        responses = [model.run_model(folder, chain, codes, freq) for codes in channel_codes]
        peaks[freq] = peak_angle(responses, freq)
        gain = array_factor(responses, freq, angles)
        pattern[freq] = 20 * np.log10(gain / gain.max())

    with open(os.path.join(folder, "beam_pattern.txt"), "w") as handle:
        handle.write("angle_deg " + " ".join(f"gain_{_label(f)}_db" for f in FREQUENCIES) + "\n")
        for k, angle in enumerate(angles):
            handle.write(f"{angle:.2f} " + " ".join(f"{pattern[f][k]:.4f}" for f in FREQUENCIES) + "\n")

    channel_delays = [sum(cell_delays[c] for c in codes) for codes in channel_codes]
    with open(os.path.join(folder, "beam_channels.txt"), "w") as handle:
        handle.write("channel " + " ".join(f"code{k + 1}" for k in range(CELLS)) + " delay_ps\n")
        for n, codes in enumerate(channel_codes):
            handle.write(f"{n} " + " ".join(str(c) for c in codes) + f" {channel_delays[n] * 1e12:.4f}\n")

    for n, delay in enumerate(channel_delays):
        print(f"channel{n}_delay_ps = {delay * 1e12:.4g}")
    print(f"steer_deg = {STEER_DEG:.4g}")
    for freq in FREQUENCIES:
        print(f"peak_{_label(freq)}_deg = {peaks[freq]:.4g}")
    worst_freq, error = peak_error(peaks, STEER_DEG)
    print(f"peak_error_ghz = {worst_freq / 1e9:.4g}")
    print(f"peak_error_deg = {error:.4g}")


if __name__ == "__main__":
    sys.exit(cli.run(main))
