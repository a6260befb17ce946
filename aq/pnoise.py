# ---------------------------------------------------------------------------
# pnoise.py : phase-noise estimate at 100 kHz offset
# ---------------------------------------------------------------------------
"""Phase-noise estimate, not a periodic noise analysis.

    python3 -m aq.pnoise --corner tt      by hand
    python3 -m aq.pnoise --signoff        as the pnoise bench of signoff

The trimmed code is run for f0 and the swing A of the I node (n1). The
extracted aq_ddta and aq_rc, in the core's connection with aq_bias, aq_dac and
the buffers, are cut at n1 by a series source, whose AC run gives the loop
gain H and Q = (w0/2) sqrt((d ln|H|/dw)^2 + (d arg H/dw)^2), and whose .noise
runs give the loop-referred density S and the noise of the summed tail
current. The estimate is the sum of Leeson's form with S at f0, the excess of
S at the offset over S at f0 under the same shaping (Leeson's flicker corner,
taken as fully converted), and the FM of the tail current noise through
d ln f / d ln I_tail, read from an AC run with every tail 2% higher.

It is an estimate. It leaves out the cyclostationary noise of the running
loop, the noise of the n2 clamp while it conducts and the folding of noise by
the clamp and the OTA's compression, AM to PM conversion, and the supply's
noise. S and H are taken at the DC operating point with EN high, where the
loop grows fast (|1 - H| is about 0.25 at f0 at tt), not at the clamped
swing. The two low-frequency parts overlap, since the tail noise is also in
S at the offset, so the sum leans high. The excess is not all 1/f noise: at
tt more than half of S at the offset is thermal noise referred through the
loop's gain there.
"""

import math
import re
import subprocess
import sys

import numpy as np

from aq import rawfile, signal, trim

OFFSET_HZ = 100e3
TAIL_STEP = 0.02
MAX_DC_OFFSET_V = 0.3
MIN_VCM_V = 0.5
LOOP_TIMEOUT_S = 900
NODE_TOLERANCE = 1e-3


class PnoiseError(RuntimeError):
    pass


# ---- estimate ----------------------------------------------------------------

def loop_q(frequency, h, f0):
    """Q of the open loop at f0 from its complex gain H over frequency.

    The magnitude term is taken as d ln|H| / dw, which is Razavi's dA/dw
    where |H| = 1 and leaves Q unchanged when the running loop's compression
    scales H to meet |H| = 1."""
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(h, dtype=complex)
    if not frequency[0] < f0 < frequency[-1]:
        raise PnoiseError(f"f0 {f0 / 1e6:.4f} MHz lies outside the AC run "
                          f"({frequency[0] / 1e6:.4f} to {frequency[-1] / 1e6:.4f} MHz)")
    omega = 2 * np.pi * frequency
    log_gain = np.log(np.abs(h))
    phase = np.unwrap(np.angle(h))
    slope_gain = np.interp(f0, frequency, np.gradient(log_gain, omega))
    slope_phase = np.interp(f0, frequency, np.gradient(phase, omega))
    return float(np.pi * f0 * math.hypot(slope_gain, slope_phase))


def natural_frequency(frequency, h):
    """Frequency of the smallest |1 - H|, by a parabola through the three
    grid points around it."""
    distance = np.abs(1 - np.asarray(h, dtype=complex)) ** 2
    k = int(np.argmin(distance))
    if k == 0 or k == len(distance) - 1:
        raise PnoiseError("the smallest |1 - H| lies at an end of the AC run")
    left, middle, right = distance[k - 1:k + 2]
    step = frequency[k + 1] - frequency[k]
    return float(frequency[k] + 0.5 * step * (left - right) / (left - 2 * middle + right))


def tail_exponent(f_base, f_raised, step):
    """d ln f / d ln I_tail from the loop at two tail currents."""
    return math.log(f_raised / f_base) / math.log(1 + step)


