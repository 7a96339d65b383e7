import numpy as np
import pytest

from romtau import tone

FREQ = 1.75e9
START, RAMP, EDGE, SKIP, STOP = 20e-9, 5e-9, 60e-9, 5e-9, 90e-9


def line(tau_before, tau_after, step=2e-12):
    t = np.arange(0, 95e-9, step)
    tau = tau_before + (tau_after - tau_before) * np.clip((t - EDGE) / 1e-9, 0, 1)

    def source(time):
        envelope = 0.5 * (1 - np.cos(np.pi * np.clip((time - START) / RAMP, 0, 1)))
        return 0.02 * envelope * np.sin(2 * np.pi * FREQ * (time - START))

    return t, source(t), source(t - tau)


def test_delay_beyond_half_period_through_the_edge():
    t, vin, vout = line(300e-12, 420e-12)
    result = tone.edge_delay(t, vin, vout, FREQ, START, EDGE, SKIP, STOP)
    assert result["before"] == pytest.approx(300e-12, abs=0.5e-12)
    assert result["after"] == pytest.approx(420e-12, abs=0.5e-12)


def test_delay_of_more_than_a_period():
    t, vin, vout = line(650e-12, 760e-12)
    result = tone.edge_delay(t, vin, vout, FREQ, START, EDGE, SKIP, STOP)
    assert result["after"] == pytest.approx(760e-12, abs=0.5e-12)
    assert result["turns"] == 1


def test_swapped_input_and_output_read_negative():
    t, vin, vout = line(300e-12, 420e-12)
    result = tone.edge_delay(t, vout, vin, FREQ, START, EDGE, SKIP, STOP)
    assert result["after"] == pytest.approx(-420e-12, abs=0.5e-12)


def test_uneven_time_steps():
    t, vin, vout = line(300e-12, 420e-12)
    keep = np.ones(len(t), dtype=bool)
    keep[::3] = False
    result = tone.edge_delay(t[keep], vin[keep], vout[keep], FREQ, START, EDGE, SKIP, STOP)
    assert result["after"] == pytest.approx(420e-12, abs=0.5e-12)


def test_garbled_records_fail():
    t, vin, vout = line(300e-12, 420e-12)
    bad = vout.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        tone.edge_delay(t, vin, bad, FREQ, START, EDGE, SKIP, STOP)
    with pytest.raises(ValueError):
        tone.edge_delay(t, vin, vout[:-1], FREQ, START, EDGE, SKIP, STOP)
    with pytest.raises(ValueError):
        tone.edge_delay(t, vin, vout, FREQ, START, EDGE, SKIP, 200e-9)
    with pytest.raises(ValueError):
        tone.edge_delay(t, vin, vout, FREQ, EDGE, START, SKIP, STOP)


def test_no_tone_fails():
    t, vin, _ = line(300e-12, 420e-12)
    with pytest.raises(ValueError):
        tone.edge_delay(t, vin, np.zeros_like(vin), FREQ, START, EDGE, SKIP, STOP)


def test_settled():
    t = np.linspace(0, 1e-6, 1001)
    node = 0.6 + 1e-3 * np.exp(-t / 40e-9)
    reference = np.full_like(t, 0.6)
    error, ok = tone.settled(t, node, reference, 250e-9, 0.5e-3)
    assert error == pytest.approx(1e-3 * np.exp(-250 / 40), rel=1e-3)
    assert ok
    error, ok = tone.settled(t, node, reference, 20e-9, 0.5e-3)
    assert not ok
    with pytest.raises(ValueError):
        tone.settled(t, node, reference, 2e-6, 0.5e-3)


def kicked(kick, tau, step=2e-12):
    t = np.arange(0, 81e-9, step)
    tone_wave = 0.02 * np.sin(2 * np.pi * FREQ * t) + 0.6
    return t, tone_wave + kick * np.exp(-np.clip(t - EDGE, 0, None) / tau) * (t >= EDGE)


@pytest.mark.parametrize("kick", [30e-3, -30e-3])
def test_glitch_peak_and_settling(kick):
    t, v = kicked(kick, 1e-9)
    peak, settle = tone.glitch(t, v, FREQ, EDGE, 65e-9, 80e-9, 5e-3)
    assert peak == pytest.approx(30e-3, abs=0.5e-3)
    assert settle == pytest.approx(np.log(6) * 1e-9, abs=0.05e-9)


def test_glitch_that_never_settles_fails():
    t, v = kicked(30e-3, 20e-9)
    with pytest.raises(ValueError):
        tone.glitch(t, v, FREQ, EDGE, 65e-9, 80e-9, 5e-3)


def test_glitch_fit_window_before_the_edge_fails():
    t, v = kicked(30e-3, 1e-9)
    with pytest.raises(ValueError):
        tone.glitch(t, v, FREQ, EDGE, 40e-9, 55e-9, 5e-3)


def test_glitch_of_garbled_record_fails():
    t, v = kicked(30e-3, 1e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        tone.glitch(t, v, FREQ, EDGE, 65e-9, 80e-9, 5e-3)


@pytest.mark.parametrize("slope, expected", [(1e-3 / 10e-9, 2e-3), (-1e-3 / 10e-9, -2e-3)])
def test_drift_over_a_window(slope, expected):
    t = np.linspace(0, 100e-9, 1001)
    assert tone.drift(t, 0.2 + slope * t, 80e-9, 20e-9) == pytest.approx(expected, rel=1e-6)


def test_drift_window_outside_the_record_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        tone.drift(t, t, 10e-9, 20e-9)


def test_glitch_ignores_harmonics_of_the_settled_tone():
    t, v = kicked(30e-3, 1e-9)
    v = v + 6e-3 * np.sin(2 * 2 * np.pi * FREQ * t + 0.3) + 2e-3 * np.sin(3 * 2 * np.pi * FREQ * t)
    peak, settle = tone.glitch(t, v, FREQ, EDGE, 65e-9, 80e-9, 5e-3)
    assert peak == pytest.approx(30e-3, abs=0.5e-3)
    assert settle == pytest.approx(np.log(6) * 1e-9, abs=0.05e-9)


def test_delay_step_survives_a_kick_at_the_edge():
    t, vin, vout = line(300e-12, 420e-12)
    # for two periods after the edge the output carries a large tone 0.6 of a
    # period later than the line's, as a bank's charge kick can, which slips a
    # plain unwrap
    burst = (t >= EDGE) & (t < EDGE + 2 / FREQ)
    vout = vout + burst * 0.3 * np.sin(2 * np.pi * FREQ * (t - START - 300e-12 - 0.6 / FREQ))
    result = tone.edge_delay(t, vin, vout, FREQ, START, EDGE, SKIP, STOP)
    assert result["after"] == pytest.approx(420e-12, abs=0.5e-12)
