# ---------------------------------------------------------------------------
# test_model.py : fit of the model's frequency law
# ---------------------------------------------------------------------------

import math

import pytest

from aq import model


def points_for(law, lsb_ua, base_lsb):
    points = {}
    for code in model.FIT_CODES:
        points[code] = {"f": law(lsb_ua * (base_lsb + code)), "amp_i": 0.24, "amp_q": 0.21,
                        "dc_i": 1.01, "dc_q": 0.99}
    return points


@pytest.mark.parametrize("exponent", [0.25, 0.458, 0.5])
def test_power_law_is_recovered(exponent):
    law = lambda tail_ua: 1.1e6 * tail_ua ** exponent
    params = model.parameters(0.98, 32.0, points_for(law, 0.98, 32.0), 1.2e-6)
    assert params["LAW_A"] == pytest.approx(exponent, rel=1e-9)
    assert params["LAW_B"] == pytest.approx(0.0, abs=1e-9)
    assert params["LAW_C"] == pytest.approx(0.0, abs=1e-9)


def test_bent_law_meets_every_fitted_code():
    law = lambda tail_ua: 2e5 * math.exp(0.6 * math.log(tail_ua) - 0.03 * math.log(tail_ua) ** 2)
    params = model.parameters(1.0, 32.0, points_for(law, 1.0, 32.0), 1.2e-6)
    for code in model.FIT_CODES:
        x = math.log((32 + code) / 32)
        f = params["F_REF_HZ"] * math.exp(params["LAW_A"] * x + params["LAW_B"] * x * x
                                          + params["LAW_C"] * x ** 3)
        assert f == pytest.approx(law(32 + code), rel=1e-9)


def test_levels_come_from_the_balance_at_code_64():
    points = points_for(lambda tail_ua: 1e6 * math.sqrt(tail_ua), 1.0, 32.0)
    points[64].update(amp_i=0.30, amp_q=0.20)
    params = model.parameters(1.0, 32.0, points, 2.5e-6)
    assert (params["AMP_I_V"], params["AMP_Q_V"]) == (0.30, 0.20)
    assert params["T90_NS"] == pytest.approx(2500.0)


def test_law_needs_no_compared_code():
    points = points_for(lambda tail_ua: 1e6 * tail_ua ** 0.47, 1.0, 28.0)
    assert not set(points) & set(model.COMPARED_CODES)
    assert model.parameters(1.0, 28.0, points, 1e-6)["LAW_A"] == pytest.approx(0.47)


def test_cubic_law_is_recovered():
    law = lambda tail_ua: 3e5 * math.exp(0.55 * math.log(tail_ua / 28) - 0.04
                                         * math.log(tail_ua / 28) ** 2
                                         + 0.01 * math.log(tail_ua / 28) ** 3) * 28 ** 0.55
    params = model.parameters(1.0, 28.0, points_for(law, 1.0, 28.0), 1.2e-6)
    assert (params["LAW_A"], params["LAW_B"], params["LAW_C"]) == pytest.approx((0.55, -0.04, 0.01))


def test_compared_codes_set_nothing():
    assert not set(model.FIT_CODES) & set(model.COMPARED_CODES)
    assert model.START_CODE not in model.COMPARED_CODES
    assert len(model.COMPARED_CODES) >= 6


# ---- the testbench around the model, in Icarus ----

PARAMS = {"I_LSB_UA": 0.976, "BASE_LSB": 28.0, "I_REF_UA": 27.33, "F_REF_HZ": 5.24e6,
          "LAW_A": 0.47, "LAW_B": 0.0, "LAW_C": 0.0, "AMP_I_V": 0.25, "AMP_Q_V": 0.26,
          "DC_I_V": 0.9, "DC_Q_V": 0.9, "T90_NS": 1500.0}


def test_testbench_reads_every_code(tmp_path):
    found = model.run_model(tmp_path, PARAMS)
    assert sorted(found) == sorted(model.CODES)
    assert found[0] == pytest.approx(5.24e6, rel=1e-3)


def test_testbench_stops_on_a_frequency_out_of_band(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, {**PARAMS, "F_REF_HZ": 40e6})
    assert "outside" in (tmp_path / "model_icarus.log").read_text()


def test_testbench_stops_on_an_unknown_output(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, {**PARAMS, "I_REF_UA": 0.0})
    assert "unknown output" in (tmp_path / "model_icarus.log").read_text()
