# ---------------------------------------------------------------------------
# test_pnoise.py : loop Q and the phase-noise arithmetic
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from aq import pnoise

F0 = 8.0e6


def grid(f_start=4e6, f_stop=16e6, points=3001):
    return np.linspace(f_start, f_stop, points)


# ---- loop Q ----------------------------------------------------------------

@pytest.mark.parametrize("gain", [1.0, 0.8, 1.3])
def test_two_integrators_give_q_of_one_at_any_gain(gain):
    frequency = grid()
    h = -gain * (F0 / frequency) ** 2
    assert pnoise.loop_q(frequency, h, F0) == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("q_tank", [2.0, 10.0])
def test_resonator_gives_its_own_q(q_tank):
    frequency = grid()
    x = frequency / F0
    h = 1 / (1 + 1j * q_tank * (x - 1 / x))
    assert pnoise.loop_q(frequency, h, F0) == pytest.approx(q_tank, rel=1e-4)


def test_ddta_loop_cut_at_n1():
    """H = -gm (s C2 + G) / (s C1 (s C2 - gm)) with C1 = C2 = C and gm = G = w0 C,
    for which dH/dx = -1 + j at x = w / w0 = 1, so Q = sqrt(2) / 2."""
    frequency = grid()
    s = 1j * frequency / F0
    h = -(s + 1) / (s * (s - 1))
    assert abs(h[np.argmin(abs(frequency - F0))] - 1) < 1e-3
    assert pnoise.loop_q(frequency, h, F0) == pytest.approx(math.sqrt(2) / 2, rel=1e-4)


def test_f0_outside_the_run_fails():
    frequency = grid(1e6, 4e6)
    with pytest.raises(pnoise.PnoiseError, match="outside"):
        pnoise.loop_q(frequency, -(F0 / frequency) ** 2, F0)


def test_natural_frequency_between_grid_points():
    frequency = grid(points=301)
    pole = 2 * np.pi * (0.4e6 + 1j * 8.0123e6)
    h = 1 - 1e-7 * (2j * np.pi * frequency - pole)
    assert pnoise.natural_frequency(frequency, h) == pytest.approx(8.0123e6, rel=1e-9)


def test_natural_frequency_at_the_edge_fails():
    frequency = grid(8.5e6, 16e6)
    h = 1 - 1e-7 * (2j * np.pi * frequency - 2j * np.pi * 8e6)
    with pytest.raises(pnoise.PnoiseError, match="end"):
        pnoise.natural_frequency(frequency, h)


def test_tail_exponent():
    assert pnoise.tail_exponent(8e6, 8e6 * 1.02 ** 0.25, 0.02) == pytest.approx(0.25, rel=1e-12)
    assert pnoise.tail_exponent(8e6, 8e6 * 0.98 ** 0.5, -0.02) == pytest.approx(0.5, rel=1e-12)


# ---- estimate ----------------------------------------------------------------

def parts(**change):
    values = dict(s_carrier=1e-15, s_offset=3e-15, amplitude=0.25, q=0.5, f0=F0, offset=1e5,
                  tail_noise=(40e-12) ** 2, tail=68e-6, exponent=0.25)
    values.update(change)
    return pnoise.estimate(**values)


def test_estimate_by_hand():
    result = parts()
    shaping = (8e6 / (2 * 0.5 * 1e5)) ** 2
    assert shaping == pytest.approx(6400)
    assert result["white"] == pytest.approx(1e-15 / 0.0625 * 6401, rel=1e-12)
    assert result["flicker"] == pytest.approx(2e-15 / 0.0625 * 6400, rel=1e-12)
    assert result["tail"] == pytest.approx((0.25 * 8e6) ** 2 * 1.6e-21 / 68e-6 ** 2 / 2e10, rel=1e-12)
    assert pnoise.dbc(result["white"]) == pytest.approx(-99.896, abs=1e-3)


def test_far_offset_leaves_the_additive_floor():
    result = parts(offset=1e9, s_offset=1e-15)
    assert result["white"] == pytest.approx(1e-15 / 0.0625, rel=1e-6)
    assert result["flicker"] == 0.0


def test_amplitude_and_q_scale_as_squares():
    base = parts()
    assert pnoise.dbc(parts(amplitude=0.5)["white"]) == pytest.approx(pnoise.dbc(base["white"]) - 6.0206, abs=1e-3)
    assert parts(q=1.0)["flicker"] == pytest.approx(base["flicker"] / 4, rel=1e-12)
    assert parts(offset=2e5)["tail"] == pytest.approx(base["tail"] / 4, rel=1e-12)
    assert parts(tail=136e-6)["tail"] == pytest.approx(base["tail"] / 4, rel=1e-12)


def test_flat_noise_has_no_flicker_part():
    assert parts(s_offset=0.5e-15)["flicker"] == 0.0


# ---- operating point -------------------------------------------------------

def operating_point(**change):
    values = {"tail_a": 68e-6, "vcm_v": 1.08, "n1_v": 1.15, "n2_v": 0.98, "w_v": 1.05}
    values.update(change)
    return values


def test_centred_operating_point_passes():
    pnoise.check_operating_point(operating_point())


@pytest.mark.parametrize("change", [{"vcm_v": 0.02}, {"tail_a": 0.0}])
def test_bias_at_zero_fails(change):
    with pytest.raises(pnoise.PnoiseError, match="bias is off"):
        pnoise.check_operating_point(operating_point(**change))


@pytest.mark.parametrize("node, level", [("n2", 1.60), ("n1", 0.40)])
def test_latched_loop_fails(node, level):
    with pytest.raises(pnoise.PnoiseError, match=f"{node} sits"):
        pnoise.check_operating_point(operating_point(**{f"{node}_v": level}))
