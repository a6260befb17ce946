# ---------------------------------------------------------------------------
# drift.py : frequency over temperature after one 27 C trim
# ---------------------------------------------------------------------------
"""Drift after a single trim.

    python3 -m aq.drift --corner tt       by hand
    python3 -m aq.drift --signoff         as the drift bench of signoff

The macro is trimmed at 27 C with the corner's process and supply, and the
trimmed code is then run at -40 and 85 C. Each temperature has its own
ngspice session, because the header sets the temperature, and the two
checks run at once.
"""

import argparse
import concurrent.futures
import re
import sys

from aq import rawfile, signal, trim

TRIM_TEMP = 27
CHECK_TEMPS = (-40, 85)


def header_at(source, temp, path):
    """Copy of the model header with its temperature replaced."""
    text = open(source).read()
    new, count = re.subn(r"^\s*\.temp\s+\S+\s*$", f".temp {temp}", text, flags=re.M)
    if count != 1:
        raise trim.TrimError(f"{source} holds {count} .temp lines, not one")
    path.write_text(new)
    return path


def session_at(workdir, header, netlists, temp):
    folder = workdir / f"temp_{temp}"
    folder.mkdir(exist_ok=True)
    deck = trim.write_deck(folder, header_at(header, temp, folder / "header.spice"), netlists)
    return trim.Session(deck, folder)


def trimmed_code(workdir, header, netlists):
    session = session_at(workdir, header, netlists, TRIM_TEMP)
    try:
        code, figures = trim.trim_code(session)
        return code, figures["f_mhz"]
    finally:
        session.close()


def frequency_at(workdir, header, netlists, code, temp):
    session = session_at(workdir, header, netlists, temp)
    try:
        f_mhz = trim.final(session, code)["f_mhz"]
        print(f"drift: code {code:3d} at {temp} C  {f_mhz:.4f} MHz", file=sys.stderr)
        return f_mhz
    finally:
        session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="frequency over temperature after one 27 C trim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd")
    parser.add_argument("--signoff", action="store_true")
    args = parser.parse_args(argv)

    workdir, header, netlists = trim.workspace("drift", args.signoff, args.corner, None, args.vdd)
    try:
        trim.check_extracted(netlists)
        code, f_trim = trimmed_code(workdir, header, netlists)
        frequencies = {TRIM_TEMP: f_trim}

        # both temperatures at once, one ngspice session each
        with concurrent.futures.ThreadPoolExecutor(len(CHECK_TEMPS)) as pool:
            runs = {temp: pool.submit(frequency_at, workdir, header, netlists, code, temp)
                    for temp in CHECK_TEMPS}
            for temp, run in runs.items():
                frequencies[temp] = run.result()
    except (trim.TrimError, rawfile.RawFileError, signal.MeasurementError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    target_mhz = trim.TARGET_HZ / 1e6
    print(f"code = {code}")
    for temp in (-40, TRIM_TEMP, 85):
        label = f"m{-temp}" if temp < 0 else str(temp)
        print(f"f_{label}c_mhz = {frequencies[temp]:.6g}")
    deviation = max(abs(f - target_mhz) / target_mhz * 100 for f in frequencies.values())
    print(f"max_dev_pct = {deviation:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
