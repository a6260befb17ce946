# ---------------------------------------------------------------------------
# sweep.py : model frequency at all 128 codes and corners
# ---------------------------------------------------------------------------
"""Model sweep over every trim code at each corner of a sign-off run.

    python3 -m aq.sweep [--run DIR]       DIR defaults to build/signoff/arago_quad/spec

Each corner's model header, closed-loop transistor points and trimmed code
are read from the model and trim benches' folders of that run. Limit misses
are written to the record, not raised; the command fails only when the
record cannot be made.
"""

import argparse
import csv
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build" / "signoff" / "arago_quad" / "spec"
CSV_PATH = ROOT / "doc" / "sweep.csv"
PLOT_PATH = ROOT / "doc" / "plots" / "sweep.png"
CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(128)

TARGET_HZ      = 8.00e6
RANGE_LOW_HZ   = 7.60e6
RANGE_HIGH_HZ  = 8.40e6
STEP_MAX_PCT   = 2.0
UNSETTLED_PPM  = 100.0
VVP_TIMEOUT_S  = 1800

POINTS_HEADER = ["code", "f_transistors_hz", "f_model_hz", "error_pct"]
FIELDS = ["corner", "code", "f_model_hz", "step_pct", "f_transistors_hz", "trimmed", "status"]


class SweepError(RuntimeError):
    pass


# ---- inputs of one corner --------------------------------------------------

def corner_inputs(run, corner):
    """Model folder, transistor points and trimmed code of one corner."""
    model = run / "model" / corner
    trim_log = run / "trim" / corner / "command.log"
    if not model.is_dir():
        raise SweepError(f"{model} is missing (no model bench run at {corner})")
    for path in (model / "aq_osc_params.svh", model / "model_points.csv", trim_log):
        if not path.is_file():
            raise SweepError(f"{path} is missing")
    return model, read_points(model / "model_points.csv"), trimmed_code(trim_log)


def read_points(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]][:len(POINTS_HEADER)] != POINTS_HEADER:
        raise SweepError(f"{path}: header is not {','.join(POINTS_HEADER)}")
    points = {}
    for number, row in enumerate(rows[1:], start=2):
        # fit codes that the transistors did not run
        if not row or (len(row) > 1 and not row[1].strip()):
            continue
        try:
            code, f_hz = int(row[0]), float(row[1])
        except (IndexError, ValueError):
            raise SweepError(f"{path}, line {number}: cannot read {row}") from None
        if code not in CODES or not f_hz > 0:
            raise SweepError(f"{path}, line {number}: code {code} at {f_hz} Hz")
        points[code] = f_hz
    if not points:
        raise SweepError(f"{path} holds no point")
    return points


def trimmed_code(path):
    found = re.findall(r"^code = (\d+)\s*$", pathlib.Path(path).read_text(), re.M)
    if not found:
        raise SweepError(f"{path} holds no 'code = N' line")
    if len(set(found)) > 1:
        raise SweepError(f"{path} names more than one code ({', '.join(sorted(set(found)))})")
    return int(found[0])


# ---- the model in Icarus ---------------------------------------------------

LINE = re.compile(r"^sweep_code (\d+) f_hz (\S+) drift_ppm (\S+)\s*$", re.M)
FATAL = re.compile(r"sweep: (no oscillation|output not finite)\b.* at code (\d+)")


def compile_testbench(include, binary):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SweepError(f"{tool} is not installed")
    result = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-o", str(binary),
                             str(ROOT / "model" / "aq_osc.sv"), str(ROOT / "model" / "tb_sweep.sv")],
                            text=True, capture_output=True)
    if result.returncode:
        raise SweepError(f"iverilog failed with {include}: {result.stderr.strip()[-600:]}")


