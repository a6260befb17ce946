# ---------------------------------------------------------------------------
# model.py : model parameters from block runs, and its check
# ---------------------------------------------------------------------------
"""Model of the oscillator against the transistors.

    python3 -m aq.model --corner tt       by hand
    python3 -m aq.model --signoff         as the model bench of signoff

The DAC's unit current and base come from a run of aq_bias and aq_dac alone.
The frequency law ln(f / F_REF) = A x + B x^2 + C x^3, x = ln(I_tail / I_REF),
goes through the harmonic balance of the core's leaves (aq/balance.py) at
codes 0, 20, 64 and 127, and the output levels come from the balance at code
64. The start-up time t90 is still read from a closed-loop run of the whole
macro at code 64. The SystemVerilog model then runs in Icarus and is compared
with closed-loop runs of the whole macro at six other codes, spread over the
range, none of which sets a parameter.
"""

import concurrent.futures
import math
import re
import subprocess
import sys

from aq import balance, rawfile, signal, trim

ROOT = trim.ROOT
FIT_CODES = (0, 20, 64, 127)
COMPARED_CODES = (5, 30, 45, 80, 100, 122)
START_CODE = 64
CODES = tuple(sorted(FIT_CODES + COMPARED_CODES))
CLOSED_LOOP_CODES = tuple(sorted(COMPARED_CODES + (START_CODE,)))
WINDOW_S = (12e-6, 22e-6)
STOP_S = 22e-6
DAC_STOP_S = 20e-6
SESSIONS = 3


class ModelError(RuntimeError):
    pass


# ---- block run: DAC unit current -------------------------------------------

DAC_DECK = """dac block run for the model
.include {header}
{netlists}
.param code=0
.include {static_code}
Xbias vdd 0 en iref vbn vcm aq_bias
Xdac  vdd 0 en c6 c5 c4 c3 c2 c1 c0 iref t7 t6 t5 t4 t3 t2 t1 t0 aq_dac
Vt7   t7 0 0.3
Vt6   t6 0 0.3
Vt5   t5 0 0.3
Vt4   t4 0 0.3
Vt3   t3 0 0.3
Vt2   t2 0 0.3
Vt1   t1 0 0.3
Vt0   t0 0 0.3
* transient solver: KLU, as the trim's deck
.options klu
.control
set num_threads=1
tran 20n {stop}
let tail = -(i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0))
meas tran tail0 avg tail from={start} to={stop}
set tail0_value = "$&tail0"
alterparam code=127
reset
tran 20n {stop}
let tail = -(i(vt7)+i(vt6)+i(vt5)+i(vt4)+i(vt3)+i(vt2)+i(vt1)+i(vt0))
meas tran tail127 avg tail from={start} to={stop}
echo "dac_tail0 = $tail0_value"
echo "dac_tail127 = $&tail127"
.endc
.end
"""


