import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: str                                   # "real" or "complex"
    vectors: dict = field(default_factory=dict)  # lower-case name -> array
    units: dict = field(default_factory=dict)    # lower-case name -> ngspice type
    dimensions: tuple = ()

    @property
    def is_complex(self):
        return self.flags == "complex"

    @property
    def scale_name(self):
        return next(iter(self.vectors))

    @property
    def scale(self):
        values = self.vectors[self.scale_name]
        if np.iscomplexobj(values) and not np.any(values.imag):
            return values.real
        return values

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}, "
                           f"it holds {', '.join(self.vectors)}")
        return self.vectors[key]


# HEADER KEYS
SINGLE_KEYS = {"title", "date", "plotname", "flags", "no. variables",
               "no. points", "dimensions"}
REPEATED_KEYS = {"command", "option"}
REQUIRED_KEYS = {"title", "plotname", "flags", "no. variables", "no. points"}
HEADER_LINE = re.compile(r"([A-Za-z][A-Za-z. ]*):(.*)")


def read_raw(path, allow_nonfinite=False):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")

    plots = []
    position = 0
    while True:
        position = _skip_blank_lines(data, position)
        if position >= len(data):
            break
        try:
            plot, position = _read_plot(data, position)
        except RawFileError as error:
            raise RawFileError(f"{path}: plot {len(plots) + 1}: {error}") from None
        if not allow_nonfinite:
            for name, values in plot.vectors.items():
                if not np.all(np.isfinite(values)):
                    raise RawFileError(f"{path}: plot {plot.name!r}: vector "
                                       f"{name!r} holds NaN or infinite values")
        plots.append(plot)
    return plots


def read_plot(path, name=None, allow_nonfinite=False):
    plots = read_raw(path, allow_nonfinite)
    if name is not None:
        plots = [plot for plot in plots if plot.name.lower() == name.lower()]
    if len(plots) != 1:
        found = "no" if not plots else len(plots)
        wanted = "plots" if name is None else f"plots named {name!r}"
        raise RawFileError(f"{path}: expected one plot, found {found} {wanted}")
    return plots[0]


def _skip_blank_lines(data, position):
    while position < len(data):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        if data[position:end].strip():
            return position
        position = end + 1
    return len(data)


def _next_line(data, position):
    if position >= len(data):
        raise RawFileError("file ends inside the header")
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    text = data[position:end].decode("latin-1").rstrip("\r")
    return text, end + 1


def _read_plot(data, position):
    # HEADER
    header = {}
    while True:
        line, position = _next_line(data, position)
        if line.strip().lower() == "variables:":
            break
        match = HEADER_LINE.fullmatch(line)
        key = match.group(1).strip().lower() if match else None
        if key in REPEATED_KEYS:
            continue
        if key not in SINGLE_KEYS:
            raise RawFileError(f"unknown header line {line[:60]!r}")
        if key in header:
            raise RawFileError(f"header line {match.group(1)!r} appears twice")
        header[key] = match.group(2).strip()

    missing = REQUIRED_KEYS - header.keys()
    if missing:
        raise RawFileError(f"header lacks {', '.join(sorted(missing))}")
    flags = _flags(header["flags"])
    variable_count = _count(header, "no. variables")
    point_count = _count(header, "no. points")
    dimensions = _dimensions(header.get("dimensions"), point_count)

    # VARIABLE TABLE
    names, units = [], []
    while True:
        line, position = _next_line(data, position)
        section = line.strip().lower()
        if section in ("binary:", "values:"):
            break
        if len(names) == variable_count:
            raise RawFileError(f"variable table holds more than the "
                               f"{variable_count} variables in the header")
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise RawFileError(f"bad variable line {line[:60]!r}")
        if any("=" not in option for option in fields[3:]):
            raise RawFileError(f"bad variable options in {line[:60]!r}")
        name = fields[1].lower()
        if name in names:
            raise RawFileError(f"variable {name!r} appears twice")
        names.append(name)
        units.append(fields[2])
    if len(names) != variable_count:
        raise RawFileError(f"variable table holds {len(names)} variables, "
                           f"the header says {variable_count}")

    # DATA
    is_complex = flags == "complex"
    if section == "binary:":
        table, position = _binary_values(data, position, point_count,
                                         variable_count, is_complex)
    else:
        table, position = _ascii_values(data, position, point_count,
                                        variable_count, is_complex)

    plot = Plot(title=header["title"], date=header.get("date", ""),
                name=header["plotname"], flags=flags, dimensions=dimensions)
    for column, (name, unit) in enumerate(zip(names, units)):
        plot.vectors[name] = np.ascontiguousarray(table[:, column])
        plot.units[name] = unit
    return plot, position


def _flags(text):
    kind = None
    for flag in text.lower().split():
        if flag in ("real", "complex") and kind is None:
            kind = flag
        elif flag == "unpadded":
            raise RawFileError("unpadded plots (vectors of unequal length) "
                               "are not supported")
        elif flag != "padded":
            raise RawFileError(f"unexpected flags {text!r}")
    if kind is None:
        raise RawFileError(f"flags {text!r} name neither real nor complex")
    return kind


def _count(header, key):
    text = header[key]
    if not text.isdigit() or int(text) == 0:
        raise RawFileError(f"header line {key!r} holds {text!r}, "
                           f"expected a positive integer")
    return int(text)


def _dimensions(text, point_count):
    if text is None:
        return ()
    try:
        dimensions = tuple(int(size) for size in text.split(","))
    except ValueError:
        raise RawFileError(f"bad dimensions {text!r}") from None
    if np.prod(dimensions) != point_count:
        raise RawFileError(f"dimensions {text!r} disagree with "
                           f"{point_count} points")
    return dimensions


def _binary_values(data, position, point_count, variable_count, is_complex):
    width = 2 if is_complex else 1
    count = point_count * variable_count * width
    available = (len(data) - position) // 8
    if available < count:
        raise RawFileError(f"binary data truncated, {available} of "
                           f"{count} values present")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(point_count, variable_count), position + 8 * count


def _ascii_values(data, position, point_count, variable_count, is_complex):
    # The section ends where a line starts with a letter (the next plot).
    end = position
    while end < len(data):
        line_end = data.find(b"\n", end)
        line_end = len(data) if line_end < 0 else line_end + 1
        if data[end:end + 1].isalpha():
            break
        end = line_end
    tokens = data[position:end].decode("latin-1").split()

    expected = point_count * (variable_count + 1)
    if len(tokens) < expected:
        raise RawFileError(f"ascii data truncated, {len(tokens)} of "
                           f"{expected} fields present")
    if len(tokens) > expected:
        raise RawFileError(f"ascii data holds {len(tokens)} fields, "
                           f"expected {expected}")
    rows = np.array(tokens, dtype=object).reshape(point_count, variable_count + 1)

    indices = [str(index) for index in range(point_count)]
    if list(rows[:, 0]) != indices:
        bad = next(i for i, text in enumerate(rows[:, 0]) if text != indices[i])
        raise RawFileError(f"point {bad} is numbered {rows[bad, 0]!r}")

    fields = rows[:, 1:].ravel()
    try:
        if is_complex:
            pairs = [text.split(",") for text in fields]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("complex value is not a re,im pair")
            parts = np.array(pairs, dtype=float)
            values = parts[:, 0] + 1j * parts[:, 1]
        else:
            values = np.array(fields, dtype=float)
    except ValueError as error:
        raise RawFileError(f"non-numeric ascii value ({error})") from None
    return values.reshape(point_count, variable_count), end
