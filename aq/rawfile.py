# ---------------------------------------------------------------------------
# rawfile.py : ngspice raw file reader, binary and ASCII
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    pass


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

@dataclass
class Plot:
    path: str
    title: str
    name: str
    flags: str
    names: list
    types: list
    vectors: list = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags.lower()

    @property
    def scale(self):
        scale = self.vectors[0]
        return scale.real if self.is_complex else scale

    def index(self, name):
        wanted = _key(name)
        for number, written in enumerate(self.names):
            if _key(written) == wanted:
                return number
        raise RawFileError(f"{self.path}: no vector '{name}' in plot "
                           f"'{self.name}' (has {', '.join(self.names)})")

    def get(self, name):
        return self.vectors[self.index(name)]

    __getitem__ = get

    def __contains__(self, name):
        try:
            self.index(name)
        except RawFileError:
            return False
        return True


def _key(name):
    """Lookup key: v(x) and x are one node, i(x) and x#branch one current."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    if match:
        return match.group(1).strip()
    match = re.fullmatch(r"i\((.*)\)", name)
    if match:
        return match.group(1).strip() + "#branch"
    return name


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read(path):
    path = str(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        if data[position:position + 1].isspace():
            position += 1
            continue
        plot, position = _read_plot(path, data, position, len(plots) + 1)
        plots.append(plot)
    return plots


def read_plot(path, name="transient"):
    """The one plot whose plot name contains name (case-insensitive)."""
    plots = read(path)
    found = [plot for plot in plots if name.lower() in plot.name.lower()]
    if len(found) != 1:
        names = ", ".join(f"'{plot.name}'" for plot in plots)
        raise RawFileError(f"{path}: {len(found)} plots match '{name}' "
                           f"(plots: {names})")
    return found[0]


def _read_plot(path, data, position, number):
    where = f"{path}: plot {number}"

    # header
    header = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{where}: header ends before its data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            section = line[:-1]
            break
        if in_variables and line[:1].isspace():
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(variables)):
                raise RawFileError(f"{where}: garbled variable line '{line.strip()}'")
            variables.append((fields[1], fields[2]))
            continue
        key, colon, value = line.partition(":")
        if not colon or not key or key[0].isspace():
            raise RawFileError(f"{where}: garbled header line '{line[:60]}'")
        in_variables = key == "Variables"
        header[key] = value.strip()

    for key in ("Title", "Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{where}: header has no '{key}' line")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise RawFileError(f"{where}: garbled header counts "
                           f"'{header['No. Variables']}', '{header['No. Points']}'") from None
    if count < 1 or count != len(variables):
        raise RawFileError(f"{where}: header lists {len(variables)} variables "
                           f"but 'No. Variables' is {count}")
    if points < 1:
        raise RawFileError(f"{where}: plot has no points")
    flags = header["Flags"].lower().split()
    if "unpadded" in flags:
        raise RawFileError(f"{where}: unpadded plots are not supported")
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawFileError(f"{where}: unknown flags '{header['Flags']}'")

    # data
    if section == "Binary":
        table, position = _binary(where, data, position, points, count, is_complex)
    else:
        table, position = _ascii(where, data, position, points, count, is_complex)

    plot = Plot(path=path, title=header["Title"], name=header["Plotname"],
                flags=header["Flags"], names=[name for name, _ in variables],
                types=[kind for _, kind in variables],
                vectors=[np.ascontiguousarray(table[:, k]) for k in range(count)])
    return plot, position


def _binary(where, data, position, points, count, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(data) - position
    if available < size:
        raise RawFileError(f"{where}: binary block cut short, {available} of {size} "
                           f"bytes ({available // (count * width)} of {points} points)")
    dtype = np.dtype("<c16" if is_complex else "<f8")
    table = np.frombuffer(data, dtype=dtype, count=points * count, offset=position)
    position += size
    if position < len(data) and not data.startswith(b"Title:", position):
        raise RawFileError(f"{where}: unexpected bytes after the binary block "
                           f"(more points than 'No. Points' {points}?)")
    return table.reshape(points, count).copy(), position


def _ascii(where, data, position, points, count, is_complex):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].decode("latin-1").split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{where}: values cut short, {len(tokens) // (count + 1)} "
                           f"of {points} points")
    if len(tokens) > expected:
        raise RawFileError(f"{where}: {len(tokens) - expected} values more than "
                           f"'No. Points' {points} allows")

    rows = [tokens[k:k + count + 1] for k in range(0, expected, count + 1)]
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point, row in enumerate(rows):
        if row[0] != str(point):
            raise RawFileError(f"{where}: point {point} is numbered '{row[0]}'")
        try:
            if is_complex:
                table[point] = [_complex(value) for value in row[1:]]
            else:
                table[point] = [float(value) for value in row[1:]]
        except (ValueError, TypeError):
            raise RawFileError(f"{where}: non-numeric value at point {point}: "
                               f"{' '.join(row[1:])[:80]}") from None
    return table, end


def _complex(text):
    real, imaginary = text.split(",")
    return complex(float(real), float(imaginary))
