# ---------------------------------------------------------------------------
# test_signal.py : measurements on synthetic sines, uneven time steps
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from aq import signal
from aq.signal import MeasurementError

F0       = 8.0123e6
DC_I     = 0.75
DC_Q     = 0.90
STOP_S   = 20e-6
WINDOW   = (2e-6, 19e-6)


def uneven_grid(seed, stop=STOP_S, longest=2e-9):
    steps = np.random.default_rng(seed).uniform(0.05 * longest, longest, int(2 * stop / longest) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def sine(t, amplitude, f=F0, phase_deg=0.0, dc=DC_I):
    return dc + amplitude * np.sin(2 * np.pi * f * t + np.radians(phase_deg))


@pytest.fixture(scope="module")
def t():
    return uneven_grid(seed=11)


# ---------------------------------------------------------------------------
# Crossings and frequency
# ---------------------------------------------------------------------------

def test_crossings_rising_and_falling(t):
    v = sine(t, 0.2, phase_deg=30.0)
    period = 1 / F0
    first_rising = (-30.0 / 360 + 1) * period
    rising = signal.crossings(t, v, level=DC_I)
    falling = signal.crossings(t, v, level=DC_I, rising=False)
    assert rising[0] == pytest.approx(first_rising, abs=20e-12)
    assert falling[0] == pytest.approx(first_rising - period / 2, abs=20e-12)
    assert np.diff(rising).mean() == pytest.approx(period, rel=1e-6)


@pytest.mark.parametrize("f", [4e6, 8e6, 8.0123e6, 12e6])
def test_frequency(t, f):
    v = sine(t, 0.15, f=f, phase_deg=17.0)
    assert signal.frequency(t, v, *WINDOW) == pytest.approx(f, rel=1e-5)


def test_frequency_short_window_with_harmonic(t):
    v = sine(t, 0.3) + 0.3 * 0.05 * np.sin(3 * 2 * np.pi * F0 * t + 1.0)
    assert signal.frequency(t, v, 5e-6, 5.5e-6) == pytest.approx(F0, rel=1e-4)


# ---------------------------------------------------------------------------
# Phase
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lead", [90.0, 30.0, -45.0, 135.0, 91.7, -170.0])
def test_phase_both_orders(t, lead):
    i = sine(t, 0.20, phase_deg=lead, dc=DC_I)
    q = sine(t, 0.12, phase_deg=0.0, dc=DC_Q)
    assert signal.phase_lead_deg(t, i, q, *WINDOW) == pytest.approx(lead, abs=0.05)
    assert signal.phase_lead_deg(t, q, i, *WINDOW) == pytest.approx(-lead, abs=0.05)


def test_phase_quadrature_with_harmonics(t):
    i = sine(t, 0.3) + 0.3 * 0.03 * np.sin(3 * 2 * np.pi * F0 * t + 0.7)
    q = sine(t, 0.3, phase_deg=-90.0, dc=DC_Q) + 0.3 * 0.01 * np.sin(2 * 2 * np.pi * F0 * t)
    assert signal.phase_lead_deg(t, i, q, *WINDOW) == pytest.approx(90.0, abs=0.05)
    assert signal.phase_error_deg(t, i, q, *WINDOW) == pytest.approx(0.0, abs=0.05)
    assert signal.phase_error_deg(t, q, i, *WINDOW) == pytest.approx(180.0, abs=0.05)


def test_phase_wraps_at_180(t):
    i = sine(t, 0.2, phase_deg=180.0)
    q = sine(t, 0.2)
    for lead in (signal.phase_lead_deg(t, i, q, *WINDOW), signal.phase_lead_deg(t, q, i, *WINDOW)):
        assert -180.0 < lead <= 180.0
        assert abs(lead) == pytest.approx(180.0, abs=0.05)


def test_phase_rejects_unequal_frequencies(t):
    with pytest.raises(MeasurementError, match="different frequencies"):
        signal.phase_lead_deg(t, sine(t, 0.2), sine(t, 0.2, f=1.1 * F0), *WINDOW)


# ---------------------------------------------------------------------------
# Amplitude
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.1, 0.25, 0.4])
def test_amplitude(t, amplitude):
    v = sine(t, amplitude, phase_deg=40.0)
    assert signal.amplitude(t, v, *WINDOW) == pytest.approx(amplitude, rel=1e-3)


def test_amp_min_both_orders(t):
    i = sine(t, 0.31, dc=DC_I)
    q = sine(t, 0.17, phase_deg=-90.0, dc=DC_Q)
    assert signal.amp_min(t, i, q, *WINDOW) == pytest.approx(0.17, rel=1e-3)
    assert signal.amp_min(t, q, i, *WINDOW) == pytest.approx(0.17, rel=1e-3)


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("third_pct", [2.0, 5.0])
def test_thd_third_harmonic(t, third_pct):
    v = sine(t, 0.3, phase_deg=12.0) + 0.3 * third_pct / 100 * np.sin(3 * 2 * np.pi * F0 * t + 1.1)
    assert signal.thd_pct(t, v, *WINDOW) == pytest.approx(third_pct, abs=0.05)


