# ---------------------------------------------------------------------------
# plots.py : datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
"""python3 doc/plots.py [RUN]   (RUN defaults to build/signoff/arago_quad/spec)"""

import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from aq import rawfile  # noqa: E402

OUT = pathlib.Path(__file__).resolve().parent / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot")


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
    plot = rawfile.read(run / "trim" / "tt" / f"trim_{code}.raw")[-1]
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


def main():
    run = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/arago_quad/spec")
    OUT.mkdir(exist_ok=True)
    waveforms(run)
    law(run)


if __name__ == "__main__":
    main()
