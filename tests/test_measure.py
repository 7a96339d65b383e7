import numpy as np
import pytest

from romtau import measure

F = np.logspace(7, np.log10(3e9), 400)


def delayed(f, tau):
    return np.exp(-2j * np.pi * f * tau)


def test_delay_beyond_half_period_is_not_folded():
    tau = measure.true_delay(F, delayed(F, 312e-12))
    assert np.interp(1.75e9, F, tau) == pytest.approx(312e-12, abs=0.1e-12)


def test_delay_sign():
    tau = measure.true_delay(F, delayed(F, -312e-12))
    assert np.interp(1.75e9, F, tau) == pytest.approx(-312e-12, abs=0.1e-12)


def test_delay_sweep_starting_too_high_fails():
    f = np.linspace(1e9, 3e9, 50)
    with pytest.raises(ValueError):
        measure.true_delay(f, delayed(f, 312e-12))


@pytest.mark.parametrize("f, h", [
    (F, np.where(F > 1e9, np.nan, 1.0) * delayed(F, 1e-10)),
    (F[:-1], delayed(F, 1e-10)),
    (F[::-1], delayed(F[::-1], 1e-10)),
    (F, np.zeros_like(F, dtype=complex)),
])
def test_delay_garbled_input_fails(f, h):
    with pytest.raises(ValueError):
        measure.true_delay(f, h)


def band_case():
    low = np.logspace(7, 9, 50, endpoint=False)
    band = np.linspace(1e9, 2.5e9, 151)
    high = np.logspace(np.log10(2.6e9), 10, 30)
    f = np.concatenate([low, band, high])
    tau = 400e-12 + 5e-12 * np.sign(f - 1.75e9)
    gain_db = np.clip((f - 1.75e9) / 0.75e9, -1, 1)
    return f, 10 ** (gain_db / 20) * delayed(f, tau)


def test_band_figures():
    f, h = band_case()
    figures = measure.band_figures(f, h)
    assert figures["delay"] == pytest.approx(400e-12, abs=0.01e-12)
    assert figures["rms_error"] == pytest.approx(5e-12 * np.sqrt(150 / 151), rel=1e-3)
    assert figures["flatness_db"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-6)


def test_band_figures_need_points_in_band():
    f = np.logspace(7, 10, 20)
    with pytest.raises(ValueError):
        measure.band_figures(f, delayed(f, 1e-10))


def bump(f, height_db, where=5e9):
    return 10 ** (height_db * np.exp(-((f - where) / 1e9) ** 2) / 20) * delayed(f, 1e-10)


def test_single_cell_peak():
    f = np.logspace(7, 10, 600)
    assert measure.peak_over_center(f, bump(f, 0.8)) == pytest.approx(0.8, abs=0.01)


def test_line_of_four_cells_reads_four_times_the_cell_peak():
    f = np.logspace(7, 10, 600)
    assert measure.peak_over_center(f, bump(f, 0.8) ** 4) == pytest.approx(3.2, abs=0.04)


def test_peak_needs_sweep_to_ten_gigahertz():
    f = np.logspace(7, 9.5, 200)
    with pytest.raises(ValueError):
        measure.peak_over_center(f, bump(f, 0.8))


def test_nonmonotonic_steps():
    assert measure.nonmonotonic_steps([1, 2, 3, 3, 5, 4, 6, 7]) == 2
    assert measure.nonmonotonic_steps([7, 6, 5, 4, 3, 2, 1, 0]) == 7
    assert measure.nonmonotonic_steps(np.arange(8.0)) == 0


def test_nonmonotonic_steps_garbled():
    with pytest.raises(ValueError):
        measure.nonmonotonic_steps([1.0, np.nan, 2.0])
    with pytest.raises(ValueError):
        measure.nonmonotonic_steps([1.0])


def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 3.0}, max) == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, max) == ("b", 3.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, min) == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, min) == ("a", 1.0)


def test_worst_garbled():
    with pytest.raises(ValueError):
        measure.worst({}, max)
    with pytest.raises(ValueError):
        measure.worst({"a": float("nan"), "b": float("nan")}, max)