def test_thd_two_harmonics(t):
    w = 2 * np.pi * F0
    v = sine(t, 0.25) + 0.25 * (0.012 * np.sin(2 * w * t) + 0.016 * np.sin(3 * w * t + 2.0))
    assert signal.thd_pct(t, v, *WINDOW) == pytest.approx(2.0, abs=0.05)


def test_thd_clean_sine(t):
    assert signal.thd_pct(t, sine(t, 0.3), *WINDOW) < 0.05


def test_thd_max_both_orders(t):
    clean = sine(t, 0.3)
    distorted = clean + 0.3 * 0.04 * np.sin(3 * 2 * np.pi * F0 * t)
    assert signal.thd_max(t, clean, distorted, *WINDOW) == pytest.approx(4.0, abs=0.05)
    assert signal.thd_max(t, distorted, clean, *WINDOW) == pytest.approx(4.0, abs=0.05)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

ENABLE_S = 1e-6
TAU_S    = 1.5e-6
FINAL    = 0.3


def startup(t):
    growth = np.where(t < ENABLE_S, 0.0, FINAL * (1 - np.exp(-(t - ENABLE_S) / TAU_S)))
    return DC_I + growth * np.sin(2 * np.pi * F0 * t)


def ring_down(t, tau):
    return DC_I + FINAL * np.exp(-t / tau) * np.sin(2 * np.pi * F0 * t)


def test_envelope_tracks_growth(t):
    mids, amplitudes = signal.envelope(t, startup(t))
    late = mids > ENABLE_S + 0.5e-6
    expected = FINAL * (1 - np.exp(-(mids[late] - ENABLE_S) / TAU_S))
    assert np.allclose(amplitudes[late], expected, rtol=0.03)


def test_t90(t):
    expected = TAU_S * np.log(10)
    measured = signal.t90(t, startup(t), ENABLE_S, (15e-6, 19.5e-6))
    assert measured == pytest.approx(expected, abs=1 / F0)


def test_t90_with_bias_settling(t):
    bias = np.where(t < ENABLE_S, 0.0, DC_I * (1 - np.exp(-(t - ENABLE_S) / 0.3e-6)))
    v = startup(t) - DC_I + bias
    measured = signal.t90(t, v, ENABLE_S, (15e-6, 19.5e-6))
    assert measured == pytest.approx(TAU_S * np.log(10), abs=1 / F0)


def test_settled_accepts_steady_oscillation(t):
    assert signal.settled(t, startup(t), 15e-6, 19.5e-6, 0.25, 2.0)


def test_settled_rejects_growth(t):
    assert not signal.settled(t, startup(t), 2e-6, 6e-6, 0.05, 2.0)


def test_settled_rejects_ring_down(t):
    assert not signal.settled(t, ring_down(t, 20e-6), 10e-6, 19.5e-6, 0.05, 5.0)


def test_settled_rejects_slow_ring_down(t):
    # 4 % drop over the window with a 3 % flat limit
    assert not signal.settled(t, ring_down(t, 240e-6), 10e-6, 19.5e-6, 0.05, 3.0)


def test_settled_rejects_small_oscillation(t):
    assert not signal.settled(t, sine(t, 0.1), 10e-6, 19.5e-6, 0.15, 5.0)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_flat_signal_raises(t):
    flat = np.full_like(t, 0.8)
    for measure in (signal.frequency, signal.amplitude, signal.thd_pct):
        with pytest.raises(MeasurementError, match="flat"):
            measure(t, flat, *WINDOW)
    with pytest.raises(MeasurementError, match="flat"):
        signal.settled(t, flat, *WINDOW, 0.1, 5.0)


def test_no_crossings_raises(t):
    with pytest.raises(MeasurementError, match="no falling crossings"):
        signal.crossings(t, t * 1e4, rising=False)


def test_too_few_cycles_raises(t):
    v = sine(t, 0.2)
    with pytest.raises(MeasurementError, match="whole cycle"):
        signal.frequency(t, v, 5e-6, 5e-6 + 1.5 / F0)
    with pytest.raises(MeasurementError, match="whole cycle"):
        signal.amplitude(t, v, 5e-6, 5e-6 + 1.5 / F0)


def test_window_outside_data_raises(t):
    v = sine(t, 0.2)
    with pytest.raises(MeasurementError, match="outside"):
        signal.frequency(t, v, 10e-6, 25e-6)
    with pytest.raises(MeasurementError, match="empty window"):
        signal.amplitude(t, v, 10e-6, 9e-6)


def test_t90_never_settling_raises(t):
    with pytest.raises(MeasurementError):
        signal.t90(t, np.full_like(t, 0.8), ENABLE_S, (15e-6, 19.5e-6))
