# ---------------------------------------------------------------------------
# signal.py : frequency, phase, amplitude, THD and start-up measurements
# ---------------------------------------------------------------------------

import numpy as np


class MeasurementError(Exception):
    pass


FLAT_V           = 1e-6     # peak-to-peak below this is a flat signal
MIN_CYCLES       = 2        # whole cycles needed in a window
JITTER_PERIODS   = 0.25     # crossing scatter that marks a glitch
POINTS_PER_CYCLE = 64       # resampling grid for the spectrum


# ---------------------------------------------------------------------------
# Windows and crossings
# ---------------------------------------------------------------------------

def _arrays(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 3:
        raise MeasurementError(f"need a 1-D time vector of 3 or more points, got {t.shape}")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time vector is not monotonic")
    result = [t]
    for v in signals:
        v = np.asarray(v)
        if np.iscomplexobj(v):
            raise MeasurementError("signal is complex, expected a transient vector")
        v = v.astype(float)
        if not np.all(np.isfinite(v)):
            raise MeasurementError("signal holds NaN or infinite values")
        if v.shape != t.shape:
            raise MeasurementError(f"signal has {v.shape} points, time has {t.shape}")
        result.append(v)
    return result


def window(t, v, t_start, t_stop):
    """Samples of v with t_start <= t <= t_stop."""
    t, v = _arrays(t, v)
    span = t[-1] - t[0]
    if not t_start < t_stop:
        raise MeasurementError(f"empty window {t_start:.4g} to {t_stop:.4g} s")
    if t_start < t[0] - 1e-9 * span or t_stop > t[-1] + 1e-9 * span:
        raise MeasurementError(f"window {t_start:.4g} to {t_stop:.4g} s is outside "
                               f"the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t >= t_start) & (t <= t_stop)
    if inside.sum() < 3:
        raise MeasurementError(f"window {t_start:.4g} to {t_stop:.4g} s holds "
                               f"{inside.sum()} samples")
    return t[inside], v[inside]


def mean(t, v):
    """Time average, so uneven steps carry their own weight."""
    return np.trapezoid(v, t) / (t[-1] - t[0])


def crossings(t, v, level=None, rising=True):
    t, v = _arrays(t, v)
    if np.ptp(v) < FLAT_V:
        raise MeasurementError(f"flat signal ({np.ptp(v):.3g} V peak-to-peak)")
    if level is None:
        level = mean(t, v)

    below = v < level
    if rising:
        edge = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        edge = np.flatnonzero(~below[:-1] & below[1:])
    if len(edge) == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossings "
                               f"of {level:.4g}")

    t0, t1, v0, v1 = t[edge], t[edge + 1], v[edge], v[edge + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _period(t, v, where):
    """Slope of rising crossing time against index, checked for even cycles."""
    edges = crossings(t, v)
    if len(edges) < MIN_CYCLES + 1:
        raise MeasurementError(f"{where}: {max(len(edges) - 1, 0)} whole cycles in "
                               f"the window, need {MIN_CYCLES}")
    index = np.arange(len(edges))
    slope, offset = np.polyfit(index, edges, 1)
    scatter = np.abs(edges - (offset + slope * index)).max()
    if scatter > JITTER_PERIODS * slope:
        raise MeasurementError(f"{where}: crossings are irregular "
                               f"({scatter / slope:.2f} periods off a straight fit)")
    return slope


# ---------------------------------------------------------------------------
# Frequency, phase, amplitude
# ---------------------------------------------------------------------------

def frequency(t, v, t_start, t_stop):
    return float(1.0 / _period(*window(t, v, t_start, t_stop), "frequency"))


def wrap_deg(angle):
    """Wrap to (-180, 180]."""
    return 180.0 - np.mod(180.0 - angle, 360.0)


def phase_lead_deg(t, i, q, t_start, t_stop):
    """Angle by which the fundamental of i leads that of q."""
    t, i, q = _arrays(t, i, q)
    period_i = _period(*window(t, i, t_start, t_stop), "phase, I")
    period_q = _period(*window(t, q, t_start, t_stop), "phase, Q")
    if abs(period_i - period_q) > 0.01 * min(period_i, period_q):
        raise MeasurementError(f"phase: I and Q run at different frequencies "
                               f"({1e-6 / period_i:.4f} and {1e-6 / period_q:.4f} MHz)")

    # Both signals share one period and one grid, so swapping I and Q only flips the sign.
    # Fundamentals are compared rather than crossings, because harmonics move the crossings.
    period = 0.5 * (period_i + period_q)
    periods = _whole_periods(t_start, t_stop, period)
    fundamental_i = _spectrum(t, i, t_start, period, periods, 1)[0]
    fundamental_q = _spectrum(t, q, t_start, period, periods, 1)[0]
    return float(wrap_deg(np.degrees(np.angle(fundamental_i / fundamental_q))))


def phase_error_deg(t, i, q, t_start, t_stop):
    """Distance from quadrature with I leading Q."""
    return abs(float(wrap_deg(phase_lead_deg(t, i, q, t_start, t_stop) - 90.0)))


def _peak(t, v, k):
    """Vertex of the parabola through samples k-1, k, k+1."""
    if k == 0 or k == len(v) - 1:
        return v[k]
    left, right = t[k - 1] - t[k], t[k + 1] - t[k]
    if left == 0 or right == 0:
        return v[k]
    slope_left = (v[k - 1] - v[k]) / left
    slope_right = (v[k + 1] - v[k]) / right
    a = (slope_right - slope_left) / (right - left)
    b = slope_left - a * left
    if a >= 0:
        return v[k]
    return max(v[k], v[k] - b * b / (4 * a))


def envelope(t, v, level=None):
    """Half peak-to-peak of every cycle between rising crossings, at mid-cycle."""
    t, v = _arrays(t, v)
    edges = crossings(t, v, level)
    if len(edges) < 2:
        raise MeasurementError("envelope: no whole cycle")
    slots = np.searchsorted(t, edges)
    mids, amplitudes = [], []
    for start, stop, first, last in zip(edges[:-1], edges[1:], slots[:-1], slots[1:]):
        if last - first < 2:
            continue
        top = first + np.argmax(v[first:last])
        bottom = first + np.argmin(v[first:last])
        high = _peak(t, v, top)
        low = -_peak(t, -v, bottom)
        mids.append(0.5 * (start + stop))
        amplitudes.append(0.5 * (high - low))
    if not mids:
        raise MeasurementError("envelope: cycles are too short for the time step")
    return np.array(mids), np.array(amplitudes)


def _window_envelope(t, v, t_start, t_stop, where):
    mids, amplitudes = envelope(*window(t, v, t_start, t_stop))
    if len(mids) < MIN_CYCLES:
        raise MeasurementError(f"{where}: {len(mids)} whole cycles in the window, "
                               f"need {MIN_CYCLES}")
    return mids, amplitudes


def amplitude(t, v, t_start, t_stop):
    return float(_window_envelope(t, v, t_start, t_stop, "amplitude")[1].mean())


def amp_min(t, i, q, t_start, t_stop):
    return min(amplitude(t, i, t_start, t_stop), amplitude(t, q, t_start, t_stop))


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def _whole_periods(t_start, t_stop, period):
    periods = int(np.floor((t_stop - t_start) / period * (1 + 1e-9)))
    if periods < MIN_CYCLES:
        raise MeasurementError(f"{periods} whole periods in the window, need {MIN_CYCLES}")
    return periods


def _spectrum(t, v, t_begin, period, periods, count):
    """Complex peak amplitudes of harmonics 1..count, resampled over whole periods."""
    per_cycle = max(POINTS_PER_CYCLE, 4 * (count + 1))
    size = periods * per_cycle
    grid = t_begin + np.arange(size) * (periods * period) / size
    spectrum = np.fft.rfft(np.interp(grid, t, v)) * 2.0 / size
    return spectrum[periods * np.arange(1, count + 1)]


def harmonic_levels(t, v, t_start, t_stop, count=9):
    """Peak amplitudes of harmonics 1..count."""
    t, v = window(t, v, t_start, t_stop)
    period = 1.0 / frequency(t, v, t[0], t[-1])
    periods = _whole_periods(t[0], t[-1], period)
    return np.abs(_spectrum(t, v, t[0], period, periods, count))


def thd_pct(t, v, t_start, t_stop, harmonics=9):
    levels = harmonic_levels(t, v, t_start, t_stop, harmonics)
    return float(100.0 * np.sqrt(np.sum(levels[1:] ** 2)) / levels[0])


def thd_max(t, i, q, t_start, t_stop, harmonics=9):
    return max(thd_pct(t, i, t_start, t_stop, harmonics),
               thd_pct(t, q, t_start, t_stop, harmonics))


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def settled(t, v, t_start, t_stop, min_amplitude, flat_pct):
    mids, amplitudes = _window_envelope(t, v, t_start, t_stop, "settled")
    if amplitudes.min() < min_amplitude:
        return False
    if abs(amplitudes[-1] - amplitudes[0]) > 0.01 * flat_pct * amplitudes[0]:
        return False

    # A ring-down can hide in single-cycle scatter, so the fitted trend is held too.
    slope = np.polyfit(mids - mids[0], amplitudes, 1)[0]
    drift = slope * (mids[-1] - mids[0])
    return bool(abs(drift) <= 0.01 * flat_pct * amplitudes.mean())


def t90(t, v, t_enable, final_window):
    """Seconds from t_enable until the envelope reaches 90 % of its final value and stays."""
    t, v = _arrays(t, v)
    final_start, final_stop = final_window
    final = amplitude(t, v, final_start, final_stop)
    final_level = mean(*window(t, v, final_start, final_stop))
    if not t[0] <= t_enable < final_start:
        raise MeasurementError(f"t90: enable at {t_enable:.4g} s is not inside the data "
                               f"ahead of the final window")

    # Cycles are cut at the settled DC level because the bias may still move after enable.
    mids, amplitudes = envelope(t, v, final_level)
    after = mids > t_enable
    mids, amplitudes = mids[after], amplitudes[after]
    target = 0.9 * final
    low = np.flatnonzero(amplitudes < target)
    if len(low) == 0:
        return float(mids[0] - t_enable)
    last = low[-1]
    if last == len(amplitudes) - 1:
        raise MeasurementError(f"t90: envelope ends below 90 % of {final:.4g}")

    # crossing of the 90 % line between the last low cycle and the next
    m0, m1 = mids[last], mids[last + 1]
    a0, a1 = amplitudes[last], amplitudes[last + 1]
    return float(m0 + (target - a0) * (m1 - m0) / (a1 - a0) - t_enable)