def estimate(s_carrier, s_offset, amplitude, q, f0, offset, tail_noise, tail, exponent):
    """Single-sideband phase noise in 1/Hz, in three parts.

    s_carrier, s_offset: loop-referred noise density (V^2/Hz) at f0 and at
    the offset. amplitude: peak swing (V) where that noise is referred.
    tail_noise: density of the summed tail current at the offset (A^2/Hz),
    tail its DC value (A), exponent d ln f / d ln I_tail.

    Additive noise S beside a carrier of peak A gives S / A^2 of phase noise
    in each sideband, which is Leeson's FkT / 2Ps with A^2 / 2 as the power.
    The tail term is S_phi / 2 with S_phi = (exponent f0)^2 (S_I / I^2) / df^2."""
    shaping = (f0 / (2 * q * offset)) ** 2
    white = s_carrier / amplitude ** 2 * (1 + shaping)
    flicker = max(s_offset - s_carrier, 0.0) / amplitude ** 2 * shaping
    tail_fm = (exponent * f0) ** 2 * tail_noise / tail ** 2 / (2 * offset ** 2)
    return {"white": white, "flicker": flicker, "tail": tail_fm}


def dbc(value):
    return 10 * math.log10(value)


# ---- trim and the running amplitude ----------------------------------------

def running_figures(workdir, header, netlists):
    """Trimmed code, f0 and the swing of n1 in the final window.

    After the trim, trim_CODE.raw holds the final run of the kept code: its
    search runs came before it, and the second look runs other codes only."""
    session = trim.Session(trim.write_deck(workdir, header, netlists), workdir)
    try:
        code, figures = trim.trim_code(session)
    finally:
        session.close()
    plot = rawfile.read(workdir / f"trim_{code}.raw")[-1]
    start, stop = trim.FINAL_WINDOW_S
    if plot["time"][-1] < stop:
        raise PnoiseError(f"trim_{code}.raw ends at {plot['time'][-1] * 1e6:.1f} us, "
                          "before the final window")
    node = plot[trim.CORE_I_NODE]
    f0 = signal.frequency(plot["time"], node, start, stop)
    if abs(f0 / (figures["f_mhz"] * 1e6) - 1) > NODE_TOLERANCE:
        raise PnoiseError(f"n1 at code {code} runs at {f0 / 1e6:.4f} MHz, the trim's final run "
                          f"{figures['f_mhz']:.4f} MHz at IOUT")
    return {"code": code, "f0": f0, "amplitude": signal.amplitude(plot["time"], node, start, stop)}


# ---- loop cut at n1 ----------------------------------------------------------

