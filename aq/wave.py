# ---------------------------------------------------------------------------
# wave.py : I/Q figures of a transient raw file
# ---------------------------------------------------------------------------

import argparse
import re
import sys

from aq.rawfile import RawFileError, read
from aq.signal import MeasurementError, amplitude, frequency, phase_lead_deg, thd_pct

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    """Time in seconds, with an optional SPICE suffix (2u, 2us, 2e-6)."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+?)\s*([fpnum]?)s?\s*", text)
    try:
        return float(match.group(1)) * SUFFIXES[match.group(2)]
    except (AttributeError, ValueError):
        raise argparse.ArgumentTypeError(f"not a time: '{text}'") from None


def transient(path, number):
    plots = [plot for plot in read(path) if plot.names[0].lower() == "time"]
    if not plots:
        raise RawFileError(f"{path}: no transient plot")
    if number is None:
        if len(plots) > 1:
            raise RawFileError(f"{path}: {len(plots)} transient plots, choose one with --plot")
        number = 1
    if not 1 <= number <= len(plots):
        raise RawFileError(f"{path}: no transient plot {number} (has {len(plots)})")
    return plots[number - 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aq.wave",
                                     description="Frequency, phase, amplitude and THD "
                                                 "of the I and Q outputs.")
    parser.add_argument("rawfile")
    parser.add_argument("--i", required=True, metavar="NODE", help="I output node")
    parser.add_argument("--q", required=True, metavar="NODE", help="Q output node")
    parser.add_argument("--from", dest="start", required=True, type=seconds, metavar="T0")
    parser.add_argument("--to", dest="stop", required=True, type=seconds, metavar="T1")
    parser.add_argument("--plot", type=int, metavar="N",
                        help="transient plot number when the file holds several (from 1)")
    args = parser.parse_args(argv)

    try:
        plot = transient(args.rawfile, args.plot)
        t, i, q = plot.scale, plot[args.i], plot[args.q]
        window = (args.start, args.stop)
        figures = [
            ("f_mhz",     f"{frequency(t, i, *window) / 1e6:.6f}"),
            ("phase_deg", f"{phase_lead_deg(t, i, q, *window):.4f}"),
            ("amp_i_mv",  f"{amplitude(t, i, *window) * 1e3:.3f}"),
            ("amp_q_mv",  f"{amplitude(t, q, *window) * 1e3:.3f}"),
            ("thd_i_pct", f"{thd_pct(t, i, *window):.4f}"),
        ]
    except (RawFileError, MeasurementError) as error:
        print(f"aq.wave: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
