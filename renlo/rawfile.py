# ngspice raw file reader

# spicelib 1.6.4 reads a truncated binary file and a garbled Flags line without an error, so this reader stays.

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    variables: list
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale_name(self):
        return self.variables[0][0]

    @property
    def points(self):
        return len(self.data[self.scale_name])

    def names(self):
        return [name for name, _ in self.variables]

    def has(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}; it holds {', '.join(self.names())}") from None


HEADER_KEYS = ("title", "date", "command", "option", "options", "plotname", "flags",
               "no. variables", "no. points", "dimensions")


def read_raw(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None

    if not blob.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(blob):
        # Skip blank lines between plots
        if blob[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
            continue
        plot, position = _read_plot(path, blob, position, len(plots) + 1)
        plots.append(plot)
    return plots


def _read_line(path, blob, position, where):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: {where}: header ends without a data section")
    try:
        text = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: {where}: header line holds non-text bytes") from None
    return text, end + 1


def _count(path, where, key, text):
    try:
        value = int(text.strip())
    except ValueError:
        raise RawFileError(f"{path}: {where}: '{key}' is not a whole number: {text.strip()!r}") from None
    if value < 0:
        raise RawFileError(f"{path}: {where}: '{key}' is negative: {value}")
    return value


def _read_plot(path, blob, position, number):
    where = f"plot {number}"
    header = {}

    # Read header lines up to the variable list
    while True:
        line, position = _read_line(path, blob, position, where)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or (key not in HEADER_KEYS and key != "variables"):
            raise RawFileError(f"{path}: {where}: unexpected header line {line[:60]!r}")
        if key == "variables":
            break
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: {where}: header has no '{key}' line")
    name = header["plotname"]
    where = f"plot {number} ({name})"
    count = _count(path, where, "No. Variables", header["no. variables"])
    points = _count(path, where, "No. Points", header["no. points"])
    flags = tuple(header["flags"].lower().split())
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: {where}: flags {header['flags']!r} name neither real nor complex")
    if "unpadded" in flags:
        raise RawFileError(f"{path}: {where}: unpadded vectors are not supported")
    if count == 0:
        raise RawFileError(f"{path}: {where}: plot has no variables")
    if points == 0:
        raise RawFileError(f"{path}: {where}: plot has no points")

    # Read the variable list
    variables = []
    for index in range(count):
        line, position = _read_line(path, blob, position, where)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: {where}: variable {index} line is garbled: {line[:60]!r}")
        variables.append((fields[1].lower(), fields[2].lower()))
    if len({name for name, _ in variables}) != count:
        raise RawFileError(f"{path}: {where}: variable names repeat")

    line, position = _read_line(path, blob, position, where)
    section = line.strip().lower()
    is_complex = "complex" in flags
    if section == "binary:":
        columns, position = _read_binary(path, blob, position, where, count, points, is_complex)
    elif section == "values:":
        columns, position = _read_ascii(path, blob, position, where, count, points, is_complex)
    else:
        raise RawFileError(f"{path}: {where}: expected 'Binary:' or 'Values:' after the variables, found {line[:60]!r}")

    data = {name: columns[index] for index, (name, _) in enumerate(variables)}
    plot = Plot(title=header.get("title", ""), name=name, flags=flags, variables=variables, data=data)
    return plot, position


def _read_binary(path, blob, position, where, count, points, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(blob) - position
    if available < size:
        whole = available // (count * width)
        raise RawFileError(f"{path}: {where}: binary data ends after {whole} of {points} points "
                           f"({available} of {size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position).copy()
    position += size

    # Accept only the end of file or the next plot's header after the data
    rest = blob[position:].lstrip(b"\r\n\t ")
    if rest and not rest[:6].lower().startswith(b"title:") and not rest[:9].lower().startswith(b"plotname:"):
        raise RawFileError(f"{path}: {where}: {len(blob) - position} bytes after the binary data are not a plot header "
                           "(the point count does not match the data)")

    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(points, count)
    return [table[:, index] for index in range(count)], position


def _parse_value(text, is_complex):
    if is_complex:
        real, comma, imaginary = text.partition(",")
        if not comma:
            raise ValueError(text)
        return complex(float(real), float(imaginary))
    if "," in text:
        raise ValueError(text)
    return float(text)


def _read_ascii(path, blob, position, where, count, points, is_complex):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            while True:
                if position >= len(blob):
                    raise RawFileError(f"{path}: {where}: ASCII data ends after {point} of {points} points")
                line, position = _read_value_line(path, blob, position, where)
                if line.strip():
                    break
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: {where}: point {point} does not start with its index: {line[:60]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: {where}: point {point}, variable {index} is garbled: {line[:60]!r}")
                text = fields[0]
            try:
                table[point, index] = _parse_value(text, is_complex)
            except ValueError:
                kind = "complex" if is_complex else "real"
                raise RawFileError(f"{path}: {where}: point {point}, variable {index} is not a {kind} number: "
                                   f"{text[:40]!r}") from None
    return [table[:, index] for index in range(count)], position


def _read_value_line(path, blob, position, where):
    end = blob.find(b"\n", position)
    if end < 0:
        end = len(blob)
    try:
        text = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: {where}: ASCII data holds non-text bytes") from None
    return text, end + 1
