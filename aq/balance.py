# ---------------------------------------------------------------------------
# balance.py : harmonic balance of the core's leaves
# ---------------------------------------------------------------------------
"""Harmonic balance of the oscillator on its blocks.

The extracted aq_ddta and aq_rc sit in the core's connection, fed by aq_bias
and aq_dac at a static code and loaded by both buffers and their mixer
loads, but n1 and n2 are held by voltage sources, so nothing oscillates by
itself. For a guess of f and of harmonics 0 to 5 at both nodes, one short
transient gives the same harmonics of the two source currents. The
oscillation that the blocks predict is where every one of them vanishes.

The second harmonic must be in the guess: with the third alone the balance
lands 5% high at code 0, and harmonics 4 and 5 take off another 0.3 to 1%.
"""

import concurrent.futures
import math

import numpy

from aq import rawfile, trim

HARMONICS = (2, 3, 4, 5)
PERIODS = 2

# ss_cold has a slow state: 1.0 us of settling reads f up to 0.37% low at
# code 127. A 4 ns step reads within 0.2% of 2 ns in half the CPU time, but
# at 15 MHz its noise (about 0.3 uA) stalls Newton, so the step is held to
# 32 points a period.
SETTLE_S = 1.5e-6
STEP_S = 4e-9
POINTS_PER_PERIOD = 32
TOLERANCE_UA = 0.05
ITERATIONS = 60
INNER_TOLERANCE_UA = 1.0
INNER_STEPS = 10
HALVINGS = 2
STALL_LIMIT = 6
WORKERS = 4

# Starting point at code 0: only where Newton begins, no parameter. The unit
# current goes as 1/R and f as 1/RC, so f starts in proportion to the unit.
START_F_MHZ = 5.24
START_LSB_UA = 0.976
START_N1_V = 0.18
START_N2_RATIO = 0.87
START_N2_DEG = -127.0
START_DC_V = 1.05

DECK = """harmonic balance of the core's leaves
.include {header}
{netlists}
.include {mixer}
.param code=0
.include {static_code}

* bias and DAC at the code
Xbias vdd 0 en iref vbn vcm aq_bias
Xdac  vdd 0 en c6 c5 c4 c3 c2 c1 c0 iref t7 t6 t5 t4 t3 t2 t1 t0 aq_dac
Cw_it7 t7 0 20f
Cw_it6 t6 0 20f
Cw_it5 t5 0 20f
Cw_it4 t4 0 20f
Cw_it3 t3 0 20f
Cw_it2 t2 0 20f
Cw_it1 t1 0 20f
Cw_it0 t0 0 20f
Cw_vcm vcm 0 40f
Cw_vbn vbn 0 40f

* leaves in the core's connection
Xddta vdd 0 en n1 vcm n2 vcm vbn t7 t6 t5 t4 t3 t2 t1 t0 q n2 n1 aq_ddta
Xrc   0 n1 n2 q aq_rc

{output_loads}

* held nodes
{unknowns}
Vs1 n1 p1 0
Vs2 n2 p2 0
B1  p1 0 V = {wave1}
B2  p2 0 V = {wave2}

* Sparse 1.3, not the trim's KLU: with KLU at tt, code 0 each run of this
* deck took minutes where Sparse takes about 12 s
.end
"""


class BalanceError(RuntimeError):
    def __init__(self, message, best=None):
        super().__init__(message)
        self.best = best


# ---- unknowns ---------------------------------------------------------------

def unknown_names():
    """f in MHz, then each node's DC level and harmonics; the n1 fundamental
    has no sine term, as it is the phase reference."""
    names = ["f", "v1", "a1"]
    for k in HARMONICS:
        names += [f"c1_{k}", f"s1_{k}"]
    names += ["v2", "c2", "s2"]
    for k in HARMONICS:
        names += [f"c2_{k}", f"s2_{k}"]
    return names


NAMES = unknown_names()
F, A1, C2, S2 = NAMES.index("f"), NAMES.index("a1"), NAMES.index("c2"), NAMES.index("s2")
OUTER = [F, A1]
INNER = [k for k in range(len(NAMES)) if k not in OUTER]
N1_FUNDAMENTAL_ROWS = [1, 2]
INNER_ROWS = [k for k in range(len(NAMES)) if k not in N1_FUNDAMENTAL_ROWS]
FD_STEPS = numpy.array([0.05 if name == "f" else 0.004 if name in ("v1", "v2", "a1", "c2", "s2")
                        else 0.003 for name in NAMES])
STEP_LIMITS = numpy.array([0.4 if name == "f" else 0.06 if name in ("a1", "c2", "s2")
                           else 0.05 if name in ("v1", "v2") else 0.03 for name in NAMES])


def source_node(name):
    return "p" + name.replace("_", "h")


