"""Figures of the ngspice benches, from the tables they leave in SIGNOFF_DIR.

Run as `python3 -m romtau.post BENCH`. Each figure is printed once as
`name = value`; a missing or garbled table ends the run with an error.
"""

import os
import sys

import numpy as np

from romtau import cli, measure, table, tone, trim
from romtau import loop as loop_gain

CELLS = 4
CODES = 8

# the level loop must hold vtrim within 0.5 mV over the 20 ns before the tone
TRIM_SPAN = 20e-9

# the settled tone is fitted over the last 15 ns; the glitch ends within 5 mV of it
GLITCH_FIT = 15e-9
GLITCH_TOLERANCE = 5e-3


def _path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def _ac(name, vectors=("h",)):
    names = ["frequency"] + [f"{v}_{part}" for v in vectors for part in ("re", "im")]
    columns = table.read(_path(name), names)
    return columns["frequency"], [table.complex_column(columns, v) for v in vectors]


def _say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def _trim_code():
    """The gain code that the deck's search left in place, checked against the trim bench's choice."""
    gains = {}
    for code in range(CODES):
        column = table.read(_path(f"trim_g{code}.txt"), ["frequency", "gain_db"], min_rows=1)
        gains[code] = float(column["gain_db"][0])
    chosen, _ = trim.choose(gains)
    used = table.read(_path("trim_code.txt"), ["trim_code"], min_rows=1)["trim_code"][0]
    if used != chosen:
        raise ValueError(f"the deck ran at gain code {used:g}, but the gains choose {chosen}")
    _say("trim_code", chosen)
    return chosen


def delay():
    _trim_code()
    levels = table.read(_path("levels.txt"), ["vbias"] + [f"cell{k}" for k in range(1, CELLS + 1)] + ["vtrim"],
                        min_rows=1)
    vbias = float(levels["vbias"][0])
    cells = {k: float(levels[f"cell{k}"][0]) for k in range(1, CELLS + 1)}
    worst_cell, error = measure.level_error(cells, vbias)
    for k in range(1, CELLS + 1):
        _say(f"cell{k}_level_mv", (cells[k] - vbias) * 1e3)
    _say("level_error_mv", error * 1e3)
    _say("level_worst_cell", worst_cell)

    # a readable response that is no delay line (a dead or inverted line) gives no band figures, so each
    # row that needs them has no value in this run; the level figures above still stand for the level rows
    f, (h,) = _ac("line_ac.txt")
    try:
        figures = measure.band_figures(f, h)
    except ValueError as error:
        print(f"no delay figures: {error}", file=sys.stderr)
        return
    _say("delay_ps", figures["delay"] * 1e12)
    _say("rms_error_ps", figures["rms_error"] * 1e12)
    _say("flatness_db", figures["flatness_db"])
    _say("line_gain_db", figures["gain_db"])


def _code_delays():
    """Each cell's delay at 1.75 GHz over its eight codes, printed; returns the tables."""
    delays = np.empty((CELLS, CODES))
    tables = {}
    for cell in range(1, CELLS + 1):
        for code in range(CODES):
            f, (h,) = _ac(f"cell{cell}_d{code}.txt")
            delays[cell - 1, code] = measure.delay_at(f, h)
            tables[(cell, code)] = (f, h)
    for cell in range(1, CELLS + 1):
        _say(f"cell{cell}_delay_d0_ps", delays[cell - 1, 0] * 1e12)
        _say(f"cell{cell}_delay_d7_ps", delays[cell - 1, CODES - 1] * 1e12)
    _say("nonmonotonic_steps", sum(measure.nonmonotonic_steps(delays[c]) for c in range(CELLS)))
    return tables


def codes():
    _trim_code()
    tables = _code_delays()
    peaks = {key: measure.peak_over_center(f, h) for key, (f, h) in tables.items()}
    (peak_cell, peak_code), peak = measure.worst(peaks, max)
    _say("peak_db", peak)
    _say("peak_cell", peak_cell)
    _say("peak_code", peak_code)


def cell():
    _code_delays()


def psrr():
    f_sig, cells_sig = _ac("psrr_signal.txt", [f"c{k}" for k in range(1, CELLS + 1)])
    f_sup, nodes_sup = _ac("psrr_supply.txt", ["x0"] + [f"c{k}" for k in range(1, CELLS + 1)])
    if not np.allclose(f_sig, f_sup):
        raise ValueError("signal and supply sweeps differ")
    for label, f0 in (("10m", 10e6), ("500m", 500e6)):
        k = int(np.argmin(np.abs(f_sup - f0)))
        if abs(f_sup[k] / f0 - 1) > 1e-6:
            raise ValueError(f"no point at {f0:g} Hz")
        for cell in range(1, CELLS + 1):
            own = measure.own_supply_gain(nodes_sup[cell - 1][k], nodes_sup[cell][k], cells_sig[cell - 1][k])
            _say(f"cell{cell}_supply_gain_{label}", float(own))
        _say(f"psrr_{label}_db", float(measure.rejection_db(nodes_sup[-1][k])))


