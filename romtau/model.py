"""The all-pass model of one cell: its fit to the transistors and its runs in Icarus.

Run by signoff as the command bench `model`. The line is simulated with all
four cells at each of the eight delay codes, and the second cell (o1 to o2)
is fitted, so that it is driven and loaded by cells of its own kind. The
model's parameters go to romtau_allpass.params in the run folder, and the
model's delay at 1.75 GHz, from Icarus, is held against the transistors'.
"""

import os
import subprocess
import sys

import numpy as np

from romtau import cli, measure, ngspice, table

CODES = 8
FIT_BAND = (0.5e9, 5.0e9)
PARAMS = "romtau_allpass.params"
SOURCES = ["model/romtau_allpass.sv", "model/romtau_probe.sv", "model/romtau_response.sv"]

# the fit works on s in units of 1 GHz (rad/ns) to keep its matrix conditioned
W_UNIT = 2 * np.pi * 1e9

SK_ITERATIONS = 50
SK_TOLERANCE = 1e-9

SWEEP = """foreach code 0 1 2 3 4 5 6 7
  alterparam d1 = $code
  alterparam d2 = $code
  alterparam d3 = $code
  alterparam d4 = $code
  reset
  ac dec 100 10meg 10g
  let h = v(xdut.xchain.o2)/v(xdut.xchain.o1)
  let h_re = real(h)
  let h_im = imag(h)
  wrdata cell_d{$code}.txt h_re h_im
  let line = v(out)/v(in)
  let line_re = real(line)
  let line_im = imag(line)
  wrdata line_d{$code}.txt line_re line_im
  destroy all
end
"""


def simulate(folder, header, netlist):
    """The second cell's transfer at every code: {code: (f, h)}."""
    deck = ngspice.line_deck("romtau model: one cell in the line at every delay code", SWEEP, header, netlist)
    ngspice.run(folder, "model_cell", deck)
    cells = {}
    for code in range(CODES):
        columns = table.read(os.path.join(folder, f"cell_d{code}.txt"), ["frequency", "h_re", "h_im"])
        cells[code] = (columns["frequency"], table.complex_column(columns, "h"))
    return cells


def equation(params, f):
    """a (1 - s/wz) / (1 + s/wo) / (1 + s/(q wp) + s^2/wp^2) at s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f)
    a, wz, wo, wp, q = (params[k] for k in ("a", "wz", "wo", "wp", "q"))
    return a * (1 - s / wz) / (1 + s / wo) / (1 + s / (q * wp) + (s / wp) ** 2)


def fit(f, h, band=FIT_BAND):
    """Parameters of the equation, fitted over band by Sanathanan-Koerner iteration.

    The cell's transfer is taken as (c0 + c1 s) / (1 + b1 s + b2 s^2 + b3 s^3),
    which is linear in its coefficients once the denominator of the last pass
    weights the error. Of the three poles, the real one farthest out is wo and
    the other two are the pair wp, q. Raises ValueError on a fit that does not
    settle or is not finite.
    """
    f, h = measure._vectors(f, h)
    measure._frequencies(f)
    inside = (f >= band[0]) & (f <= band[1])
    if inside.sum() < 10:
        raise ValueError("fewer than ten points in the fit band")
    f, h = f[inside], h[inside]
    s = 2j * np.pi * f / W_UNIT

    weight = np.ones(len(f))
    previous = None
    for _ in range(SK_ITERATIONS):
        columns = np.array([np.ones_like(s), s, -h * s, -h * s ** 2, -h * s ** 3]).T * weight[:, None]
        target = h * weight
        matrix = np.vstack([columns.real, columns.imag])
        coefficients = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)[0]
        if not np.all(np.isfinite(coefficients)):
            raise ValueError("fit coefficients are not finite")
        weight = 1 / np.abs(1 + coefficients[2] * s + coefficients[3] * s ** 2 + coefficients[4] * s ** 3)
        if previous is not None and np.max(np.abs(coefficients - previous)) <= SK_TOLERANCE * np.max(np.abs(coefficients)):
            break
        previous = coefficients
    else:
        raise ValueError(f"fit did not settle in {SK_ITERATIONS} passes")

    b3, b2, b1 = coefficients[4:1:-1]
    if b3 == 0:
        raise ValueError("fit lost its third pole")

    # a pole that the iteration puts in the right half-plane is mirrored into
    # the left, as in vector fitting, so that the model stays stable; the
    # delay gap then shows how far the model is from the cell
    poles = np.roots([b3, b2, b1, 1.0])
    flipped = int(np.sum(poles.real > 0))
    poles = np.where(poles.real > 0, -poles.conj(), poles)
    if np.any(poles.real == 0):
        raise ValueError("fit put a pole on the imaginary axis")
    denominator = np.prod([1 - s / p for p in poles], axis=0)

    # numerator against the final poles
    columns = np.array([1 / denominator, s / denominator]).T
    c0, c1 = np.linalg.lstsq(np.vstack([columns.real, columns.imag]), np.concatenate([h.real, h.imag]),
                             rcond=None)[0]
    if c0 == 0 or c1 == 0 or not (np.isfinite(c0) and np.isfinite(c1)):
        raise ValueError("fit lost its zero")
    poles = poles * W_UNIT

    # a real cubic has one real root at least; rounding may leave it a trace of imaginary part
    real = [p for p in poles if abs(p.imag) <= 1e-6 * abs(p)] or [min(poles, key=lambda p: abs(p.imag))]
    outer = max(real, key=abs).real
    pair = list(poles)
    pair.pop(int(np.argmin(np.abs(poles - outer))))
    wp = float(np.sqrt((pair[0] * pair[1]).real))
    return {
        "a": float(c0),
        "wz": float(-c0 / c1 * W_UNIT),
        "wo": float(-outer),
        "wp": wp,
        "q": float(wp / -(pair[0] + pair[1]).real),
        "flipped": flipped,
    }


def write_params(path, fits):
    """One line a code: code a wz wo wp q, frequencies in rad/s."""
    if sorted(fits) != list(range(CODES)):
        raise ValueError(f"need a fit for each of {CODES} codes")
    with open(path, "w") as handle:
        for code in range(CODES):
            p = fits[code]
            handle.write(f"{code} {p['a']:.9e} {p['wz']:.9e} {p['wo']:.9e} {p['wp']:.9e} {p['q']:.9e}\n")


def compile_model(folder, cells):
    """Builds the response driver for a chain of cells; returns the vvp file."""
    image = os.path.join(folder, f"response{cells}.vvp")
    sources = [os.path.join(os.getcwd(), source) for source in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", image, "-P", f"romtau_response.CELLS={cells}"] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed: {result.stderr.strip()}")
    return image


def parse_response(text, cells, freq):
    """The complex response from the driver's line 'response CELLS FREQ RE IM'."""
    lines = [line.split() for line in text.splitlines() if line.startswith("response ")]
    if len(lines) != 1 or len(lines[0]) != 5:
        raise ValueError("the model printed no single response line")
    try:
        count, printed, re, im = int(lines[0][1]), float(lines[0][2]), float(lines[0][3]), float(lines[0][4])
    except ValueError as error:
        raise ValueError(f"unreadable response line: {' '.join(lines[0])}") from error
    if count != cells or abs(printed - freq) > 1e-6 * freq:
        raise ValueError("response line is for another chain or frequency")
    if not (np.isfinite(re) and np.isfinite(im)) or re == im == 0:
        raise ValueError("response is not finite or is zero")
    return complex(re, im)