def wave(node):
    terms = [f"v(pv{node})"]
    for name in NAMES:
        if name == "a1" and node == 1:
            k, kind = 1, "c"
        elif name[0] in "cs" and name[1] == str(node):
            k, kind = (int(name.split("_")[1]) if "_" in name else 1), name[0]
        else:
            continue
        function = "cos" if kind == "c" else "sin"
        terms.append(f"v({source_node(name)})*{function}({2 * math.pi * k * 1e6:.10g}*v(pf)*time)")
    return " + ".join(terms)


def start_point(lsb_ua):
    x = numpy.zeros(len(NAMES))
    x[F] = START_F_MHZ * lsb_ua / START_LSB_UA
    x[NAMES.index("v1")] = START_DC_V
    x[NAMES.index("v2")] = START_DC_V
    x[A1] = START_N1_V
    x[C2] = START_N1_V * START_N2_RATIO * math.cos(math.radians(START_N2_DEG))
    x[S2] = -START_N1_V * START_N2_RATIO * math.sin(math.radians(START_N2_DEG))
    return x


# ---- bench ------------------------------------------------------------------

class Bench:
    """Several ngspice sessions of one deck, each in its own folder, so that
    the Jacobian's columns run side by side."""

    def __init__(self, workdir, header, netlists, workers=WORKERS):
        unknowns = "\n".join(f"V{source_node(name)} {source_node(name)} 0 0" for name in NAMES)
        deck = workdir / "balance.sp"
        deck.write_text(DECK.format(header=header,
                                    netlists="\n".join(f".include {path}" for path in netlists),
                                    mixer=trim.ROOT / "benches" / "mixer_load.spice",
                                    static_code=trim.ROOT / "benches" / "static_code.spice",
                                    unknowns=unknowns, wave1=wave(1), wave2=wave(2),
                                    output_loads=trim.OUTPUT_LOADS.format(q="q")))
        self.sessions = []
        for number in range(workers):
            folder = workdir / f"balance{number}"
            folder.mkdir(exist_ok=True)
            self.sessions.append(trim.Session(deck, folder))
        self.pool = concurrent.futures.ThreadPoolExecutor(workers)
        self.runs = 0

    def set_code(self, code):
        for session in self.sessions:
            session.command(f"alterparam code={code}")
            session.command("reset")

    def evaluate(self, x, session=None):
        session = session or self.sessions[0]
        for name, value in zip(NAMES, x):
            session.command(f"alter v{source_node(name)} dc = {value:.9g}")
        f = x[F] * 1e6
        step = min(STEP_S, 1 / (POINTS_PER_PERIOD * f))
        session.command(f"tran 0.2n {SETTLE_S + PERIODS / f:.6g} 0 {step:.4g}")
        session.command("write balance.raw i(vs1) i(vs2) v(iout) v(qout)")
        self.runs += 1
        plot = rawfile.read(session.workdir / "balance.raw")[-1]

        t = plot["time"]
        grid = numpy.linspace(t[-1] - PERIODS / f, t[-1], 128 * PERIODS, endpoint=False)
        phase = 2 * math.pi * f * grid

        def harmonics(vector, ks):
            samples = numpy.interp(grid, t, vector)
            return [samples.mean() if k == 0 else 2 * (samples * numpy.exp(-1j * k * phase)).mean()
                    for k in ks]

        # Fundamentals per volt of n1, so that the quiet point is no root
        scale = 0.2 / max(abs(x[A1]), 0.01)
        residual = []
        for vector in (plot["i(vs1)"], plot["i(vs2)"]):
            dc, fundamental, *higher = harmonics(vector, (0, 1) + HARMONICS)
            residual += [dc.real, (fundamental * scale).real, (fundamental * scale).imag]
            for value in higher:
                residual += [value.real, value.imag]
        residual = numpy.array(residual) * 1e6

        outputs = {}
        for name in ("v(iout)", "v(qout)"):
            dc, fundamental = harmonics(plot[name], (0, 1))
            outputs[name] = (dc.real, abs(fundamental))
        return residual, outputs

    def jacobian(self, x, residual, columns, jacobian=None):
        jacobian = numpy.zeros((len(NAMES), len(NAMES))) if jacobian is None else jacobian
        columns = list(columns)

        def column(job):
            index, session = job
            dx = numpy.zeros(len(NAMES))
            dx[columns[index]] = FD_STEPS[columns[index]]
            return self.evaluate(x + dx, session)[0]

        for first in range(0, len(columns), len(self.sessions)):
            batch = [(index, self.sessions[index - first])
                     for index in range(first, min(first + len(self.sessions), len(columns)))]
            for (index, _), shifted in zip(batch, self.pool.map(column, batch)):
                k = columns[index]
                jacobian[:, k] = (shifted - residual) / FD_STEPS[k]
        return jacobian

    def close(self):
        self.pool.shutdown()
        for session in self.sessions:
            session.close()


# ---- solver -------------------------------------------------------------------

