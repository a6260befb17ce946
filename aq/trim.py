# ---------------------------------------------------------------------------
# trim.py : production trim of the oscillator to 8.00 MHz
# ---------------------------------------------------------------------------
"""Production trim.

    python3 -m aq.trim --corner tt [--temp T] [--vdd V]     by hand, nominal devices
    python3 -m aq.trim --signoff                              as the trim bench of signoff

One ngspice session holds the whole macro. The code is changed with
alterparam and reset, so a mismatch sample keeps its draw through the search.
"""

import argparse
import math
import os
import pathlib
import queue
import subprocess
import sys
import threading
import time

import numpy

from aq import rawfile, signal

TARGET_HZ = 8.00e6
ENABLE_S = 1e-6
SEARCH_STOP_S = 8e-6
SEARCH_WINDOW_S = (5e-6, 8e-6)
SEARCH_STEP_S = 4e-9
FINAL_STOP_S = 30e-6
FINAL_STEP_S = 2e-9
FINAL_WINDOW_S = (20e-6, 30e-6)
MIN_AMPLITUDE_V = 0.150
FLAT_PCT = 2.0
COMMAND_TIMEOUT_S = 900

# The transient decks solve with KLU: at tt, code 40 the final run gave the
# same frequency, THD, amplitude and phase as Sparse 1.3 to nine digits in 76
# against 105 s. A reset reloads the deck's options, so the option is a deck
# line; decks with .noise keep Sparse, which KLU breaks.
KLU_OPTION = ".options klu"

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("aq_bias", "aq_dac", "aq_buf")
EXTRACTED_CORE = ROOT / "build" / "merged" / "aq_core.spice"
CORE_I_NODE = "v(xtop.xsignal.i)"
EXTRACTED_LEAVES = (ROOT / "build" / "merged" / "aq_ddta.spice",
                    ROOT / "build" / "magic" / "aq_rc.spice")


# Both buffers with their mixer loads, I from n1, for decks of the core's leaves
OUTPUT_LOADS = """* buffers and mixer loads
Xbufi  vdd 0 n1 vbn iout aq_buf
Xbufq  vdd 0 {q} vbn qout aq_buf
Cw_io  iout 0 10f
Cw_qo  qout 0 10f
Vlo    vlo 0 1.2
Vmx    vmx 0 1.0
Xloadi iout vlo vmx 0 aq_mixer_load
Xloadq qout vlo vmx 0 aq_mixer_load"""


class TrimError(RuntimeError):
    pass


# ---- ngspice session ------------------------------------------------------

