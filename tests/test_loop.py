import math

import numpy as np
import pytest

from romtau import loop

FREQUENCY = np.logspace(0, 9, 901)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def write(path, f, t):
    lines = ["frequency loop_re loop_im"] + [f"{x:.10e} {y.real:.10e} {y.imag:.10e}" for x, y in zip(f, t)]
    path.write_text("\n".join(lines) + "\n")


def test_one_pole():
    margin, unity = loop.margin(FREQUENCY, two_pole(1e4, 400, 1e15))
    assert unity == pytest.approx(4e6, rel=2e-3)
    assert margin == pytest.approx(90, abs=0.2)


def test_two_pole():
    # above the first pole the loop is 4 MHz / jf over a second pole at 8 MHz
    crossing = 8e6 * math.sqrt((math.sqrt(1 + 4 * (4e6 / 8e6) ** 2) - 1) / 2)
    margin, unity = loop.margin(FREQUENCY, two_pole(1e4, 400, 8e6))
    assert unity == pytest.approx(crossing, rel=2e-3)
    assert unity == pytest.approx(3.641e6, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / 8e6)), abs=0.3)
    assert margin == pytest.approx(65.5, abs=0.3)


def test_sign_slip_fails():
    with pytest.raises(ValueError):
        loop.margin(FREQUENCY, -two_pole(1e4, 400, 8e6))


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.margin(FREQUENCY, two_pole(0.5, 400, 8e6))
    with pytest.raises(ValueError):
        loop.margin(FREQUENCY[:300], two_pole(1e4, 400, 8e6)[:300])


def test_garbled_data_fails():
    t = two_pole(1e4, 400, 8e6)
    with pytest.raises(ValueError):
        loop.margin(FREQUENCY[::-1], t)
    with pytest.raises(ValueError):
        loop.margin(FREQUENCY, t[:-1])
    spoiled = t.copy()
    spoiled[10] = np.nan
    with pytest.raises(ValueError):
        loop.margin(FREQUENCY, spoiled)


def test_file(tmp_path):
    path = tmp_path / "loop_ac.txt"
    write(path, FREQUENCY, two_pole(1e4, 400, 8e6))
    margin, unity = loop.figures(str(path))
    assert unity == pytest.approx(3.641e6, rel=2e-3)
    assert margin == pytest.approx(65.5, abs=0.3)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop_ac.txt"
    write(path, FREQUENCY, two_pole(1e4, 400, 8e6))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        loop.figures(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.figures(str(tmp_path / "no_such_file.txt"))