def test_rejection():
    assert measure.rejection_db(0.1) == pytest.approx(20.0)
    assert measure.rejection_db(-0.1j) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        measure.rejection_db(0.0)


def test_own_supply_gain_takes_out_the_upstream_share():
    assert measure.own_supply_gain(0.1, 0.15, 1.0) == pytest.approx(0.05)
    assert measure.own_supply_gain(0.1, 0.15, -1.0) == pytest.approx(0.25)
    assert measure.own_supply_gain(0.15, 0.1, 1.0) == pytest.approx(0.05)


def test_thermal_noise_ratio():
    ohms, celsius = 2600.0, 85.0
    density = np.sqrt(4 * measure.BOLTZMANN * (celsius + 273.15) * ohms)
    assert measure.thermal_noise_ratio(density, ohms, celsius) == pytest.approx(1.0)
    assert measure.thermal_noise_ratio(2 * density, ohms, celsius) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        measure.thermal_noise_ratio(density, 0.0, celsius)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_level_error_picks_the_farthest_cell(order):
    levels = {1: 0.700, 2: 0.660, 3: 0.690}
    name, error = measure.level_error({k: levels[k] for k in order}, 0.680)
    assert name == 2
    assert error == pytest.approx(0.020, abs=1e-9)


@pytest.mark.parametrize("levels", [{}, {1: float("nan"), 2: 0.6}])
def test_level_error_of_missing_or_garbled_levels_fails(levels):
    with pytest.raises(ValueError):
        measure.level_error(levels, 0.6)


def test_delay_at_reads_the_true_delay_at_the_sweep_end():
    f = np.logspace(7, np.log10(1.75e9), 60)
    assert measure.delay_at(f, delayed(f, 105e-12)) == pytest.approx(105e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        measure.delay_at(f, delayed(f, 105e-12), f0=2e9)


@pytest.mark.parametrize("order", [(1.08, 1.2, 1.32), (1.32, 1.2, 1.08)])
def test_supply_change_picks_the_largest_change(order):
    delays = {1.08: 420e-12, 1.2: 400e-12, 1.32: 390e-12}
    supply, change = measure.supply_change({v: delays[v] for v in order}, 1.2)
    assert supply == 1.08
    assert change == pytest.approx(5.0)
    delays[1.32] = 430e-12
    supply, change = measure.supply_change({v: delays[v] for v in order}, 1.2)
    assert supply == 1.32
    assert change == pytest.approx(7.5)


def test_supply_change_is_against_the_reference_not_the_spread():
    # a spread of 20 ps about a 400 ps reference is 2.5 %, not 5 %
    supply, change = measure.supply_change({1.08: 390e-12, 1.2: 400e-12, 1.32: 410e-12}, 1.2)
    assert change == pytest.approx(2.5)


@pytest.mark.parametrize("delays", [
    {1.08: 400e-12, 1.32: 410e-12},
    {1.08: 400e-12, 1.2: 0.0, 1.32: 410e-12},
    {1.08: np.nan, 1.2: 400e-12, 1.32: 410e-12},
])
def test_supply_change_of_missing_or_garbled_delays_fails(delays):
    with pytest.raises(ValueError):
        measure.supply_change(delays, 1.2)


def test_input_capacitance_of_a_known_admittance():
    w = 2 * np.pi * 1.75e9
    admittance = 0.2e-3 + 1j * w * 95e-15
    assert measure.input_capacitance(1.75e9, admittance) == pytest.approx(95e-15, rel=1e-9)
    assert measure.input_capacitance(3.5e9, admittance) == pytest.approx(47.5e-15, rel=1e-9)


def test_input_capacitance_of_an_inductive_or_broken_input_fails():
    with pytest.raises(ValueError):
        measure.input_capacitance(1.75e9, 0.2e-3 - 1j * 1e-3)
    with pytest.raises(ValueError):
        measure.input_capacitance(1.75e9, complex(np.nan, 1e-3))
    with pytest.raises(ValueError):
        measure.input_capacitance(0.0, 1j * 1e-3)