def function():
    settings = table.read(_path("function_settings.txt"), ["freq", "tone_start", "edge", "skip", "stop"], min_rows=1)
    freq, tone_start, edge, skip, stop = (float(settings[k][0]) for k in
                                          ("freq", "tone_start", "edge", "skip", "stop"))
    run = table.read(_path("function_tran.txt"),
                     ["time", "v(in)", "v(out)", "v(xdut.xchain.x0)", "v(xdut.vbias)", "v(xdut.vtrim)"])
    t = run["time"]

    unsettled = []
    error, ok = tone.settled(t, run["v(xdut.xchain.x0)"], run["v(xdut.vbias)"], tone_start, 0.5e-3)
    _say("x0_settle_mv", error * 1e3)
    if not ok:
        unsettled.append(f"x0 is {error * 1e3:.3f} mV from vbias")
    moved = tone.drift(t, run["v(xdut.vtrim)"], tone_start, TRIM_SPAN)
    _say("vtrim_drift_mv", moved * 1e3)
    if abs(moved) > 0.5e-3:
        unsettled.append(f"vtrim moved {moved * 1e3:.3f} mV in the last {TRIM_SPAN * 1e9:.0f} ns")

    result = tone.edge_delay(t, run["v(in)"], run["v(out)"], freq, tone_start, edge, skip, stop)
    f, (h,) = _ac("function_ac.txt")
    ac_delay = measure.band_figures(f, h, f0=freq)["delay"]
    _say("delay_d0_ps", result["before"] * 1e12)
    _say("envelope_delay_ps", result["envelope"] * 1e12)
    _say("ac_delay_ps", ac_delay * 1e12)
    peak, settle = tone.glitch(t, run["v(out)"], freq, edge, stop - GLITCH_FIT, stop, GLITCH_TOLERANCE)
    _say("glitch_peak_mv", peak * 1e3)
    _say("glitch_settle_ns", settle * 1e9)

    if unsettled:
        raise ValueError(", ".join(unsettled) + " when the tone starts")
    if abs(result["after"] - ac_delay) > 5e-12:
        raise ValueError(f"transient delay {result['after'] * 1e12:.1f} ps differs from AC "
                         f"{ac_delay * 1e12:.1f} ps by more than 5 ps")
    _say("delay_ps", result["after"] * 1e12)


# supplies of the supply bench, each with its own table; the change is judged against 1.2 V
SUPPLIES = (1.08, 1.2, 1.32)


def supply():
    delays = {}
    for volts in SUPPLIES:
        f, (h,) = _ac(f"supply_{volts:.2f}.txt")
        delays[volts] = measure.band_figures(f, h)["delay"]
        _say(f"delay_{round(volts * 100):03d}_ps", delays[volts] * 1e12)
    worst_supply, change = measure.supply_change(delays, 1.2)
    _say("change_pct", change)
    _say("worst_supply_v", worst_supply)


def noise():
    line = table.read(_path("noise_line.txt"), ["frequency", "inoise_spectrum"], min_rows=3)
    rppd = table.read(_path("noise_rppd.txt"), ["frequency", "onoise_spectrum"], min_rows=3)
    ohms = float(table.read(_path("noise_rtest.txt"), ["rtest_ohm"], min_rows=1)["rtest_ohm"][0])
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    ratio = measure.thermal_noise_ratio(float(np.median(rppd["onoise_spectrum"])), ohms, float(temp))
    _say("rppd_noise_ratio", ratio)
    if not 0.8 <= ratio <= 1.25:
        raise ValueError(f"rppd gives {ratio:.2f} of its thermal noise, so .noise cannot be trusted")
    vn = float(np.interp(2e9, line["frequency"], line["inoise_spectrum"]))
    if not line["frequency"][0] <= 2e9 <= line["frequency"][-1]:
        raise ValueError("noise sweep misses 2 GHz")
    _say("vn_2g_nv", vn * 1e9)


def loop():
    margin, unity = loop_gain.figures(_path("loop_ac.txt"))
    _say("phase_margin_deg", margin)
    _say("unity_gain_mhz", unity / 1e6)


def reg():
    margin, unity = loop_gain.injection_figures(_path("reg_voltage.txt"), _path("reg_current.txt"))
    _say("phase_margin_deg", margin)
    _say("unity_gain_mhz", unity / 1e6)


# frequency at which romtau_load's input is held to one further cell's
LOAD_FREQUENCY = 1.75e9


def load():
    names = ["frequency", "y_load_re", "y_load_im", "y_cell_re", "y_cell_im"]
    columns = table.read(_path("load_admittance.txt"), names, min_rows=1)
    f = float(columns["frequency"][0])
    if abs(f / LOAD_FREQUENCY - 1) > 1e-6:
        raise ValueError(f"admittance at {f:g} Hz, not {LOAD_FREQUENCY:g} Hz")
    load_farad = measure.input_capacitance(f, complex(columns["y_load_re"][0], columns["y_load_im"][0]))
    cell_farad = measure.input_capacitance(f, complex(columns["y_cell_re"][0], columns["y_cell_im"][0]))
    _say("load_cin_ff", load_farad * 1e15)
    _say("cell_cin_ff", cell_farad * 1e15)
    _say("cin_error_pct", 100 * (load_farad / cell_farad - 1))


BENCHES = {"delay": delay, "codes": codes, "cell": cell, "psrr": psrr, "function": function, "noise": noise,
           "loop": loop, "supply": supply, "reg": reg, "load": load}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m romtau.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return cli.run(BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
