import os
import subprocess

import numpy as np
import pytest

from romtau import model

W = 2 * np.pi * 1e9
F = np.logspace(7, 10, 301)

# the fit of the second cell at tt, rounded: a, fz, fo, fp (GHz), q for codes 0 to 7
TT_FIT = [
    (1.107, 5.11, 6.82, 5.31, 0.80), (1.108, 4.98, 7.32, 5.16, 0.76),
    (1.108, 4.84, 8.20, 4.92, 0.73), (1.108, 4.76, 8.85, 4.75, 0.72),
    (1.108, 4.65, 9.68, 4.56, 0.71), (1.108, 4.56, 10.39, 4.42, 0.70),
    (1.108, 4.47, 11.08, 4.27, 0.70), (1.108, 4.41, 11.59, 4.18, 0.69),
]


def params(a, fz, fo, fp, q):
    return {"a": a, "wz": fz * W, "wo": fo * W, "wp": fp * W, "q": q}


@pytest.fixture
def params_file(tmp_path):
    model.write_params(tmp_path / model.PARAMS, {code: params(*row) for code, row in enumerate(TT_FIT)})
    return tmp_path / model.PARAMS


def test_fit_recovers_a_known_cell():
    known = params(*TT_FIT[3])
    fitted = model.fit(F, model.equation(known, F))
    for key in ("a", "wz", "wo", "wp", "q"):
        assert fitted[key] == pytest.approx(known[key], rel=1e-4)
    assert fitted["flipped"] == 0


def test_fit_recovers_real_pole_pair():
    known = params(0.9, 3.0, 20.0, 4.0, 0.3)
    fitted = model.fit(F, model.equation(known, F))
    assert fitted["wp"] == pytest.approx(known["wp"], rel=1e-4)
    assert fitted["q"] == pytest.approx(0.3, rel=1e-4)
    assert fitted["wo"] == pytest.approx(known["wo"], rel=1e-4)


def test_fit_keeps_a_left_half_plane_zero():
    known = params(1.0, -6.0, 9.0, 4.0, 0.7)
    assert model.fit(F, model.equation(known, F))["wz"] == pytest.approx(known["wz"], rel=1e-4)


def test_unstable_pole_is_mirrored_and_counted():
    s = 2j * np.pi * F / W
    h = (1 - s / 5) / (1 - s / 8) / (1 + s / (0.7 * 4) + (s / 4) ** 2)
    fitted = model.fit(F, h)
    assert fitted["flipped"] == 1
    assert fitted["wo"] == pytest.approx(8 * W, rel=1e-3)


@pytest.mark.parametrize("h", [
    np.where(F > 1e9, np.nan, 1.0) * model.equation(params(*TT_FIT[0]), F),
    np.zeros(len(F), dtype=complex),
])
def test_garbled_cell_fails(h):
    with pytest.raises(ValueError):
        model.fit(F, h)


def test_band_without_points_fails():
    f = np.linspace(6e9, 10e9, 50)
    with pytest.raises(ValueError):
        model.fit(f, model.equation(params(*TT_FIT[0]), f))


def test_phase_delay_of_a_known_lag():
    assert model.phase_delay(np.exp(-2j * np.pi * 1.75e9 * 110e-12), 1.75e9) == pytest.approx(110e-12, abs=1e-15)
    assert model.phase_delay(np.exp(2j * np.pi * 1.75e9 * 40e-12), 1.75e9) == pytest.approx(-40e-12, abs=1e-15)


def test_response_line():
    text = "VCD info\nresponse 4 1.750000000e+09 -9.0e-01 -9.4e-01\n"
    assert model.parse_response(text, 4, 1.75e9) == pytest.approx(complex(-0.9, -0.94))


@pytest.mark.parametrize("text", [
    "",
    "response 4 1.75e9 -0.9\n",
    "response 4 1.75e9 x -0.9\n",
    "response 1 1.75e9 -0.9 -0.9\n",
    "response 4 2.5e9 -0.9 -0.9\n",
    "response 4 1.75e9 nan 0.1\n",
    "response 4 1.75e9 0.1 0.1\nresponse 4 1.75e9 0.1 0.1\n",
])
def test_garbled_response_fails(text):
    with pytest.raises(ValueError):
        model.parse_response(text, 4, 1.75e9)


def test_params_need_every_code(tmp_path):
    with pytest.raises(ValueError):
        model.write_params(tmp_path / "p", {0: params(*TT_FIT[0])})


def test_model_matches_its_equation_in_icarus(tmp_path, params_file):
    image = model.compile_model(str(tmp_path), 1)
    for code in (0, 7):
        for freq in (1.0e9, 1.75e9, 2.5e9):
            h = model.run_model(str(tmp_path), image, [code], freq)
            expected = model.equation(params(*TT_FIT[code]), freq)
            assert model.phase_delay(h, freq) == pytest.approx(model.phase_delay(expected, freq), abs=0.1e-12)
            assert abs(h) == pytest.approx(abs(expected), rel=2e-3)


def test_chain_adds_cell_delays(tmp_path, params_file):
    image = model.compile_model(str(tmp_path), 4)
    h = model.run_model(str(tmp_path), image, [7, 7, 0, 0], 1.75e9)
    expected = (model.equation(params(*TT_FIT[7]), 1.75e9) * model.equation(params(*TT_FIT[0]), 1.75e9)) ** 2
    assert np.angle(h / expected) == pytest.approx(0, abs=2 * np.pi * 1.75e9 * 0.2e-12)


def test_model_without_params_fails(tmp_path):
    image = model.compile_model(str(tmp_path), 1)
    with pytest.raises(ValueError):
        model.run_model(str(tmp_path), image, [0], 1.75e9)


def test_model_with_unstable_params_fails(tmp_path):
    bad = {code: params(*row) for code, row in enumerate(TT_FIT)}
    bad[5]["wo"] = -bad[5]["wo"]
    model.write_params(tmp_path / model.PARAMS, bad)
    image = model.compile_model(str(tmp_path), 1)
    with pytest.raises(ValueError):
        model.run_model(str(tmp_path), image, [0], 1.75e9)


# the distribution's Icarus 12 (/usr/bin) and the Icarus on PATH must both build and pass the testbench
ICARUS = {"path": ("iverilog", "vvp"), "distribution": ("/usr/bin/iverilog", "/usr/bin/vvp")}


@pytest.mark.parametrize("icarus", sorted(ICARUS))
def test_self_checking_testbench(tmp_path, params_file, icarus):
    compiler, runner = ICARUS[icarus]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sources = [os.path.join(root, "model", name) for name in
               ("romtau_allpass.sv", "romtau_probe.sv", "romtau_allpass_tb.sv")]
    image = str(tmp_path / "tb.vvp")
    subprocess.run([compiler, "-g2012", "-o", image, f'-Promtau_allpass_tb.PARAMS="{params_file}"'] + sources,
                   check=True)
    result = subprocess.run([runner, "-n", image], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "27 checks passed" in result.stdout
