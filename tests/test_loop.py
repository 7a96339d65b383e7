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


def injections(amplifier, source, load):
    """Voltage and current ratios at the output of an amplifier -A with output impedance source
    driving a load impedance that it senses; its return ratio is A load / (load + source)."""
    voltage = amplifier + source / load
    current = (amplifier + 1) * load / source
    return voltage, current


def test_double_injection_recovers_a_loaded_loop():
    # a stiff source on a light load and a soft source on a heavy one give the same return ratio
    truth = two_pole(1e4, 400, 8e6)
    for source, load in ((1.0, 1e3), (1e3, 1.0)):
        amplifier = truth * (load + source) / load
        voltage, current = injections(amplifier, source, load)
        assert np.allclose(loop.double_injection(voltage, current), truth)
        margin, unity = loop.margin(FREQUENCY, loop.double_injection(voltage, current))
        assert margin == pytest.approx(65.5, abs=0.3)
        assert unity == pytest.approx(3.641e6, rel=2e-3)


def test_double_injection_differs_from_either_ratio_alone():
    truth = two_pole(1e4, 400, 8e6)
    amplifier = truth * 2
    voltage, current = injections(amplifier, 1.0, 1.0)
    assert not np.allclose(voltage, truth)
    assert not np.allclose(current, truth)
    assert np.allclose(loop.double_injection(voltage, current), truth)
    # the two injections swapped give the same loop, because the combination is symmetric
    assert np.allclose(loop.double_injection(current, voltage), truth)


def test_double_injection_of_a_positive_loop_fails_the_margin():
    voltage, current = injections(-two_pole(1e4, 400, 8e6) * 2, 1.0, 1.0)
    with pytest.raises(ValueError):
        loop.margin(FREQUENCY, loop.double_injection(voltage, current))


def write_injection(path, f, ratio, name):
    lines = [f"frequency {name}_re {name}_im"] + [f"{x:.10e} {y.real:.10e} {y.imag:.10e}" for x, y in zip(f, ratio)]
    path.write_text("\n".join(lines) + "\n")


def test_injection_files(tmp_path):
    voltage, current = injections(two_pole(1e4, 400, 8e6) * 2, 1.0, 1.0)
    write_injection(tmp_path / "v.txt", FREQUENCY, voltage, "tv")
    write_injection(tmp_path / "i.txt", FREQUENCY, current, "ti")
    margin, unity = loop.injection_figures(str(tmp_path / "v.txt"), str(tmp_path / "i.txt"))
    assert margin == pytest.approx(65.5, abs=0.3)
    assert unity == pytest.approx(3.641e6, rel=2e-3)


def test_injection_files_that_differ_or_are_missing_fail(tmp_path):
    voltage, current = injections(two_pole(1e4, 400, 8e6) * 2, 1.0, 1.0)
    write_injection(tmp_path / "v.txt", FREQUENCY, voltage, "tv")
    write_injection(tmp_path / "i.txt", FREQUENCY[:-1], current[:-1], "ti")
    with pytest.raises(ValueError):
        loop.injection_figures(str(tmp_path / "v.txt"), str(tmp_path / "i.txt"))
    with pytest.raises(ValueError):
        loop.injection_figures(str(tmp_path / "v.txt"), str(tmp_path / "none.txt"))
    write_injection(tmp_path / "i.txt", FREQUENCY, current, "tv")
    with pytest.raises(ValueError):
        loop.injection_figures(str(tmp_path / "v.txt"), str(tmp_path / "i.txt"))