def solve(bench, x, jacobian=None, log=None):
    """n2, the DC levels and the harmonics first, with f and the n1 swing
    held, then Newton on everything; Broyden updates from every run."""
    residual, outputs = bench.evaluate(x)
    if jacobian is None:
        jacobian = bench.jacobian(x, residual, range(len(NAMES)))
    fresh = True
    best, stalled, inner_steps, held = abs(residual).max(), 0, 0, True
    closest = (abs(residual).max(), x)
    for _ in range(ITERATIONS):
        if abs(residual).max() < TOLERANCE_UA:
            return x, jacobian, outputs
        stalled = 0 if abs(residual).max() < 0.7 * best else stalled + 1
        best = min(best, abs(residual).max())
        if stalled >= STALL_LIMIT and not fresh:
            jacobian = bench.jacobian(x, residual, range(len(NAMES)), jacobian)
            fresh, stalled, best = True, 0, abs(residual).max()

        # A few steps with f and the n1 swing held, as long as the rest is far off
        dx = numpy.zeros(len(NAMES))
        if held and inner_steps < INNER_STEPS and abs(residual[INNER_ROWS]).max() > INNER_TOLERANCE_UA:
            inner_steps += 1
            dx[INNER] = -numpy.linalg.solve(jacobian[numpy.ix_(INNER_ROWS, INNER)], residual[INNER_ROWS])
        else:
            # f and the n1 swing columns again once the rest has settled
            if held and inner_steps and not fresh:
                jacobian = bench.jacobian(x, residual, OUTER, jacobian)
                fresh = True
            held = False
            dx = -numpy.linalg.solve(jacobian, residual)
        dx *= min(1.0, float(numpy.min(STEP_LIMITS / numpy.maximum(abs(dx), 1e-12))))

        trial = x + dx
        trial_residual, trial_outputs = bench.evaluate(trial)
        jacobian = broyden(jacobian, dx, trial_residual - residual)
        if abs(trial_residual).max() > 1.5 * abs(residual).max():
            if not fresh:
                jacobian = bench.jacobian(x, residual, OUTER, jacobian)
                fresh = True
                continue

            # Overshoot even on fresh columns: shorter steps
            for _ in range(HALVINGS):
                dx = dx / 2
                trial = x + dx
                trial_residual, trial_outputs = bench.evaluate(trial)
                jacobian = broyden(jacobian, dx, trial_residual - residual)
                if abs(trial_residual).max() <= 1.5 * abs(residual).max():
                    break
        fresh = False
        x, residual, outputs = trial, trial_residual, trial_outputs
        closest = min(closest, (abs(residual).max(), x), key=lambda pair: pair[0])
        if log:
            log(f"balance: |r| {abs(residual).max():.3f} uA  f {x[F]:.4f} MHz  n1 {x[A1]:.4f} V")
    raise BalanceError(f"no balance after {ITERATIONS} steps (|r| {abs(residual).max():.3f} uA)",
                       best=closest[1])


def broyden(jacobian, dx, change):
    return jacobian + numpy.outer(change - jacobian @ dx, dx) / (dx @ dx)


def chain(bench, codes, lsb_ua, base_lsb, log=None):
    """Each code starts where the last two balances point in the log of the
    tail current (f and the n1 swing in their logs too), the second code from
    the first with f and the n1 swing moved by the square-root law, and keeps
    the Jacobian. Returns, for each code, f in
    Hz with the DC level and fundamental of IOUT and QOUT."""
    x, jacobian, solved = start_point(lsb_ua), None, []
    results = {}
    for code in codes:
        bench.set_code(code)
        position = math.log(base_lsb + code)
        if len(solved) >= 2:
            (first, x_first), (last, x_last) = solved[-2:]
            reach = (position - last) / (last - first)
            x = x_last + (x_last - x_first) * reach
            for k in (F, A1):
                x[k] = x_last[k] * (x_last[k] / x_first[k]) ** reach
        elif solved:
            last, x = solved[-1]
            x = x.copy()
            ratio = math.exp(0.45 * (position - last))
            for k, name in enumerate(NAMES):
                if name in ("f", "a1") or name.startswith(("c1_", "s1_")):
                    x[k] *= ratio
        try:
            x, jacobian, outputs = solve(bench, x, jacobian, log)
        except BalanceError as error:
            # once more from the closest point, on a whole new Jacobian
            if log:
                log(f"balance: code {code:3d}  {error}; again from the closest point")
            x, jacobian, outputs = solve(bench, error.best, None, log)
        results[code] = {"f": x[F] * 1e6,
                         "dc_i": outputs["v(iout)"][0], "amp_i": outputs["v(iout)"][1],
                         "dc_q": outputs["v(qout)"][0], "amp_q": outputs["v(qout)"][1]}
        if log:
            log(f"balance: code {code:3d}  {x[F]:.4f} MHz  after {bench.runs} runs")
        solved.append((position, x.copy()))
    return results