LOOP_DECK = """pnoise loop: aq_ddta and aq_rc in the core connection, cut at n1
.include {header}
{netlists}
.include {mixer_load}
.param code={code} step=0
.include {static_code}

* bias and DAC
Xbias  vdd 0 en iref vbn vcm aq_bias
Xdac   vdd 0 en c6 c5 c4 c3 c2 c1 c0 iref d7 d6 d5 d4 d3 d2 d1 d0 aq_dac
Cw_vcm vcm 0 40f
Cw_vbn vbn 0 40f

* tail sense
* Each slice passes a 0 V sense source, so the summed tail current can be read
* as a node for .noise. The F sources add step times each slice's current for
* the sensitivity run and are zero otherwise.
Vs7    t7 d7 0
Vs6    t6 d6 0
Vs5    t5 d5 0
Vs4    t4 d4 0
Vs3    t3 d3 0
Vs2    t2 d2 0
Vs1    t1 d1 0
Vs0    t0 d0 0
Fs7    t7 0 vs7 {{step}}
Fs6    t6 0 vs6 {{step}}
Fs5    t5 0 vs5 {{step}}
Fs4    t4 0 vs4 {{step}}
Fs3    t3 0 vs3 {{step}}
Fs2    t2 0 vs2 {{step}}
Fs1    t1 0 vs1 {{step}}
Fs0    t0 0 vs0 {{step}}
Btail  tail 0 v = i(vs7)+i(vs6)+i(vs5)+i(vs4)+i(vs3)+i(vs2)+i(vs1)+i(vs0)
Cw_t7  t7 0 20f
Cw_t6  t6 0 20f
Cw_t5  t5 0 20f
Cw_t4  t4 0 20f
Cw_t3  t3 0 20f
Cw_t2  t2 0 20f
Cw_t1  t1 0 20f
Cw_t0  t0 0 20f

* core, cut at n1
* Vloop carries the loop at DC, so the operating point is the closed loop's.
* It sits between the ON output with C1 (a few pF) and the adder's gate, so
* the gain read across it is the loop gain to within that capacitance ratio.
Xddta  vdd 0 en y1 vcm n2 vcm vbn t7 t6 t5 t4 t3 t2 t1 t0 w n2 n1 aq_ddta
Xrc    0 n1 n2 w aq_rc
Vloop  y1 n1 dc 0 ac 1

{output_loads}

.control
set num_threads=1
op
let pn_tail_a = v(tail)
let pn_vcm_v = v(vcm)
let pn_n1_v = v(n1)
let pn_n2_v = v(n2)
let pn_w_v = v(w)
echo "pn_tail_a = $&pn_tail_a"
echo "pn_vcm_v = $&pn_vcm_v"
echo "pn_n1_v = $&pn_n1_v"
echo "pn_n2_v = $&pn_n2_v"
echo "pn_w_v = $&pn_w_v"

ac lin {points} {f_start} {f_stop}
write pnoise_loop.raw v(n1) v(y1)

{noise_runs}

alterparam step={tail_step}
reset
ac lin {points} {f_start} {f_stop}
write pnoise_loop_raised.raw v(n1) v(y1)
echo "pn_done = 1"
.endc
.end
"""

# loop-referred noise at n1, and the noise of the summed tail and of VCM
NOISE_RUNS = (
    ("s_f0",       "n1",   "f0",     "inoise"),
    ("s_offset",   "n1",   "offset", "inoise"),
    ("tail_noise", "tail", "offset", "onoise"),
    ("vcm_noise",  "vcm",  "f0",     "onoise"),
)

LOOP_VALUES = ("tail_a", "vcm_v", "n1_v", "n2_v", "w_v", "s_f0", "s_offset", "tail_noise",
               "vcm_noise", "done")


def noise_runs(f0):
    frequencies = {"f0": f0, "offset": OFFSET_HZ}
    lines = []
    for index, (name, node, at, kind) in enumerate(NOISE_RUNS, start=1):
        frequency = frequencies[at]
        lines += [f"noise v({node}) vloop lin 1 {frequency} {frequency}",
                  f"setplot noise{index}",
                  f'echo "pn_{name} = $&{kind}_spectrum"']
    return "\n".join(lines)


