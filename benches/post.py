# ---------------------------------------------------------------------------
# post.py : figures of the oscillator benches from their raw files
# ---------------------------------------------------------------------------
"""python3 benches/post.py BENCH   (reads the raw files in $SIGNOFF_DIR)"""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from aq import rawfile, signal  # noqa: E402

ENABLE_S = 1e-6
MIN_AMPLITUDE_V = 0.150
CORE_AMPLITUDE_V = 0.167
FLAT_PCT = 2.0
STEP_CODES = (0, 1, 15, 16, 31, 32, 63, 64, 126, 127)
STEP_ENDS_US = (14, 19, 24, 29, 34, 39, 44, 49, 54, 59)
STEP_WINDOW_US = 3.5


def load(name):
    plot = rawfile.read(pathlib.Path(os.environ["SIGNOFF_DIR"]) / name)[-1]
    return plot


def waves(name):
    plot = load(name)
    return plot["time"], plot["v(iout)"], plot["v(qout)"]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def envelope_min(t, wave, start, stop):
    times, amplitudes = signal.envelope(t, wave)
    inside = [a for tc, a in zip(times, amplitudes) if start <= tc <= stop]
    if not inside:
        raise signal.MeasurementError("no whole cycle in the window")
    return min(inside)


# ---- benches --------------------------------------------------------------

def osc():
    t, i, q = waves("osc.raw")
    start, stop = 14e-6, 24e-6
    figures = {
        "f_mhz": signal.frequency(t, i, start, stop) / 1e6,
        "phase_deg": signal.phase_lead_deg(t, i, q, start, stop),
        "amp_i_mv": signal.amplitude(t, i, start, stop) * 1e3,
        "amp_q_mv": signal.amplitude(t, q, start, stop) * 1e3,
        "amp_min_mv": min(envelope_min(t, i, start, stop), envelope_min(t, q, start, stop)) * 1e3,
    }

    # frequency against the measured tail current
    points = []
    for code in (0, 42, 127):
        plot = load(f"law{code}.raw")
        t = plot["time"]
        f = signal.frequency(t, plot["v(iout)"], start, stop)
        window = (t >= start) & (t <= stop)
        tail = float(plot["itail"][window].mean())
        figures[f"f_code{code}_mhz"] = f / 1e6
        figures[f"itail_code{code}_ua"] = tail * 1e6
        points.append((tail, f))
    (tail0, f0), _, (tail127, f127) = points
    figures["law_exponent"] = math.log(f127 / f0) / math.log(tail127 / tail0)
    report(figures)


def range_():
    start, stop = 14e-6, 24e-6
    figures = {}
    for code in (0, 127):
        t, i, _ = waves(f"range{code}.raw")
        figures[f"f_code{code}_mhz"] = signal.frequency(t, i, start, stop) / 1e6
    report(figures)


def require_sustained(t, named_waves, code, window):
    """A flat line or a ring-down is a failed run, never a low figure."""
    for name, wave in named_waves:
        if not signal.settled(t, wave, *window, MIN_AMPLITUDE_V, FLAT_PCT):
            raise signal.MeasurementError(
                f"{name} output at code {code} is not a sustained oscillation of "
                f"{MIN_AMPLITUDE_V * 1e3:.0f} mV or more at the end of the run")


def reach():
    start, stop = 14e-6, 24e-6
    figures = {}
    amp_min = math.inf
    thd_max = 0.0
    for code in (0, 64, 127):
        t, i, q = waves(f"reach{code}.raw")
        require_sustained(t, (("I", i), ("Q", q)), code, (20e-6, stop))
        if code != 64:
            figures[f"f_code{code}_mhz"] = signal.frequency(t, i, start, stop) / 1e6
        amp_min = min(amp_min, envelope_min(t, i, start, stop), envelope_min(t, q, start, stop))
        thd_max = max(thd_max, signal.thd_pct(t, i, start, stop))
    figures["amp_min_mv"] = amp_min * 1e3
    figures["thd_i_max_pct"] = thd_max
    report(figures)


def step():
    t, i, _ = waves("step.raw")
    frequency = {}
    for code, end in zip(STEP_CODES, STEP_ENDS_US):
        frequency[code] = signal.frequency(t, i, (end - STEP_WINDOW_US) * 1e-6, end * 1e-6)
    steps = [abs(frequency[b] - frequency[a]) / frequency[a] * 100
             for a, b in zip(STEP_CODES[0::2], STEP_CODES[1::2])]
    report({"max_step_pct": max(steps)})


def startup():
    # A run not settled by 16 us fails here, so 20 us judges the 15 us limit.
    final = (16e-6, 20e-6)
    worst = 0.0
    for code in (64, 0):
        t, i, q = waves(f"startup{code}.raw")
        require_sustained(t, (("I", i), ("Q", q)), code, final)
        for wave in (i, q):
            worst = max(worst, signal.t90(t, wave, ENABLE_S, final))
    report({"t90_us": worst * 1e6})


def core():
    # The buffers' gain of about 0.9 needs this much at I and Q for the output floor.
    final = (16e-6, 20e-6)
    worst = 0.0
    for code in (64, 0):
        plot = load(f"core{code}.raw")
        t = plot["time"]
        for name in ("I", "Q"):
            wave = plot[f"v({name.lower()})"]
            if not signal.settled(t, wave, *final, CORE_AMPLITUDE_V, FLAT_PCT):
                raise signal.MeasurementError(
                    f"{name} at code {code} is not a sustained oscillation of "
                    f"{CORE_AMPLITUDE_V * 1e3:.0f} mV or more at the end of the run")
            worst = max(worst, signal.t90(t, wave, ENABLE_S, final))
    report({"t90_us": worst * 1e6})


BENCHES = {"osc": osc, "range": range_, "reach": reach, "step": step, "startup": startup, "core": core}


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: post.py BENCH")
    bench = BENCHES.get(sys.argv[1])
    if bench is None:
        return 0
    try:
        bench()
    except (rawfile.RawFileError, signal.MeasurementError, KeyError) as error:
        print(f"post {sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
