# ---------------------------------------------------------------------------
# merge.py : parallel transistors of an extracted netlist as one device each
# ---------------------------------------------------------------------------
"""Merge the parallel unit transistors of a Magic extraction.

    python3 layout/merge.py IN.spice OUT.spice

Magic writes each unit of a sliced or fingered device as its own transistor,
so the OTA's 310 input units alone are 310 BSIM4 instances, and a transient of
the drawn core runs about ten times slower than one of the schematic. Units
with the same model, gate, bulk, width and length whose drain and source join
the same two nets carry the same current and are written here as one device
with m = N, which is what Magic's own "ext2spice merge" does. The kit's models
scale their mismatch draw by 1/sqrt(l w mult), so the merged device also gets
mult = N: its one draw has the spread of the mean of N unit draws.

The junction areas and perimeters of the units are averaged after each unit
is turned to the group's drain-source order, so the total junction charge is
kept. Every capacitor, resistor and wiring C card is copied unchanged.
"""

import collections
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale letter (Magic writes 1.21188k)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"merge.py: not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def device(words):
    """Nets, model and parameters of one transistor card, or None."""
    if len(words) < 6 or not words[0][0] in "Xx" or "fet" not in words[5]:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            return None
        name, value = word.split("=", 1)
        params[name.lower()] = value
    if "m" in params or "mult" in params or "nf" in params and params["nf"] != "1":
        return None
    return words[1:5], words[5], params


def merge(lines):
    out = []
    groups = collections.OrderedDict()
    for line in lines:
        words = line.split()
        found = device(words) if words else None
        if found is None:
            if words and words[0].lower() == ".ends":
                out.extend(write(groups))
                groups.clear()
            out.append(line)
            continue
        (drain, gate, source, bulk), model, params = found
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, params.get("w"), params.get("l"))
        flipped = (drain, source) != ends
        if flipped:
            params = dict(params, ad=params.get("as", "0"), **{"as": params.get("ad", "0")},
                          pd=params.get("ps", "0"), ps=params.get("pd", "0"))
        groups.setdefault(key, {"name": words[0], "units": []})["units"].append(params)
    return out


def write(groups):
    cards = []
    for (model, gate, bulk, (drain, source), w, l), group in groups.items():
        units = group["units"]
        n = len(units)
        mean = {}
        for name in ("ad", "pd", "as", "ps"):
            mean[name] = sum(number(u.get(name, "0")) for u in units) / n
        card = (f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                f"ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g} "
                f"w={w} l={l}")
        if n > 1:
            card += f" m={n} mult={n}"
        cards.append(card)
    return cards


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    lines = open(argv[1]).read().splitlines()
    if not any(line.split()[:1] == [".subckt"] for line in lines):
        print(f"merge.py: {argv[1]} holds no subcircuit", file=sys.stderr)
        return 1
    merged = merge(lines)
    header = [f"* written by layout/merge.py from {argv[1]}: parallel units as one device (m = mult = N)"]
    with open(argv[2], "w") as out:
        out.write("\n".join(header + merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