def dac_run(workdir, header, netlists):
    deck = workdir / "model_dac.sp"
    deck.write_text(DAC_DECK.format(header=header, static_code=ROOT / "benches" / "static_code.spice",
                                    netlists="\n".join(f".include {path}" for path in netlists),
                                    start=DAC_STOP_S * 0.8, stop=DAC_STOP_S))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, text=True,
                            capture_output=True, timeout=900)
    (workdir / "model_dac.log").write_text(result.stdout + result.stderr)
    values = dict(re.findall(r"^(dac_tail\d+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    if result.returncode or len(values) != 2:
        raise ModelError("the DAC block run failed (see model_dac.log)")
    tail0, tail127 = float(values["dac_tail0"]), float(values["dac_tail127"])
    if tail0 <= 0 or tail127 <= tail0:
        raise ModelError(f"the DAC block run gave {tail0:.3g} A at code 0 and {tail127:.3g} A at 127")
    lsb = (tail127 - tail0) / 127
    return lsb * 1e6, tail0 / lsb


# ---- block runs: harmonic balance of the leaves ------------------------------

def balance_runs(workdir, header, netlists, lsb_ua, base_lsb):
    bench = balance.Bench(workdir, header, netlists)
    log = open(workdir / "model_balance.log", "w")
    try:
        return balance.chain(bench, FIT_CODES, lsb_ua, base_lsb,
                             log=lambda line: print(line, file=log, flush=True))
    finally:
        print(f"balance: {bench.runs} runs", file=log)
        log.close()
        bench.close()


# ---- closed-loop runs ------------------------------------------------------

def closed_loop(deck, workdir):
    """The closed-loop codes in three ngspice sessions at once, each in its
    own folder.

    The model bench is the last to finish in a sign-off run, and alone in the
    planted-fault pass, so its runs are spread over three processes of one
    thread each."""
    groups = [CLOSED_LOOP_CODES[k::SESSIONS] for k in range(SESSIONS)]
    with concurrent.futures.ThreadPoolExecutor(SESSIONS) as pool:
        parts = pool.map(lambda job: session_runs(deck, workdir / f"session{job[0]}", job[1]),
                         enumerate(groups))
        runs = {}
        for part in parts:
            runs.update(part)
    return runs


def session_runs(deck, folder, codes):
    folder.mkdir(exist_ok=True)
    session = trim.Session(deck, folder)
    try:
        return {code: code_figures(session, code) for code in codes}
    finally:
        session.close()


def code_figures(session, code):
    t, i, q, _ = trim.run_code(session, code, STOP_S)
    start, stop = WINDOW_S
    window = (t >= start) & (t <= stop)
    figures = {
        "f": signal.frequency(t, i, start, stop),
        "amp_i": signal.amplitude(t, i, start, stop),
        "amp_q": signal.amplitude(t, q, start, stop),
        "dc_i": float(i[window].mean()),
        "dc_q": float(q[window].mean()),
        "t90": max(signal.t90(t, i, trim.ENABLE_S, WINDOW_S),
                   signal.t90(t, q, trim.ENABLE_S, WINDOW_S)),
    }
    print(f"model: code {code:3d}  {figures['f'] / 1e6:.4f} MHz", file=sys.stderr)
    return figures


def parameters(lsb_ua, base_lsb, points, t90_s):
    """ln(f / F_REF) = A x + B x^2 + C x^3 with x = ln(I_tail / I_REF), I_REF the
    tail at code 0, through the balance at the fit codes."""
    tail_ref = lsb_ua * base_lsb
    codes = [code for code in FIT_CODES if code != 0]
    xs = [math.log((base_lsb + code) / base_lsb) for code in codes]
    ys = [math.log(points[code]["f"] / points[0]["f"]) for code in codes]
    law_a, law_b, law_c = solve3([[x, x * x, x * x * x] for x in xs], ys)
    middle = points[START_CODE]
    return {
        "I_LSB_UA": lsb_ua,
        "BASE_LSB": base_lsb,
        "I_REF_UA": tail_ref,
        "F_REF_HZ": points[0]["f"],
        "LAW_A": law_a,
        "LAW_B": law_b,
        "LAW_C": law_c,
        "AMP_I_V": middle["amp_i"],
        "AMP_Q_V": middle["amp_q"],
        "DC_I_V": middle["dc_i"],
        "DC_Q_V": middle["dc_q"],
        "T90_NS": t90_s * 1e9,
    }


def solve3(rows, values):
    """Three linear equations by Cramer's rule."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(rows)
    if abs(whole) < 1e-12:
        raise ModelError("the fit codes do not set the law")
    result = []
    for column in range(3):
        swapped = [row[:column] + [value] + row[column + 1:] for row, value in zip(rows, values)]
        result.append(det(swapped) / whole)
    return result


# ---- the model in Icarus ---------------------------------------------------

def run_model(workdir, params):
    header = workdir / "aq_osc_params.svh"
    lines = ["// aq_osc_params.svh : written by aq/model.py from this corner's runs"]
    lines += [f"`define {name} {value:.9e}" for name, value in params.items()]
    overrides = ", ".join(f".{name}(`{name})" for name in params)
    lines += [f"`define AQ_OSC_PARAMS #({overrides})",
              f"`define AQ_OSC_NCODES {len(CODES)}",
              "`define AQ_OSC_CODES '{" + ", ".join(str(code) for code in CODES) + "}"]
    header.write_text("\n".join(lines) + "\n")
    binary = workdir / "aq_osc.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", str(workdir), "-o", str(binary),
                               str(ROOT / "model" / "aq_osc.sv"), str(ROOT / "model" / "tb_aq_osc.sv")],
                              text=True, capture_output=True)
    if compile_.returncode:
        raise ModelError(f"iverilog failed: {compile_.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, text=True,
                            capture_output=True, timeout=600)
    (workdir / "model_icarus.log").write_text(result.stdout + result.stderr)
    found = {int(code): float(value) for code, value in
             re.findall(r"^model_f_code(\d+)_hz = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    if result.returncode or sorted(found) != sorted(CODES):
        raise ModelError("the model run failed (see model_icarus.log)")
    return found


# ---- entry -----------------------------------------------------------------

def main(argv=None):
    workdir, header, netlists = trim.corner_workspace("model", "oscillator model against the transistors", argv)

    try:
        trim.check_extracted(netlists)
        lsb_ua, base_lsb = dac_run(workdir, header, netlists)
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            blocks = pool.submit(balance_runs, workdir, header, netlists, lsb_ua, base_lsb)
            runs = closed_loop(trim.write_deck(workdir, header, netlists), workdir)
            points = blocks.result()
        params = parameters(lsb_ua, base_lsb, points, runs[START_CODE]["t90"])
        model = run_model(workdir, params)
    except (ModelError, balance.BalanceError, trim.TrimError, rawfile.RawFileError,
            signal.MeasurementError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    errors = {code: abs(model[code] - runs[code]["f"]) / runs[code]["f"] * 100 for code in COMPARED_CODES}
    lines = ["code,f_transistors_hz,f_model_hz,error_pct,role,f_balance_hz"]
    for code in CODES:
        if code in COMPARED_CODES:
            lines.append(f"{code},{runs[code]['f']:.6e},{model[code]:.6e},{errors[code]:.4f},compared,")
            print(f"model: code {code:3d}  model {model[code] / 1e6:.4f} MHz  "
                  f"transistors {runs[code]['f'] / 1e6:.4f} MHz  {errors[code]:.2f}%", file=sys.stderr)
        else:
            measured = f"{runs[code]['f']:.6e}" if code in runs else ""
            lines.append(f"{code},{measured},{model[code]:.6e},,fit,{points[code]['f']:.6e}")
            print(f"model: code {code:3d}  model {model[code] / 1e6:.4f} MHz  "
                  f"balance {points[code]['f'] / 1e6:.4f} MHz  fit", file=sys.stderr)
    (workdir / "model_points.csv").write_text("\n".join(lines) + "\n")
    print(f"law_a = {params['LAW_A']:.6g}")
    print(f"law_b = {params['LAW_B']:.6g}")
    print(f"law_c = {params['LAW_C']:.6g}")
    print(f"i_lsb_ua = {params['I_LSB_UA']:.6g}")
    print(f"f_err_pct = {max(errors[code] for code in COMPARED_CODES):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