def sweep_codes(simulate):
    """Frequencies and failures of every code.

    simulate(first_code) runs the testbench from that code and returns
    (exit status, output). The testbench stops at the first code that does
    not oscillate or gives a non-finite output, so the run is resumed at the
    code after it until every code has a result."""
    frequencies, drifts, failures = {}, {}, {}
    first = 0
    for _ in CODES:
        status, output = simulate(first)
        for code, f_hz, drift in LINE.findall(output):
            frequencies[int(code)] = float(f_hz)
            drifts[int(code)] = float(drift)
        fatal = FATAL.search(output)
        if fatal:
            code = int(fatal.group(2))
            if code < first or code in frequencies:
                raise SweepError(f"the testbench stopped at code {code}, out of order")
            failures[code] = fatal.group(1).replace(" ", "_")
            first = code + 1
        elif status or not re.search(r"\$finish called", output):
            raise SweepError(f"the testbench ended with status {status}: {output.strip()[-600:]}")
        else:
            first = 128
        if first >= 128:
            break
    missing = [code for code in CODES if code not in frequencies and code not in failures]
    if missing:
        raise SweepError(f"the testbench gave no result at codes {missing[:8]}")
    return frequencies, drifts, failures


def run_model(model):
    with tempfile.TemporaryDirectory(prefix="aq_sweep_") as folder:
        binary = pathlib.Path(folder) / "tb_sweep.vvp"
        compile_testbench(model, binary)

        def simulate(first_code):
            try:
                result = subprocess.run(["vvp", "-n", str(binary), f"+first_code={first_code}"],
                                        cwd=folder, text=True, capture_output=True,
                                        timeout=VVP_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise SweepError(f"vvp ran over {VVP_TIMEOUT_S} s from code {first_code}") from None
            return result.returncode, result.stdout + result.stderr

        return sweep_codes(simulate)


# ---- record ----------------------------------------------------------------

def corner_rows(corner, frequencies, drifts, failures, points, trimmed):
    """One row a code, with its step to the next code and every failure."""
    rows = []
    for code in CODES:
        f_hz = frequencies.get(code)
        f_next = frequencies.get(code + 1)
        step = (f_next / f_hz - 1) * 100 if f_hz and f_next else None
        status = [failures[code]] if code in failures else []
        if code == 0 and f_hz is not None and f_hz > RANGE_LOW_HZ:
            status.append("range_low")
        if code == 127 and f_hz is not None and f_hz < RANGE_HIGH_HZ:
            status.append("range_high")
        if step is not None and abs(step) > STEP_MAX_PCT:
            status.append("step")
        if step is not None and step <= 0:
            status.append("not_monotonic")
        if abs(drifts.get(code, 0.0)) > UNSETTLED_PPM:
            status.append("unsettled")
        rows.append({
            "corner": corner,
            "code": code,
            "f_model_hz": f_hz,
            "step_pct": step,
            "f_transistors_hz": points.get(code),
            "trimmed": code == trimmed,
            "status": ";".join(status) or "ok",
        })
    return rows


def write_csv(path, run, rows, label=None):
    def cell(name, value):
        if value is None:
            return ""
        if name == "trimmed":
            return "yes" if value else ""
        if name == "step_pct":
            return f"{value:.4f}"
        if name.startswith("f_"):
            return f"{value:.6e}"
        return str(value)

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# sweep.csv : generated by aq/sweep.py, do not edit\n")
        handle.write(f"# from {label or 'the sign-off run'} in {display(run)} (model and trim benches)\n")
        handle.write(f"# limits: code 0 <= {RANGE_LOW_HZ / 1e6:.2f} MHz, code 127 >= "
                     f"{RANGE_HIGH_HZ / 1e6:.2f} MHz, adjacent step <= {STEP_MAX_PCT:.1f}%\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for row in rows:
            writer.writerow([cell(name, row[name]) for name in FIELDS])


def display(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def summary(corner, rows):
    f = {row["code"]: row["f_model_hz"] for row in rows}
    steps = [row for row in rows if row["step_pct"] is not None]
    worst = max(steps, key=lambda row: abs(row["step_pct"]), default=None)
    trimmed = next((row for row in rows if row["trimmed"]), None)
    failed = [f"{row['code']} {row['status']}" for row in rows if row["status"] != "ok"]

    def mhz(value):
        return "none" if value is None else f"{value / 1e6:.4f} MHz"

    lines = [f"sweep {corner}: code 0 {mhz(f[0])}, code 127 {mhz(f[127])}"]
    if worst:
        lines.append(f"  largest step {worst['step_pct']:.3f}% from code {worst['code']} "
                     f"to {worst['code'] + 1}")
    if trimmed:
        lines.append(f"  trimmed code {trimmed['code']}, model {mhz(trimmed['f_model_hz'])}")
    lines.append(f"  failures: {', '.join(failed) if failed else 'none'}")
    return "\n".join(lines)


# ---- plot ------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SweepError("matplotlib is not installed (requirements-plots.txt)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def plot(path, rows, plt):
    fig, (axis, step_axis) = plt.subplots(2, 1, figsize=(5, 3.6), dpi=90, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.2]})
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner]
        codes = [row["code"] for row in mine if row["f_model_hz"]]
        f_mhz = [row["f_model_hz"] / 1e6 for row in mine if row["f_model_hz"]]
        line, = axis.plot(codes, f_mhz, linewidth=1, label=corner)
        color = line.get_color()
        points = [(row["code"], row["f_transistors_hz"] / 1e6) for row in mine if row["f_transistors_hz"]]
        if points:
            axis.plot(*zip(*points), "o", markersize=4, markerfacecolor="none", color=color)
        for row in mine:
            if row["trimmed"] and row["f_model_hz"]:
                axis.plot(row["code"], row["f_model_hz"] / 1e6, "*", markersize=9, color=color)
        steps = [(row["code"] + 0.5, row["step_pct"]) for row in mine if row["step_pct"] is not None]
        if steps:
            step_axis.plot(*zip(*steps), linewidth=0.8, color=color)

    axis.axhline(TARGET_HZ / 1e6, color="grey", linewidth=0.8)
    axis.axhline(RANGE_LOW_HZ / 1e6, color="grey", linewidth=0.8, linestyle="--")
    axis.axhline(RANGE_HIGH_HZ / 1e6, color="grey", linewidth=0.8, linestyle="--")
    axis.plot([], [], "ko", markersize=4, markerfacecolor="none", label="transistors")
    axis.plot([], [], "k*", markersize=8, label="trimmed")
    axis.set_ylabel("f (MHz)")
    axis.set_title("Model frequency at every code; dashed: range limits", fontsize=9)
    axis.legend(loc="upper left", fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    step_axis.axhline(STEP_MAX_PCT, color="grey", linewidth=0.8, linestyle="--")
    largest = max((abs(row["step_pct"]) for row in rows if row["step_pct"] is not None), default=0.0)
    step_axis.set_ylim(0, max(1.25 * STEP_MAX_PCT, 1.1 * largest))
    step_axis.set_xlabel("code")
    step_axis.set_ylabel("step (%)")
    step_axis.grid(True, alpha=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


# ---- entry -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model frequency at every code and corner")
    parser.add_argument("--run", type=pathlib.Path, default=DEFAULT_RUN)
    parser.add_argument("--label", help="names the run, e.g. 'the CI run of commit abc1234'")
    args = parser.parse_args(argv)

    try:
        plt = pyplot()
        inputs = {corner: corner_inputs(args.run, corner) for corner in CORNERS}
        rows = []
        for corner, (model, points, trimmed) in inputs.items():
            print(f"sweep: {corner}, model from {display(model)}", file=sys.stderr)
            frequencies, drifts, failures = run_model(model)
            rows += corner_rows(corner, frequencies, drifts, failures, points, trimmed)
        write_csv(CSV_PATH, args.run, rows, args.label)
        plot(PLOT_PATH, rows, plt)
    except (SweepError, OSError, subprocess.SubprocessError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(summary(corner, [row for row in rows if row["corner"] == corner]))
    print(f"sweep: wrote {display(CSV_PATH)} and {display(PLOT_PATH)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
