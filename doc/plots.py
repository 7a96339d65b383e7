"""Writes the datasheet's curves as PNG files from the tables of a signoff run.

    python3 doc/plots.py [RUN [OUT]]

RUN is a run's spec folder (default build/signoff/romtau/spec, left by
`signoff run signoff/romtau.toml`), OUT the folder of the plots (default doc).
The datasheet names the run that the committed plots were drawn from.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from romtau import measure, table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = 8
SIZE = (5.6, 3.4)
DPI = 90


def ac(path, name):
    columns = table.read(path, ["frequency", f"{name}_re", f"{name}_im"])
    return columns["frequency"], table.complex_column(columns, name)


def finish(figure, axes, path):
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


def band(axes):
    axes.axvspan(1.0, 2.5, color="0.92", zorder=0)


def delay_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for code in range(CODES):
        f, h = ac(os.path.join(run, "model", "tt", f"line_d{code}.txt"), "line")
        tau = measure.true_delay(f, h)
        shown = (f >= 0.5e9) & (f <= 3.5e9)
        axes.plot(f[shown] / 1e9, tau[shown] * 1e12, label=f"D = {code}")
    band(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("line delay, in to out (ps)")
    axes.set_title("true delay at every code, tt, extracted cell")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    finish(figure, axes, os.path.join(out, "romtau_delay.png"))


def gain_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        f, h = ac(os.path.join(run, "delay", corner, "line_ac.txt"), "h")
        code = table.read(os.path.join(run, "delay", corner, "trim_code.txt"), ["trim_code"], min_rows=1)["trim_code"][0]
        shown = f <= 10e9
        axes.semilogx(f[shown] / 1e9, 20 * np.log10(np.abs(h[shown])), label=f"{corner}, G = {code:.0f}")
    band(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("line gain, in to out (dB)")
    axes.set_title("gain at D = 7 and the trimmed gain code, extracted cell")
    axes.legend(fontsize=7)
    finish(figure, axes, os.path.join(out, "romtau_gain.png"))


def supply_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        f, h = ac(os.path.join(run, "psrr", corner, "psrr_supply.txt"), "c4")
        axes.semilogx(f / 1e6, measure.rejection_db(h), label=corner)
    axes.axhline(15, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("attenuation from vdd to out (dB)")
    axes.set_title("supply rejection, extracted cell")
    axes.legend(fontsize=7)
    finish(figure, axes, os.path.join(out, "romtau_supply.png"))


def beam_plot(run, out, corner="ff_cold"):
    path = os.path.join(run, "beam", corner, "beam_pattern.txt")
    names = ["angle_deg", "gain_1g_db", "gain_1p75g_db", "gain_2p5g_db"]
    columns = table.read(path, names)
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in zip(names[1:], ("1 GHz", "1.75 GHz", "2.5 GHz")):
        axes.plot(columns["angle_deg"], columns[name], label=label)
    steer = None
    with open(os.path.join(run, "beam", corner, "command.log")) as handle:
        for line in handle:
            if line.startswith("steer_deg = "):
                steer = float(line.split("=")[1])
    if steer is None:
        raise ValueError(f"no steer_deg in the beam bench's log at {corner}")
    axes.axvline(steer, color="k", linewidth=0.8, linestyle="--")
    axes.set_ylim(-30, 1)
    axes.set_xlabel("arrival angle (deg)")
    axes.set_ylabel("array gain (dB)")
    axes.set_title(f"four model channels steered to {steer:g} deg, {corner}")
    axes.legend(fontsize=7)
    finish(figure, axes, os.path.join(out, "romtau_beam.png"))


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/romtau/spec"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc"
    delay_plot(run, out)
    gain_plot(run, out)
    supply_plot(run, out)
    beam_plot(run, out)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"error: {error}")