def run_model(folder, image, codes, freq):
    """Complex response of the model chain at freq, with the parameters in folder."""
    plusargs = [f"+freq={freq:.9e}"] + [f"+code{k}={code}" for k, code in enumerate(codes)]
    result = subprocess.run(["vvp", "-n", image] + plusargs, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ValueError(f"model run failed: {(result.stdout + result.stderr).strip()}")
    return parse_response(result.stdout, len(codes), freq)


def phase_delay(h, freq):
    """-arg(h) / (2 pi f) on the principal branch, in seconds: one cell lags well under half a period."""
    if not (np.isfinite(h) and h != 0 and freq > 0):
        raise ValueError("response must be finite and nonzero at a positive frequency")
    return -np.angle(h) / (2 * np.pi * freq)


def fitted_model(folder, header, netlist):
    """Simulates the cell, fits every code and writes the parameters: (cells, fits)."""
    cells = simulate(folder, header, netlist)
    fits = {}
    for code in range(CODES):
        try:
            fits[code] = fit(*cells[code])
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from error
    write_params(os.path.join(folder, PARAMS), fits)
    return cells, fits


def main():
    folder, header, netlist = ngspice.environment()
    cells, fits = fitted_model(folder, header, netlist)
    image = compile_model(folder, 1)

    gaps = {}
    for code in range(CODES):
        transistor = measure.delay_at(*cells[code])
        model = phase_delay(run_model(folder, image, [code], measure.F_CENTER), measure.F_CENTER)
        gaps[code] = abs(model - transistor)
        print(f"delay_d{code}_ps = {transistor * 1e12:.4g}")
        print(f"model_delay_d{code}_ps = {model * 1e12:.4g}")
        print(f"pole_pair_d{code}_ghz = {fits[code]['wp'] / (2 * np.pi * 1e9):.4g}")
        print(f"pole_pair_q_d{code} = {fits[code]['q']:.4g}")

    print(f"flipped_poles = {sum(fits[code]['flipped'] for code in range(CODES))}")
    worst_code, gap = measure.worst(gaps, max)
    print(f"delay_error_code = {worst_code}")
    print(f"delay_error_ps = {gap * 1e12:.4g}")


if __name__ == "__main__":
    sys.exit(cli.run(main))
