import numpy as np
import pytest

from romtau import beam

LINEAR = [100e-12 + k * 2.5e-12 for k in range(8)]


def ideal(delays, freq):
    return [np.exp(-2j * np.pi * freq * tau) for tau in delays]


def test_widest_steer_of_a_known_range():
    angle, span = beam.widest(LINEAR)
    assert span == pytest.approx(70e-12)
    assert angle == pytest.approx(np.degrees(np.arcsin(70 / 600)), abs=1e-9)


@pytest.mark.parametrize("delays", [
    LINEAR[::-1],
    LINEAR[:7],
    LINEAR[:7] + [np.nan],
    [100e-12 + k * 30e-12 for k in range(8)],
])
def test_widest_steer_of_unusable_delays_fails(delays):
    with pytest.raises(ValueError):
        beam.widest(delays)


def test_codes_round_to_the_nearest_delay_and_spread_evenly():
    assert beam.line_codes(LINEAR, 4 * 100e-12 + 13 * 2.5e-12) == (4, 3, 3, 3)
    assert beam.line_codes(LINEAR, 4 * 100e-12 + 13.4 * 2.5e-12) == (4, 3, 3, 3)
    assert beam.line_codes(LINEAR, 4 * 100e-12 + 13.6 * 2.5e-12) == (4, 4, 3, 3)
    assert beam.line_codes(LINEAR, 0.0) == (0, 0, 0, 0)
    assert beam.line_codes(LINEAR, 1.0) == (7, 7, 7, 7)


def test_targets_put_the_longest_delay_on_channel_zero():
    angle, span = beam.widest(LINEAR)
    lines = beam.targets(LINEAR, angle)
    assert lines[0] == pytest.approx(4 * LINEAR[7])
    assert lines[3] == pytest.approx(4 * LINEAR[0])
    assert np.diff(lines) == pytest.approx([-span / 3] * 3)


def test_targets_of_a_smaller_steer():
    lines = beam.targets(LINEAR, 3.0)
    step = 200e-12 * np.sin(np.radians(3.0))
    assert lines[3] == pytest.approx(4 * LINEAR[0])
    assert lines[0] - lines[3] == pytest.approx(3 * step)


def test_steer_beyond_the_range_fails():
    angle, span = beam.widest(LINEAR)
    with pytest.raises(ValueError):
        beam.targets(LINEAR, angle + 0.1)


@pytest.mark.parametrize("freq", [1.0e9, 1.75e9, 2.5e9])
def test_true_time_delays_peak_at_the_steer(freq):
    theta = 6.0
    step = beam.SPACING * np.sin(np.radians(theta))
    delays = [400e-12 + (3 - n) * step for n in range(4)]
    assert beam.peak_angle(ideal(delays, freq), freq) == pytest.approx(theta, abs=0.005)


def test_reversed_delays_steer_the_other_way():
    step = beam.SPACING * np.sin(np.radians(6.0))
    delays = [400e-12 + n * step for n in range(4)]
    assert beam.peak_angle(ideal(delays, 2.5e9), 2.5e9) == pytest.approx(-6.0, abs=0.005)


def test_broadside_without_steer():
    assert beam.peak_angle(ideal([400e-12] * 4, 1.75e9), 1.75e9) == pytest.approx(0.0, abs=0.005)


def test_worst_peak_error_in_both_orders():
    peaks = {1.0e9: 3.2, 1.75e9: 3.5, 2.5e9: 4.1}
    assert beam.peak_error(peaks, 3.5) == (2.5e9, pytest.approx(0.6))
    assert beam.peak_error(dict(reversed(list(peaks.items()))), 3.5) == (2.5e9, pytest.approx(0.6))
    assert beam.peak_error({1.0e9: 2.7, 2.5e9: 3.6}, 3.5) == (1.0e9, pytest.approx(0.8))


@pytest.mark.parametrize("responses", [[1, 1, 1], [1, 1, np.nan, 1]])
def test_garbled_channels_fail(responses):
    with pytest.raises(ValueError):
        beam.peak_angle(responses, 1.75e9)
