# ---------------------------------------------------------------------------
# test_balance.py : harmonic balance solver and deck
# ---------------------------------------------------------------------------

import concurrent.futures

import numpy
import pytest

from aq import balance

SIZE = len(balance.NAMES)


class FakeBench(balance.Bench):
    """Residuals of a mildly nonlinear map with a known root, in place of
    ngspice. As in the bench, f and the n1 swing act mostly on the n1
    fundamental rows, and n1's DC level on the DC row."""

    def __init__(self, root, coupling=0.2, gain=1.0):
        rng = numpy.random.default_rng(7)
        self.root = root
        order = list(range(SIZE))
        order[0], order[1] = 1, 0
        self.matrix = numpy.eye(SIZE)[order] * 40 + coupling * rng.standard_normal((SIZE, SIZE))
        self.gain = gain
        self.sessions = [None, None]
        self.pool = concurrent.futures.ThreadPoolExecutor(2)
        self.runs = 0

    def evaluate(self, x, session=None):
        self.runs += 1
        error = x - self.root
        return self.gain * (self.matrix @ error + 5 * error ** 2), {"v(iout)": (1.0, 0.2), "v(qout)": (1.0, 0.2)}

    def close(self):
        self.pool.shutdown()


def test_unknowns_hold_every_harmonic_of_both_nodes():
    assert SIZE == 6 + 4 * len(balance.HARMONICS)
    assert balance.NAMES[:3] == ["f", "v1", "a1"]
    assert "s1" not in balance.NAMES


def test_waves_name_each_source_once():
    first, second = balance.wave(1), balance.wave(2)
    assert first.count("v(pa1)") == 1 and "v(pc2)" not in first
    assert second.count("v(pc2)") == 1 and second.count("v(ps2)") == 1
    for k in balance.HARMONICS:
        assert f"v(pc1h{k})" in first and f"v(ps2h{k})" in second


def test_start_scales_with_the_unit_current():
    low, high = balance.start_point(0.5), balance.start_point(2.0)
    assert high[balance.F] / low[balance.F] == pytest.approx(4.0)
    assert low[balance.A1] == high[balance.A1] > 0


def test_solver_finds_the_root():
    root = balance.start_point(1.0) * 1.03 + 0.001
    bench = FakeBench(root)
    x, _, _ = balance.solve(bench, balance.start_point(1.0))
    bench.close()
    assert abs(bench.evaluate(x)[0]).max() < balance.TOLERANCE_UA
    assert x[balance.F] == pytest.approx(root[balance.F], rel=1e-3)


def test_solver_stops_when_it_cannot_balance():
    bench = FakeBench(balance.start_point(1.0) + 50.0, gain=1e3)
    with pytest.raises(balance.BalanceError):
        balance.solve(bench, balance.start_point(1.0))
    bench.close()


def test_chain_starts_again_from_the_closest_point(monkeypatch):
    bench = FakeBench(balance.start_point(1.0) * 1.02)
    bench.set_code = lambda code: None
    calls = []
    real_solve = balance.solve

    def first_fails(bench, x, jacobian=None, log=None):
        calls.append(jacobian is None)
        if len(calls) == 1:
            raise balance.BalanceError("no balance", best=x)
        return real_solve(bench, x, jacobian, log)

    monkeypatch.setattr(balance, "solve", first_fails)
    results = balance.chain(bench, (0,), 1.0, 28.0)
    bench.close()
    assert calls == [True, True]
    assert results[0]["f"] == pytest.approx(bench.root[balance.F] * 1e6, rel=1e-3)
