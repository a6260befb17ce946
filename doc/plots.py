# ---------------------------------------------------------------------------
# plots.py : datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
"""python3 doc/plots.py [RUN [DDTA_RUN]]

RUN defaults to build/signoff/arago_quad/spec, DDTA_RUN to the aq_ddta spec
folder beside it.
"""

import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from aq import rawfile, signal  # noqa: E402

OUT = pathlib.Path(__file__).resolve().parent / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot")


def raw(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; the curve needs that run's raw data")
    return path


def figures(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def waveforms(run):
    trim = figures(run / "trim" / "tt" / "command.log")
    code = int(trim["code"])
    plot = rawfile.read(raw(run / "trim" / "tt" / f"trim_{code}.raw"))[-1]
    t = plot["time"] * 1e6
    window = (t >= 28.0) & (t <= 29.0)
    fig, axis = plt.subplots(figsize=(5, 2.8), dpi=90)
    axis.plot(t[window], plot["v(iout)"][window], label="IOUT")
    axis.plot(t[window], plot["v(qout)"][window], label="QOUT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Buffer outputs at tt, trimmed code {code}, {trim['f_mhz']:.3f} MHz", fontsize=9)
    axis.legend(loc="upper right")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "iq_tt.png")


def law(run):
    fig, axis = plt.subplots(figsize=(5, 2.8), dpi=90)
    for corner in CORNERS:
        values = figures(run / "osc" / corner / "post.log")
        tail = np.array([values[f"itail_code{c}_ua"] for c in (0, 42, 127)])
        f = np.array([values[f"f_code{c}_mhz"] for c in (0, 42, 127)])
        line, = axis.plot(tail, f, "o", label=f"{corner}, a = {values['law_exponent']:.3f}")
        fit = np.linspace(tail[0], tail[-1], 50)
        axis.plot(fit, f[1] * np.sqrt(fit / tail[1]), "--", color=line.get_color(), linewidth=0.8)
    axis.axhline(8.0, color="grey", linewidth=0.8)
    axis.set_xlabel("tail current (uA)")
    axis.set_ylabel("f (MHz)")
    axis.set_title("Frequency at codes 0, 42, 127; dashed: square-root law", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "law.png")


def startup_folder(run):
    """The nominal tt run of the startup bench, else its lowest-numbered tt sample."""
    bench = run / "startup"
    if (bench / "tt").is_dir():
        return bench / "tt", "nominal"
    samples = []
    for folder in bench.glob("tt_sample_*"):
        match = re.fullmatch(r"tt_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            samples.append((int(match.group(1)), folder))
    if not samples:
        raise SystemExit(f"plots: {bench} holds no tt run")
    number, folder = min(samples)
    return folder, f"sample {number}"


def startup(run):
    folder, which = startup_folder(run)
    fig, axis = plt.subplots(figsize=(5, 2.8), dpi=90)
    top = 0.0
    for code, style in ((64, "-"), (0, "--")):
        plot = rawfile.read(raw(folder / f"startup{code}.raw"))[-1]
        t = plot["time"]
        for name, color in (("IOUT", "C0"), ("QOUT", "C1")):
            wave = plot[f"v({name.lower()})"]

            # Cycles are cut at the settled DC level, as the bench's own t90 does.
            level = signal.mean(*signal.window(t, wave, 16e-6, 20e-6))
            mids, amplitudes = signal.envelope(t, wave, level)
            axis.plot(mids * 1e6, amplitudes * 1e3, style, color=color, linewidth=1.0,
                      label=f"{name}, code {code}")
            top = max(top, amplitudes[mids > 16e-6].max() * 1e3)
    axis.axhline(150, color="grey", linewidth=0.8)
    axis.axvline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, 20)

    # The first cycles read the outputs' DC step after enable as amplitude,
    # so the axis stops above the settled level.
    axis.set_ylim(0, 1.4 * top)
    axis.set_xlabel("time (us), enable at 1 us")
    axis.set_ylabel("amplitude (mV)")
    axis.set_title(f"Start-up envelope at tt ({which}); grey: 150 mV", fontsize=9)
    axis.legend(loc="lower right", fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "startup.png")


def noise(ddta_run):
    folder = ddta_run / "noise" / "tt"
    plot = rawfile.read_plot(raw(folder / "noise.raw"), "spectral")
    code = re.search(r"^\.param\s+code=(\d+)", raw(folder / "run.sp").read_text(), re.M)
    if not code:
        raise SystemExit(f"plots: no code parameter in {folder / 'run.sp'}")
    f = plot["frequency"]
    density = plot["inoise_spectrum"] * 1e9
    at_1mhz = float(np.interp(6.0, np.log10(f), density))
    fig, axis = plt.subplots(figsize=(5, 2.8), dpi=90)
    axis.loglog(f, density, label="input-referred")
    axis.axhline(30, color="grey", linewidth=0.8, label="30 nV/rtHz")
    axis.plot([1e6], [at_1mhz], "o", color="C3", label=f"{at_1mhz:.1f} at 1 MHz")
    axis.set_xlabel("f (Hz)")
    axis.set_ylabel("nV/rtHz")
    axis.set_title(f"DDTA noise density at tt, extracted aq_ddta, code {code.group(1)}", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    low, high = axis.get_ylim()
    ticks = (10, 20, 30, 40, 50, 70, 100, 200, 500, 1000)
    axis.set_yticks([tick for tick in ticks if low <= tick <= high])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "noise.png")


def main():
    run = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/arago_quad/spec")
    ddta_run = run.parent.parent / "aq_ddta" / "spec"
    if len(sys.argv) > 2:
        ddta_run = pathlib.Path(sys.argv[2])
    OUT.mkdir(exist_ok=True)
    waveforms(run)
    law(run)
    startup(run)
    noise(ddta_run)


if __name__ == "__main__":
    main()
