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