class Session:
    """ngspice in pipe mode, one command at a time."""

    def __init__(self, deck, workdir):
        self.workdir = workdir
        self.log = open(workdir / "trim.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=workdir, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        threading.Thread(target=self.reader, daemon=True).start()
        self.count = 0
        self.command("set num_threads=1")

    def reader(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        deadline = time.monotonic() + COMMAND_TIMEOUT_S
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise TrimError(f"ngspice timed out on: {text}") from None
            if line is None:
                raise TrimError(f"ngspice exited during: {text}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        for fault in ("Error", "error:", "doAnalyses", "aborted", "Timestep too small"):
            if fault in output:
                raise TrimError(f"ngspice failed on '{text}': {output.strip()[-400:]}")
        return output

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


# ---- deck -----------------------------------------------------------------

def write_deck(workdir, header, netlists):
    lines = ["trim deck: aq_top with its mixer loads, code set by alterparam",
             f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {ROOT / 'cells' / 'aq_top.spice'}",
              f".include {ROOT / 'benches' / 'mixer_load.spice'}",
              f".param code=64 ten={ENABLE_S}",
              f".include {ROOT / 'benches' / 'top_harness.spice'}",
              KLU_OPTION,
              ".end"]
    deck = workdir / "trim.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_code(session, code, stop, step=FINAL_STEP_S):
    """Runs one code; trim_CODE.raw keeps the core's I node too, for the
    phase-noise bench, which refers its noise there."""
    session.command(f"alterparam code={code}")
    session.command("reset")
    session.command(f"tran 1n {stop} 0 {step}")
    name = f"trim_{code}.raw"
    session.command(f"write {name} v(iout) v(qout) i(vdd) {CORE_I_NODE}")
    plot = rawfile.read(session.workdir / name)[-1]
    return plot["time"], plot["v(iout)"], plot["v(qout)"], plot["i(vdd)"]


# ---- search ---------------------------------------------------------------

# The search's law: the tail current is (BASE_LSB + code) DAC units by
# design (the dac_base row reads 32 at every corner) and f goes about as its
# square root (code 64 against 32 gives an exponent of 0.55 at tt). The law
# only picks the next code to run; the bracket decides.
BASE_LSB = 32
NOMINAL_EXPONENT = 0.5
INTERPOLATED_RUNS = 6

def search(frequency, measured=None):
    """Brackets 8.00 MHz between two adjacent codes and returns the nearer.

    The first run is at code 64. The next code comes from the law
    f ~ (BASE_LSB + code)^k: k = 1/2 after one run, then the secant of ln f
    against ln(BASE_LSB + code) through the two codes that bracket the target,
    or through the last two runs while one side is still open. The code is
    rounded and kept strictly inside the bracket, so the bracket shrinks on
    every run; after INTERPOLATED_RUNS runs each next code is the bracket's
    middle, as in bisection, so a law far from the assumed one still ends.
    A target under code 0's frequency or above code 127's ends at that rail.
    frequency(code) runs the oscillator at a code and returns Hz; measured,
    when given, receives every code's search figure."""
    measured = {} if measured is None else measured

    def measure(code):
        if code not in measured:
            measured[code] = frequency(code)
        return measured[code]

    low, high = -1, 128          # highest code at or under the target, lowest above
    order = []
    code = 64
    while True:
        order.append(code)
        if measure(code) <= TARGET_HZ:
            low = code
        else:
            high = code
        if high == low + 1:
            break
        if len(order) < INTERPOLATED_RUNS:
            code = interpolated_code(measured, low, high, order)
        else:
            code = (low + high) // 2
        code = min(max(code, low + 1), high - 1)
    if low < 0:
        return 0
    if high > 127:
        return 127
    return min((low, high), key=lambda c: abs(measure(c) - TARGET_HZ))


def interpolated_code(measured, low, high, order):
    """The code at which the law through the bracket (or the last two runs)
    reaches the target, rounded."""
    if low >= 0 and high <= 127:
        a, b = low, high
    elif len(order) >= 2:
        a, b = order[-2], order[-1]
    else:
        a = b = order[-1]
    xa, xb = math.log(BASE_LSB + a), math.log(BASE_LSB + b)
    ya, yb = math.log(measured[a]), math.log(measured[b])
    slope = (yb - ya) / (xb - xa) if a != b else 0.0
    if not 0.05 < slope < 5.0:
        slope = NOMINAL_EXPONENT
    x = xb + (math.log(TARGET_HZ) - yb) / slope
    return round(math.exp(min(x, math.log(BASE_LSB + 200))) - BASE_LSB)


def refine(measured, code, f_final, final_frequency, search_frequency=None):
    """Second look at the neighbours after the final run.

    A search run ends at 8 us, while the amplitude, and with it f, is still
    settling, so the final run reads f a few tenths of a percent away from the
    search figure of the same code (0.45% at ff_hot, where one step is 1.6%).
    The neighbours' search figures are scaled by the chosen code's final to
    search ratio; a neighbour that then lands nearer 8.00 MHz is run in full
    by final_frequency(code), which returns Hz, and the nearer of the final
    runs is kept. The neighbour on the side of 8.00 MHz gets a search run
    by search_frequency(code), which returns Hz, when the bisection passed it
    by. Returns the code kept."""
    toward = code + 1 if f_final < TARGET_HZ else code - 1
    if search_frequency is not None and 0 <= toward <= 127 and toward not in measured:
        measured[toward] = search_frequency(toward)

    ratio = f_final / measured[code]
    best, best_f = code, f_final
    for other in (code - 1, code + 1):
        if other not in measured:
            continue
        if abs(measured[other] * ratio - TARGET_HZ) < abs(best_f - TARGET_HZ):
            f_other = final_frequency(other)
            if abs(f_other - TARGET_HZ) < abs(best_f - TARGET_HZ):
                best, best_f = other, f_other
    return best


def trim_code(session):
    """Search, final run and second look: the code kept and its figures."""
    measured = {}
    finals = {}

    def final_frequency(code):
        finals[code] = final(session, code)
        print(f"trim: final run at code {code:3d}  {finals[code]['f_mhz']:.4f} MHz", file=sys.stderr)
        return finals[code]["f_mhz"] * 1e6

    def search_frequency(code):
        return oscillator_frequency(session, code)

    code = search(search_frequency, measured)
    final_frequency(code)

    code = refine(measured, code, finals[code]["f_mhz"] * 1e6, final_frequency, search_frequency)
    return code, finals[code]


def oscillator_frequency(session, code):
    # The search runs at twice the final run's largest step, which takes 40%
    # off each run. It reads within about 0.2% of the finer step (0.08% low at
    # tt, 0.17% high at ss_cold), under one code's step, and every figure that
    # is judged comes from a final run at the finer step.
    t, i, _, _ = run_code(session, code, SEARCH_STOP_S, SEARCH_STEP_S)
    f = signal.frequency(t, i, *SEARCH_WINDOW_S)
    print(f"trim: code {code:3d}  {f / 1e6:.4f} MHz", file=sys.stderr)
    return f


def final(session, code):
    """Figures at the chosen code. The phase error stands only for a run whose
    outputs both settle at the full amplitude, so a sample that merely rings
    down from its preset cannot pass the phase row."""
    t, i, q, supply = run_code(session, code, FINAL_STOP_S)
    start, stop = FINAL_WINDOW_S
    f = signal.frequency(t, i, start, stop)
    window = (t >= start) & (t <= stop)
    figures = {
        "code": code,
        "f_mhz": f / 1e6,
        "f_err_pct": abs(f - TARGET_HZ) / TARGET_HZ * 100,
        "thd_i_pct": signal.thd_pct(t, i, start, stop),
        "amp_min_mv": signal.amp_min(t, i, q, start, stop) * 1e3,
        "idd_ma": -numpy.trapezoid(supply[window], t[window]) / (t[window][-1] - t[window][0]) * 1e3,
    }
    unsettled = [name for name, wave in (("I", i), ("Q", q))
                 if not signal.settled(t, wave, start, stop, MIN_AMPLITUDE_V, FLAT_PCT)]
    if unsettled:
        print(f"trim: {' and '.join(unsettled)} not settled at {MIN_AMPLITUDE_V * 1e3:.0f} mV "
              f"or more at code {code}, so no phase error is reported", file=sys.stderr)
    else:
        figures["phase_err_deg"] = signal.phase_error_deg(t, i, q, start, stop)
    return figures


# ---- entry ----------------------------------------------------------------

def check_extracted(netlists):
    """The aq_core that a run reads must be the extraction of the drawn core.

    A schematic aq_core holds subcircuit calls only; Magic's extraction is flat and
    carries the wiring capacitance as plain C cards inside the subcircuit."""
    for path in netlists:
        inside = False
        for line in pathlib.Path(path).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == "aq_core"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Cc" and len(words) >= 4:
                return
    raise TrimError("the aq_core read here holds no extracted element: "
                    "it is not the drawn core (run make pex, or list aq_core by its layout)")


def workspace(name, signoff, corner, temp=None, vdd=None):
    """Run folder, model header and cell netlists, from signoff or by hand."""
    if signoff:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                [os.environ["SIGNOFF_NETLIST"]])
    tag = corner + (f"_{temp}C" if temp else "") + (f"_{vdd}V" if vdd else "")
    workdir = ROOT / "build" / name / tag
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    options = [*(["-temp", temp] if temp else []), *(["-vdd", vdd] if vdd else [])]
    subprocess.run(["tclsh", str(ROOT / "sim" / "corners.tcl"), str(header), corner, *options],
                   check=True)
    netlists = [EXTRACTED_CORE, *EXTRACTED_LEAVES]
    netlists += [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    for path in netlists:
        if not path.exists():
            raise SystemExit(f"{name}: {path} is missing (run make netlist pex)")
    return workdir, header, netlists


def corner_workspace(name, description, argv):
    """Command line of a bench that runs at one corner, by hand or under
    signoff: its run folder, model header and cell netlists."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff", action="store_true")
    args = parser.parse_args(argv)
    return workspace(name, args.signoff, args.corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim to 8.00 MHz")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    parser.add_argument("--signoff", action="store_true")
    args = parser.parse_args(argv)

    workdir, header, netlists = workspace("trim", args.signoff, args.corner, args.temp, args.vdd)
    tag = os.environ.get("SIGNOFF_CORNER", "signoff") if args.signoff else workdir.name

    try:
        check_extracted(netlists)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    deck = write_deck(workdir, header, netlists)
    session = Session(deck, workdir)
    try:
        code, figures = trim_code(session)
    except (TrimError, rawfile.RawFileError, signal.MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    result = workdir / "trim.txt"
    result.write_text(f"code = {figures['code']}\nf_err_pct = {figures['f_err_pct']:.4f}\n")
    if not args.signoff:
        print(f"trim {tag}: code {figures['code']}, {figures['f_mhz']:.4f} MHz, "
              f"residual {figures['f_err_pct']:.3f}% (written to {result.relative_to(ROOT)})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
