# ---------------------------------------------------------------------------
# datasheet.py : datasheet from the last sign-off run
# ---------------------------------------------------------------------------
"""python3 doc/datasheet.py [--run build/signoff] [--label TEXT]"""

import argparse
import csv
import json
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from aq import trim  # noqa: E402

CONFIGS = ("arago_quad", "aq_ddta", "aq_core")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "extracted", "schematic", "model")
CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_FIGURES = ("code", "f_mhz", "f_err_pct")
PINS = (
    ("VDD", "supply", "Positive supply"),
    ("VSS", "supply", "Ground"),
    ("EN", "input", "Enable, active high"),
    ("CODE[6:0]", "input",
     "Trim code, CODE[6] the MSB, held static. A higher code gives more tail "
     "current and a higher frequency."),
    ("IOUT", "output", "In-phase output from a source follower, leading QOUT by 90 deg"),
    ("QOUT", "output", "Quadrature output from a source follower"),
)
WIDTH = 79
NONE = "\u2013"


class DatasheetError(Exception):
    pass


# ---- text helpers ---------------------------------------------------------

def escape(text):
    text = text.replace("\\", "\\\\")
    text = re.sub(r"([*|`])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def number(value):
    if value is None:
        return NONE
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def joined(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def paragraph(text):
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def title(text, rule="="):
    return f"{text}\n{rule * len(text)}"


def list_table(intro, header, rows, widths=None):
    lines = [paragraph(intro), "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for column, cell in enumerate(row):
            lead = "   * - " if column == 0 else "     - "
            wrapped = textwrap.wrap(str(cell), WIDTH - len(lead), break_long_words=False,
                                    break_on_hyphens=False) or [NONE]
            lines.append(lead + wrapped[0])
            lines += [" " * len(lead) + more for more in wrapped[1:]]
    return "\n".join(lines)


def figure(path, caption):
    return "\n".join([f".. figure:: {path}", "", "   " + textwrap.fill(
        caption, WIDTH - 3, break_long_words=False, break_on_hyphens=False,
        subsequent_indent="   ")])


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def committed_in(path):
    """Short hash of the last commit that touched path, or None."""
    try:
        relative = path.resolve().relative_to(ROOT)
    except ValueError:
        return None
    return git("log", "-1", "--format=%h", "--", str(relative)) or None


def need(path, what):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing ({what})")
    return path


# ---- configurations -------------------------------------------------------

def load_config(configs, name):
    """Rows and corners of a configuration with its included files, in order."""
    def read(path):
        try:
            data = tomllib.loads(need(path, "a sign-off configuration").read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        includes = data.get("include", [])
        merged = {"spec": [], "corner": []}
        for include in [includes] if isinstance(includes, str) else includes:
            inner = read(configs.parent / include)
            merged["spec"] += inner["spec"]
            merged["corner"] += inner["corner"]
        merged["spec"] += data.get("spec", [])
        merged["corner"] += data.get("corner", [])
        return merged

    config = read(configs / f"{name}.toml")
    if not config["corner"]:
        raise DatasheetError(f"{configs / name}.toml names no corner")
    return config


# ---- run ------------------------------------------------------------------

def read_report(folder):
    path = need(folder / "report.json", "run make signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str):
        raise DatasheetError(f"{path}: no verdict")
    return verdict


def split_cells(line, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{where}: not a table line: {line}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    lines = [line.strip() for line in need(path, "the run's spec table").read_text().splitlines()]
    lines = [line for line in lines if line]
    if len(lines) < 2 or split_cells(lines[0], f"{path}: line 1") != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_COLUMNS)}")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise DatasheetError(f"{path}: line 2 is not the header rule")
    rows = []
    for count, line in enumerate(lines[2:], start=3):
        cells = split_cells(line, f"{path}: line {count}")
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: line {count} has {len(cells)} cells, "
                                 f"not {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def read_values(path):
    with need(path, "the run's spec values").open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
        values = []
        for line in reader:
            where = f"{path}: line {reader.line_num}"
            if not line:
                continue
            if len(line) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{where} has {len(line)} fields, not {len(VALUE_COLUMNS)}")
            entry = dict(zip(VALUE_COLUMNS, line))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{where}: '{entry['value']}' is not a number") from None
            if entry["netlist"] not in NETLISTS:
                raise DatasheetError(f"{where}: netlist '{entry['netlist']}' is not one of "
                                     f"{', '.join(NETLISTS)}")
            values.append(entry)
    return values


def limit_text(text, where):
    match = re.fullmatch(r"at (most|least) ([-+0-9.eE]+)", text)
    if not match:
        raise DatasheetError(f"{where}: limit '{text}' is not 'at most N' or 'at least N'")
    return ("<= " if match.group(1) == "most" else ">= ") + match.group(2)


def status_word(text, stretch, where):
    if stretch:
        return "stretch"
    lowered = text.lower()
    if "not measured" in lowered:
        return "not measured"
    if re.search(r"\bmissed\b|\bno value\b|\bnot met\b|\bfail|\bpending\b|\bopen\b|"
                 r"out of reach", lowered):
        return "unmet"
    if re.match(r"met\b", lowered):
        return "met"
    raise DatasheetError(f"{where}: status '{text}' is not understood")


def place(where):
    """'ss_cold temp=85 vdd=1.62' as 'ss_cold, 85 C, 1.62 V'."""
    words = where.split()
    if not words:
        return NONE
    parts = [words[0]]
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            parts.append(f"sample {rest.pop(0)}")
        elif word.startswith("temp="):
            parts.append(f"{word[5:]} C")
        elif word.startswith("vdd="):
            parts.append(f"{word[4:]} V")
        else:
            parts.append(word)
    return ", ".join(parts)


def extracted_cells(folder, bench):
    """Cells that the bench's runs read by their extraction."""
    runs = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"{folder / 'spec' / bench} holds no run with its cells.spice")
    text = runs[0].read_text()
    return re.findall(r"^\*\s*(\S+), extracted", text, re.M)


def source(folder, bench, labels):
    if not labels:
        return NONE
    if len(labels) > 1:
        return " and ".join(sorted(labels))
    label = next(iter(labels))
    if label == "model":
        return "model"
    cells = extracted_cells(folder, bench)
    if "aq_core" in cells:
        return "extracted core"
    if cells:
        return "extracted " + ", ".join(cells)
    return "extracted layout" if label in ("layout", "extracted") else "schematic"


def typical(values):
    nominal = [entry["value"] for entry in values if entry["where"] == "tt"]
    if nominal:
        return nominal[0]
    samples = [entry["value"] for entry in values
               if re.fullmatch(r"tt sample \d+", entry["where"])]
    if samples:
        return sum(samples) / len(samples)
    return None


def expected_runs(spec, corners):
    """Runs per corner that a row is judged on."""
    count = spec.get("samples", 1)
    for choices in spec.get("at", {}).values():
        count *= len(choices) if isinstance(choices, list) else 1
    return {corner: count for corner in spec.get("corners", corners)}


def run_figures(folder, figure):
    """Values of one figure read from each run's logs, for a row that signoff
    leaves out of values.csv because some of its runs gave no value."""
    bench, name = figure.split(".", 1)
    runs = folder / "spec" / bench
    if not runs.is_dir():
        return []
    found = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.M)
    for path in sorted(runs.iterdir()):
        if not path.is_dir():
            continue
        text = "".join(log.read_text(errors="replace") for log in sorted(path.glob("*.log")))
        match = pattern.search(text)
        if match is None:
            continue
        corner = next((c for c in ("ss_cold", "ff_hot", "tt") if path.name.startswith(c)), None)
        if corner is None:
            raise DatasheetError(f"{path}: no corner in the run folder's name")
        rest = path.name[len(corner):].strip("_").split("_")
        where = [corner]
        while rest and rest[0]:
            word = rest.pop(0)
            if word in ("sample", "temp", "vdd") and rest:
                value = rest.pop(0)
                where.append(f"sample {value}" if word == "sample" else f"{word}={value}")
        found.append({"row": None, "where": " ".join(where), "value": float(match.group(1)),
                      "netlist": "logs"})
    return found


def characteristics(run, configs):
    """Rows of every configuration, with the run's verdicts."""
    rows, verdicts = [], {}
    for name in CONFIGS:
        folder = run / name
        verdicts[name] = read_report(folder)
        config = load_config(configs, name)
        corners = [corner["name"] for corner in config["corner"]]
        table = read_table(folder / "spec" / "table.md")
        values = read_values(folder / "spec" / "values.csv")
        by_about = {spec.get("about", spec["name"]): spec for spec in config["spec"]}
        by_name = {spec["name"]: spec for spec in config["spec"]}
        for entry in values:
            if entry["row"] not in by_name:
                raise DatasheetError(f"{folder}/spec/values.csv: row '{entry['row']}' is not "
                                     f"in {configs / name}.toml")
        for line in table:
            where = f"{folder}/spec/table.md, row '{line['Row'][:40]}'"
            spec = by_about.get(line["Row"])
            if spec is None:
                raise DatasheetError(f"{where}: no row of {configs / name}.toml has this text")
            own = [entry for entry in values if entry["row"] == spec["name"]]
            from_logs = False
            if not own and line["Status"].strip() == "not measured":
                own = run_figures(folder, spec["figure"])
                from_logs = bool(own)
            try:
                worst = float(line["Worst"]) if line["Worst"] else None
            except ValueError:
                raise DatasheetError(f"{where}: worst '{line['Worst']}' is not a number") from None
            if worst is not None and not own:
                raise DatasheetError(f"{where}: a worst figure but no line in values.csv")
            worst_where = line["Where"]

            # A row with runs that gave no value may leave its worst figure out of the
            # table, so it is taken from the values that the run did give.
            if worst is None and own:
                pick = min if "min" in spec else max
                chosen = pick(own, key=lambda entry: entry["value"])
                worst, worst_where = chosen["value"], chosen["where"]
            missing = {}
            for corner, count in expected_runs(spec, corners).items():
                found = sum(1 for entry in own if entry["where"].split()[0] == corner)
                if found < count:
                    missing[corner] = (count - found, count)
            rows.append({
                "name": spec["name"],
                "about": line["Row"],
                "limit": limit_text(line["Limit"], where),
                "worst": worst,
                "where": place(worst_where) if worst is not None else NONE,
                "typical": typical(own),
                "unit": line["Unit"],
                "source": source(folder, spec["figure"].split(".")[0],
                                 {"schematic"} if from_logs else {entry["netlist"] for entry in own}),
                "status": ("unmet" if from_logs else
                           status_word(line["Status"], spec.get("stretch", False), where)),
                "missing": missing,
                "samples": spec.get("samples"),
                "at": spec.get("at"),
            })
    return rows, verdicts


def trim_results(run):
    """Trimmed code and figures at each corner, and the search steps at tt."""
    results, steps = {}, []
    for corner in CORNERS:
        path = need(run / "arago_quad" / "spec" / "trim" / corner / "command.log",
                    "the trim bench's log")
        figures, searched = {}, []
        for count, line in enumerate(path.read_text().splitlines(), start=1):
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in TRIM_FIGURES:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: line {count}: '{line}' has no number") from None
                continue
            match = re.match(r"^trim: (code|final run at code)\s+(\d+)\s+([0-9.]+) MHz\s*$", line)
            if match:
                searched.append((int(match.group(2)), float(match.group(3)),
                                 "final" if match.group(1) != "code" else "search"))
        for key in TRIM_FIGURES:
            if key not in figures:
                raise DatasheetError(f"{path}: no '{key} = ...' line")
        if not searched:
            raise DatasheetError(f"{path}: no 'trim: code N F MHz' line")
        results[corner] = figures
        if corner == "tt":
            steps = searched
    return results, steps


def read_pending(path):
    rows = []
    for count, line in enumerate(need(path, "the open items").read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.strip().split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: line {count} has a key but no reason")
        rows.append(parts)
    return rows


# ---- project files --------------------------------------------------------

def block_diagram():
    path = need(ROOT / "README.rst", "the block diagram")
    lines = path.read_text().splitlines()
    try:
        start = next(n for n, line in enumerate(lines) if line.strip().endswith("Block diagram"))
        literal = next(n for n in range(start, len(lines)) if lines[n].rstrip().endswith("::"))
    except StopIteration:
        raise DatasheetError(f"{path}: no literal block under 'Block diagram'") from None
    block = []
    for line in lines[literal + 1:]:
        if line.strip() and not line.startswith(" "):
            break
        block.append(line.rstrip())
    while block and not block[0]:
        block.pop(0)
    while block and not block[-1]:
        block.pop()
    if not any(block):
        raise DatasheetError(f"{path}: the block diagram is empty")
    return "\n".join(block)


def check_pins():
    path = need(ROOT / "cells" / "aq_top.spice", "the macro's ports")
    match = re.search(r"^\.subckt\s+aq_top\s+(.*)$", path.read_text(), re.M)
    if not match:
        raise DatasheetError(f"{path}: no .subckt aq_top line")
    ports = []
    for port in match.group(1).split():
        bus = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        name = f"{bus.group(1)}[6:0]" if bus else port
        if name not in ports:
            ports.append(name)
    listed = [pin for pin, _, _ in PINS]
    if ports != listed:
        raise DatasheetError(f"{path}: aq_top has ports {' '.join(ports)}, "
                             f"the pin table {' '.join(listed)}")


def mixer_load():
    """Elements of the mixer input model with the comment above each group."""
    path = need(ROOT / "benches" / "mixer_load.spice", "the application circuit")
    elements, role = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*-") or set(line.strip()) <= {"*", "-"}:
            continue
        if words[0] == "*":
            role = " ".join(words[1:])
            continue
        if words[0].startswith("*") or words[0].lower().startswith((".subckt", ".ends")):
            continue
        name = words[0]
        if name[0] in "Xx":
            model = next((w for w in words if w.startswith("sky130_")), None)
            if model is None:
                raise DatasheetError(f"{path}: '{line}' names no kit device")
            nodes = words[1:words.index(model)]
            sizes = dict(re.findall(r"\b([WL])=([0-9.]+)", line))
            device = model.replace("sky130_fd_pr__", "")
            if sizes:
                device += f", W {sizes.get('W', '?')} um, L {sizes.get('L', '?')} um"
        elif name[0] in "Cc":
            value = re.fullmatch(r"([0-9.]+)([fpn])", words[3].lower())
            if not value:
                raise DatasheetError(f"{path}: '{line}' has no value in f, p or n")
            nodes, device = words[1:3], f"capacitor, {value.group(1)} {value.group(2)}F"
        else:
            raise DatasheetError(f"{path}: '{line}' is not an element the datasheet knows")
        if role is None:
            raise DatasheetError(f"{path}: '{name}' has no comment above it")
        elements.append((name, " ".join(nodes), device, role[0].upper() + role[1:]))
    if not elements:
        raise DatasheetError(f"{path}: no element")
    return elements


def harness_sources():
    path = need(ROOT / "benches" / "top_harness.spice", "the mixer bias")
    found = {}
    for name in ("vlo", "vmx"):
        match = re.search(rf"^V{name[1:]}\s+{name}\s+0\s+([0-9.]+)\s*$", path.read_text(),
                          re.M | re.I)
        if not match:
            raise DatasheetError(f"{path}: no source for {name}")
        found[name] = match.group(1)
    return found


# ---- sections -------------------------------------------------------------

def description():
    return "\n\n".join([title("1. Description"), paragraph(
        "arago-quad is a trimmed 8.00 MHz I/Q sine oscillator for the low-IF receiver "
        "of a SKY130 radio chip, built as a 1.8 V analog hard macro. Its core is a "
        "differential difference transconductance amplifier (DDTA), built from an adder "
        "and a dual-output OTA and closed around one resistor and two grounded MIM "
        "capacitors. "
        "The OTA's input pair is cut into binary slices, each tailed by one line of a "
        "7-bit trim DAC, so gm follows the tail current at a fixed current density and "
        "the frequency follows its square root."), paragraph(
        "A constant-gm reference on the same poly resistor as the RC network sets the "
        "DAC's unit current, and a filtered divider with a native follower gives the "
        "common-mode voltage VCM. Two source-follower buffers drive the I and Q outputs "
        "into the receiver's mixer inputs. A production trim writes the one code that "
        "puts the oscillator nearest 8.00 MHz (section 5)."), list_table(
        "The macro is specified over the operating conditions below.",
        ["Parameter", "Min", "Typ", "Max", "Unit"],
        [["Supply voltage VDD", "1.62", "1.80", "1.98", "V"],
         ["Ambient temperature", "-40", "27", "85", "C"]])])


def diagram():
    return "\n\n".join([title("2. Block diagram"), paragraph(
        "The oscillator core aq_core holds the DDTA (aq_adder and aq_ota) and the RC "
        "network aq_rc, and is drawn as one layout. The bias, the trim DAC and the "
        "buffers are placed from their schematics."), "::", block_diagram()])


def pins():
    check_pins()
    return "\n\n".join([title("3. Pins"), list_table(
        "The ports of aq_top are listed below.",
        ["Pin", "Direction", "Function"], [list(pin) for pin in PINS], [12, 10, 50])])


def electrical(rows, verdicts, corners, label):
    order = {"PASS": 0, "OPEN": 1, "PARTIAL": 2, "FAIL": 3, "ERROR": 4}
    grouped = {}
    for name, verdict in verdicts.items():
        grouped.setdefault(verdict, []).append(name)
    verdict_text = joined(f"{verdict} for {joined(names)}"
                          for verdict, names in sorted(grouped.items(),
                                                       key=lambda item: order.get(item[0], 9)))
    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                    str(corner["temp"]), corner.get("res", "nominal"),
                    corner.get("cap", "nominal")] for corner in corners]
    samples = sorted({row["samples"] for row in rows if row["samples"]})
    extremes = next((row["at"] for row in rows if row["at"]), None)
    parts = [title("4. Electrical characteristics"), paragraph(
        f"Every figure below comes from {label}, whose sign-off verdict was "
        f"{verdict_text}."), list_table(
        "The rows are judged at the corners below, which set the process, the supply, "
        "the temperature and the corners of the poly resistor and the MIM capacitors.",
        ["Corner", "Process", "VDD (V)", "Temperature (C)", "R", "C"], corner_rows)]
    where_text = []
    if samples:
        where_text.append(f"A row whose worst case names a sample draws "
                          f"{joined(str(n) for n in samples)} mismatch samples at each "
                          f"corner, and its typical figure is the mean of the tt samples.")
    if extremes:
        combos = joined(f"{joined(str(v) for v in values)} {'C' if key == 'temp' else 'V'}"
                        for key, values in sorted(extremes.items()))
        where_text.append(f"A row whose worst case names a temperature and a supply "
                          f"is judged at every combination of {combos} at each corner, and "
                          f"has no typical figure.")
    parts.append(paragraph(
        "Each row gives its limit, the worst figure over the corners with the corner "
        "or extreme where it occurs, and the typical figure at tt. " + " ".join(where_text)
        + " The source names the netlist simulated. \"Extracted core\" is aq_core as "
        "extracted from its layout with the bias, DAC and buffers from their schematics, "
        "and \"extracted aq_ddta\" is the drawn DDTA alone, fed by its testbench. A "
        "stretch row gates nothing. The open items of section 8 give the causes of the "
        "unmet rows."))
    table_rows = [[escape(row["about"][:1].upper() + row["about"][1:]), row["name"],
                   row["limit"], number(row["worst"]), row["where"], number(row["typical"]),
                   row["unit"], row["source"], row["status"]] for row in rows]
    parts.append(list_table(
        "The characteristics of the run are given below.",
        ["Parameter", "Row", "Limit", "Worst", "At", "Typ", "Unit", "Source", "Status"],
        table_rows, [30, 12, 8, 8, 12, 8, 7, 10, 8]))
    notes = reading_notes(rows, noise_code())
    if notes:
        parts.append(paragraph(" ".join(notes)))
    missed = []
    for row in rows:
        if row["missing"]:
            counts = [f"{lost} of {count} at {corner}"
                      for corner, (lost, count) in row["missing"].items()]
            missed.append(f"- {row['name']}: no value in {joined(counts)}")
    if missed:
        parts.append(paragraph("Runs that gave no value, because the outputs did not "
                               "settle or a measurement failed, are counted below. A run "
                               "that gives no value fails its row, and the sign-off leaves "
                               "such a row's figures out of its table, so the worst and "
                               "typical figures above are read from the logs of the runs "
                               "that gave one."))
        parts.append("\n".join(missed))
    return "\n\n".join(parts)


def noise_code():
    """Trim code at which the noise bench reads the DDTA."""
    deck = need(ROOT / "benches" / "noise.sp", "the noise bench")
    match = re.search(r"^\.param\s+code=(\d+)", deck.read_text(), re.M)
    if match is None:
        raise DatasheetError(f"{deck}: no '.param code=N' line")
    return int(match.group(1))


def reading_notes(rows, code):
    """What a row's own words leave out: where it is read, and where a row met
    at the locked corners fails at the extremes."""
    named = {row["name"]: row for row in rows}
    notes = []
    if "noise" in named:
        notes.append(f"The noise rows are read at the ON output at code {code}.")
    if "phase_err" in named:
        notes.append("The phase_err rows give the phase between the fundamentals of IOUT "
                     "and QOUT.")
    reach = named.get("reach_range_high")
    if reach and reach["status"] == "unmet" and reach["worst"] is not None:
        met = [name for name in ("trim_freq", "range_high")
               if name in named and named[name]["status"] == "met"]
        if met:
            verb = "are" if len(met) > 1 else "is"
            notes.append(f"{joined(met)} {verb} met at {joined(CORNERS)}.")
        consequence = "range_high fails there"
        if reach["worst"] * 1e6 < trim.TARGET_HZ:
            consequence = (f"range_high fails and no code trims to "
                           f"{trim.TARGET_HZ / 1e6:.2f} MHz (trim_freq fails)")
        notes.append(f"At {reach['where']} code 127 runs at {number(reach['worst'])} MHz, "
                     f"so {consequence}.")
    return notes


def seconds(value):
    return f"{value * 1e6:g} us"


def span(window):
    return f"{window[0] * 1e6:g} to {window[1] * 1e6:g} us"


def trim_section(results, steps, label):
    target = f"{trim.TARGET_HZ / 1e6:.2f} MHz"
    procedure = "\n".join([
        f"#. Short runs of {seconds(trim.SEARCH_STOP_S)} at a largest time step of "
        f"{trim.SEARCH_STEP_S * 1e9:g} ns, each read from "
        f"{span(trim.SEARCH_WINDOW_S)}, close in on {target} from code 64 until two "
        f"adjacent codes bracket it. Each next code is where the law f ~ "
        f"({trim.BASE_LSB} + code)^k through the bracket (or the last two runs) meets "
        f"{target}, inside the bracket; after {trim.INTERPOLATED_RUNS} runs it is the "
        f"bracket's middle.",
        f"#. Of the two codes that bracket {target}, the one nearer is taken.",
        f"#. A final run of {seconds(trim.FINAL_STOP_S)} at that code and a largest time "
        f"step of {trim.FINAL_STEP_S * 1e9:g} ns, read from "
        f"{span(trim.FINAL_WINDOW_S)}, gives the frequency, the "
        f"distortion, the amplitude, the supply current and the phase error.",
        "#. The short runs end while the amplitude, and with it the frequency, is still "
        "settling. The neighbour on the side of the target gets a short run when the "
        "search passed it by. The neighbours' short-run figures are then scaled by the chosen code's "
        f"ratio of final to short-run frequency, and a neighbour that then lands nearer "
        f"{target} gets a final run of its own. The code whose final run is nearer "
        f"{target} is kept.",
    ])
    procedure = "\n".join(textwrap.fill(item, WIDTH, subsequent_indent="   ",
                                        break_long_words=False, break_on_hyphens=False)
                          for item in procedure.split("\n"))
    tt = results["tt"]
    return "\n\n".join([title("5. Trim procedure"), paragraph(
        f"The trim code is chosen by the steps below, which ``aq/trim.py`` takes on the "
        f"simulated macro with its mixer loads in one ngspice session. Every run enables "
        f"the macro at {seconds(trim.ENABLE_S)} and reads the frequency at IOUT from its "
        f"rising crossings. The code is changed with alterparam and reset rather than a "
        f"new start, so a mismatch sample keeps its draw through the search."), procedure,
        paragraph(
        f"The final run is read "
        f"{span([edge - trim.ENABLE_S for edge in trim.FINAL_WINDOW_S])} after enable, "
        f"before the frequency has settled. The adder's bias reaches it through an NMOS "
        f"enable switch that is barely on with slow devices at -40 C and 1.62 V, and the "
        f"frequency still rises while that bias settles. A code holds the 1% only at the "
        f"supply and temperature at which it was trimmed. At a held code the frequency "
        f"moves with the temperature (drift row) and with the supply."),
        list_table(
        f"In {label} the search at tt ran the codes below, in order.",
        ["Run", "Code", "f (MHz)"],
        [[kind, str(code), f"{f:.4f}"] for code, f, kind in steps]), paragraph(
        f"The final run at code {tt['code']:.0f} reads {tt['f_mhz']:.4f} MHz, "
        f"{tt['f_err_pct']:.3g}% from {target}."), list_table(
        "The trimmed code at each corner is given below.",
        ["Corner", "Code", "f (MHz)", "Error (%)"],
        [[corner, f"{figures['code']:.0f}", f"{figures['f_mhz']:.4f}",
          f"{figures['f_err_pct']:.3g}"] for corner, figures in results.items()])])


def application():
    sources = harness_sources()
    return "\n\n".join([title("6. Application circuit"), paragraph(
        "Each output drives one input of the receiver's mixer, and every oscillator "
        "testbench loads IOUT and QOUT with the model of that input in "
        "``benches/mixer_load.spice``. A MIM capacitor couples the output onto the gates "
        "of the mixer's switch pair, whose gate bias comes from the LO bias VLO through a "
        "poly resistor. The switches' sources and drains sit at the mixer common mode "
        f"VMX. The testbenches hold VLO at {sources['vlo']} V and VMX at "
        f"{sources['vmx']} V."), list_table(
        "The elements of the load are listed below.",
        ["Element", "Nodes", "Device", "Role"],
        [list(element) for element in mixer_load()], [8, 18, 30, 30])])


def curves(doc, label):
    plots = doc / "plots"
    sweep = need(doc / "sweep.csv", "make sweep writes it")
    if not sweep.read_text().strip():
        raise DatasheetError(f"{sweep} is empty")
    sweep_run = re.search(r"^# from (.+?) in \S+ \(model and trim benches\)$", sweep.read_text(), re.M)
    if sweep_run is None:
        raise DatasheetError(f"{sweep}: its header does not name the run it was made from")
    layout_commit = committed_in(plots / "core_layout.png")
    layout_source = f", committed in {layout_commit}" if layout_commit else ""
    figures = [
        ("iq_tt.png", f"IOUT and QOUT at tt after trim, the final run of the trim bench "
                      f"in {label}."),
        ("law.png", f"Frequency against the measured tail current at codes 0, 42 and 127 "
                    f"at the three corners, from the osc bench in {label}."),
        ("sweep.png", f"Frequency of the real-number model against code at the three "
                      f"corners, from ``make sweep`` on the model benches of "
                      f"{sweep_run.group(1)}, with the transistor points of those "
                      f"benches."),
        ("startup.png", f"Start-up envelope of IOUT and QOUT at tt after enable, codes 64 "
                        f"and 0, from the startup bench in {label}."),
        ("noise.png", f"Input-referred noise density of the extracted aq_ddta at tt, from "
                      f"the noise bench in {label}."),
        ("core_layout.png", f"The oscillator core as drawn by ``layout/core.tcl``, plotted "
                            f"by ``make layout-plot``{layout_source}."),
    ]
    parts = [title("7. Typical curves"), paragraph(
        "The curves below show the macro in normal operation. The plots drawn from the "
        "sign-off run are made by ``make plots``.")]
    for name, caption in figures:
        need(plots / name, "make plots draws it")
        parts.append(figure(f"plots/{name}", caption))
    return "\n\n".join(parts)


def open_items(pending):
    return "\n\n".join([title("8. Open items"), list_table(
        "The items below are not met or not built yet. Each stands in "
        "``signoff/pending`` under its key, which names the configuration and row where "
        "it has one.",
        ["Key", "Reason"], [[escape(key), escape(reason)] for key, reason in pending],
        [22, 60])])


# ---- entry ----------------------------------------------------------------

def build(run, label, configs=ROOT / "signoff", doc=ROOT / "doc"):
    rows, verdicts = characteristics(run, configs)
    corners = load_config(configs, "arago_quad")["corner"]
    results, steps = trim_results(run)
    pending = read_pending(configs / "pending")
    heading = "arago-quad datasheet"
    sections = [
        "\n".join([".. " + "-" * 75,
                   f".. datasheet.rst : generated by doc/datasheet.py from {label}",
                   ".. " + "-" * 75]),
        "\n".join(["=" * len(heading), heading, "=" * len(heading)]),
        description(),
        diagram(),
        pins(),
        electrical(rows, verdicts, corners, label),
        trim_section(results, steps, label),
        application(),
        curves(doc, label),
        open_items(pending),
    ]
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.rst from a sign-off run")
    parser.add_argument("--run", default="build/signoff")
    parser.add_argument("--label")
    args = parser.parse_args(argv)
    try:
        label = args.label or f"the sign-off run of commit {git('rev-parse', '--short', 'HEAD')}"
        text = build(ROOT / args.run, label)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = ROOT / "doc" / "datasheet.rst"
    out.write_text(text, encoding="utf-8")
    print(f"datasheet: wrote {out.relative_to(ROOT)} from {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