def loop_runs(workdir, header, netlists, code, f0):
    deck = workdir / "pnoise_loop.sp"
    deck.write_text(LOOP_DECK.format(
        header=header, netlists="\n".join(f".include {path}" for path in netlists),
        mixer_load=trim.ROOT / "benches" / "mixer_load.spice",
        static_code=trim.ROOT / "benches" / "static_code.spice", code=code,
        points=1501, f_start=0.5 * f0, f_stop=2.0 * f0, noise_runs=noise_runs(f0),
        tail_step=TAIL_STEP, output_loads=trim.OUTPUT_LOADS.format(q="w")))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, text=True,
                                capture_output=True, timeout=LOOP_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PnoiseError(f"the loop runs took over {LOOP_TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (workdir / "pnoise_loop.log").write_text(output)
    values = {name: float(value) for name, value in
              re.findall(r"^pn_(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    faults = [fault for fault in ("Error", "error:", "aborted") if fault in output]
    missing = [name for name in LOOP_VALUES if name not in values]
    if result.returncode or faults or missing:
        raise PnoiseError(f"the loop runs failed (see {deck.with_suffix('.log').name}; "
                          f"missing {', '.join(missing) or 'nothing'})")
    check_operating_point(values)

    loops = []
    for name in ("pnoise_loop.raw", "pnoise_loop_raised.raw"):
        plot = rawfile.read(workdir / name)[-1]
        loops.append((plot["frequency"].real, plot["v(n1)"] / plot["v(y1)"]))
    return values, loops


def check_operating_point(values):
    """The closed loop's DC point, with the bias started and the core centred.

    A self-biased reference can settle at zero current in an operating point,
    which would read as a quiet loop."""
    if values["vcm_v"] < MIN_VCM_V or values["tail_a"] <= 0:
        raise PnoiseError(f"the bias is off at the operating point (VCM {values['vcm_v']:.3f} V, "
                          f"tail {values['tail_a'] * 1e6:.2f} uA)")
    for node in ("n1", "n2", "w"):
        offset = values[f"{node}_v"] - values["vcm_v"]
        if abs(offset) > MAX_DC_OFFSET_V:
            raise PnoiseError(f"{node} sits {offset * 1e3:.0f} mV from VCM at the operating point, "
                              "so the loop is latched rather than centred")


# ---- entry -------------------------------------------------------------------

def main(argv=None):
    workdir, header, netlists = trim.corner_workspace("pnoise", "phase-noise estimate at 100 kHz offset", argv)
    try:
        trim.check_extracted(netlists)
        running = running_figures(workdir, header, netlists)
        f0 = running["f0"]
        values, ((frequency, h), (_, h_raised)) = loop_runs(workdir, header, netlists,
                                                             running["code"], f0)
        q = loop_q(frequency, h, f0)
        f_loop = natural_frequency(frequency, h)
        exponent = tail_exponent(f_loop, natural_frequency(frequency, h_raised), TAIL_STEP)
        parts = estimate(values["s_f0"] ** 2, values["s_offset"] ** 2, running["amplitude"], q,
                         f0, OFFSET_HZ, values["tail_noise"] ** 2, values["tail_a"], exponent)
    except (PnoiseError, trim.TrimError, rawfile.RawFileError, signal.MeasurementError,
            subprocess.SubprocessError, OSError) as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 1

    total = dbc(sum(parts.values()))
    print(f"pnoise: estimate from .noise and AC runs at the operating point "
          f"(ngspice has no periodic noise analysis): {total:.1f} dBc/Hz at "
          f"{OFFSET_HZ / 1e3:.0f} kHz, code {running['code']}, f0 {f0 / 1e6:.4f} MHz", file=sys.stderr)
    print(f"l100k_dbc = {total:.4g}")
    print(f"l_white_dbc = {dbc(parts['white']):.4g}")
    if parts["flicker"] > 0:
        print(f"l_flicker_dbc = {dbc(parts['flicker']):.4g}")
    print(f"l_tail_dbc = {dbc(parts['tail']):.4g}")
    print(f"q_loop = {q:.4g}")
    print(f"s_in_nv = {values['s_f0'] * 1e9:.4g}")
    print(f"s_in_100k_nv = {values['s_offset'] * 1e9:.4g}")
    print(f"amplitude_mv = {running['amplitude'] * 1e3:.4g}")
    print(f"code = {running['code']}")
    print(f"f0_mhz = {f0 / 1e6:.6g}")
    print(f"f_loop_mhz = {f_loop / 1e6:.6g}")
    print(f"tail_ua = {values['tail_a'] * 1e6:.4g}")
    print(f"tail_noise_100k_pa = {values['tail_noise'] * 1e12:.4g}")
    print(f"tail_exponent = {exponent:.4g}")
    print(f"vcm_noise_nv = {values['vcm_noise'] * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
