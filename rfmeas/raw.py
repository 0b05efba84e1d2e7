import re

import numpy as np


class RawError(ValueError):
    pass


class MissingVector(RawError, KeyError):
    def __str__(self):
        return self.args[0]


HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option", "options"}
FLAG_WORDS = {"real", "complex", "padded", "unpadded", "double"}


class RawPlot:
    def __init__(self, header, names, types, data):
        self.title = header.get("title", "")
        self.date = header.get("date", "")
        self.plotname = header["plotname"]
        self.flags = header["flags"]
        self.is_complex = "complex" in self.flags.split()
        self.names = names
        self.types = types
        self._data = data
        self._index = {name.lower(): i for i, name in enumerate(names)}

    def __len__(self):
        return len(self._data[0])

    def __contains__(self, name):
        return self._find(name) is not None

    def _find(self, name):
        key = name.lower()
        if key in self._index:
            return self._index[key]
        if key.startswith("@"):
            return self._index.get(f"i({key})")
        if not key.startswith(("v(", "i(")):
            found = self._index.get(f"v({key})")
            return self._index.get(f"i({key})") if found is None else found
        return None

    def __getitem__(self, name):
        index = self._find(name)
        if index is None:
            raise MissingVector(f"vector '{name}' is not in plot '{self.plotname}' "
                                f"(has: {', '.join(self.names)})")
        return self._data[index]

    @property
    def scale(self):
        return self._data[0]


# HEADER
def _header_line(line, number):
    key, colon, value = line.partition(":")
    if not colon or key.strip().lower() not in HEADER_KEYS:
        raise RawError(f"line {number}: unexpected header line {line!r}")
    return key.strip().lower(), value.strip()


def _count(header, key):
    text = header.get(key)
    if text is None:
        raise RawError(f"header has no '{key}' line")
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"header '{key}' is not a count: {text!r}")
    return int(text)


def _parse_header(lines, start):
    header = {}
    number = start
    while True:
        if number >= len(lines):
            raise RawError("file ends inside a plot header")
        line = lines[number].rstrip("\r")
        number += 1
        if not line.strip():
            continue
        if line.strip().lower() == "variables:":
            break
        key, value = _header_line(line, number)
        if key in header and key not in ("option", "options"):
            raise RawError(f"line {number}: header key '{key}' repeated")
        header[key] = value

    for key in ("plotname", "flags"):
        if key not in header:
            raise RawError(f"header has no '{key}' line")
    flags = header["flags"].lower().split()
    if not flags or any(word not in FLAG_WORDS for word in flags):
        raise RawError(f"unknown flags {header['flags']!r}")
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"flags must say exactly one of real or complex: {header['flags']!r}")
    if "dimensions" in header:
        raise RawError("multi-dimensional plots are not supported")
    variable_count = _count(header, "no. variables")
    point_count = _count(header, "no. points")
    if variable_count < 1:
        raise RawError("plot has no variables")
    if point_count < 1:
        raise RawError(f"plot '{header['plotname']}' has no points")

    names, types = [], []
    for index in range(variable_count):
        if number >= len(lines):
            raise RawError("file ends inside the variable list")
        fields = lines[number].split()
        number += 1
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"line {number}: garbled variable entry {lines[number - 1]!r}")
        names.append(fields[1])
        types.append(fields[2])
    if len({name.lower() for name in names}) != len(names):
        raise RawError("duplicate variable names")
    return header, names, types, variable_count, point_count, number


# VALUES
def _parse_number(text, is_complex, number):
    try:
        if is_complex:
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawError(f"line {number}: bad value {text!r}") from None


def _ascii_values(lines, start, variable_count, point_count, is_complex):
    values = np.empty((point_count, variable_count), complex if is_complex else float)
    number = start
    for point in range(point_count):
        while number < len(lines) and not lines[number].strip():
            number += 1
        if number >= len(lines) or lines[number].lower().startswith("title:"):
            raise RawError(f"truncated: {point} of {point_count} points present")
        fields = lines[number].split()
        if len(fields) != 2 or fields[0] != str(point):
            raise RawError(f"line {number + 1}: expected point {point}, found {lines[number]!r}")
        values[point, 0] = _parse_number(fields[1], is_complex, number + 1)
        number += 1
        for column in range(1, variable_count):
            if number >= len(lines):
                raise RawError(f"truncated inside point {point} of {point_count}")
            fields = lines[number].split()
            if len(fields) != 1:
                raise RawError(f"line {number + 1}: expected one value, found {lines[number]!r}")
            values[point, column] = _parse_number(fields[0], is_complex, number + 1)
            number += 1
    return values, number


def read_raw(path):
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        marker = re.compile(rb"^(Values|Binary):[ \t]*\r?\n", re.M | re.I)
        found = marker.search(blob, position)
        if found is None:
            raise RawError(f"{path}: no 'Values:' or 'Binary:' line after byte {position}")
        try:
            text = blob[position:found.start()].decode("ascii")
        except UnicodeDecodeError:
            raise RawError(f"{path}: header is not text near byte {position}") from None
        lines = text.split("\n")
        try:
            header, names, types, variable_count, point_count, end = _parse_header(lines, 0)
        except RawError as error:
            raise RawError(f"{path}: {error}") from None
        if any(line.strip() for line in lines[end:]):
            raise RawError(f"{path}: garbled variable list (more entries than "
                           f"{variable_count})")
        is_complex = "complex" in header["flags"].lower().split()
        binary = found.group(1).lower() == b"binary"
        position = found.end()

        if binary:
            width = 16 if is_complex else 8
            size = point_count * variable_count * width
            if len(blob) - position < size:
                raise RawError(f"{path}: truncated: {len(blob) - position} of {size} "
                               f"data bytes present")
            flat = np.frombuffer(blob, "<f8", size // 8, position).copy()
            position += size
            if is_complex:
                flat = flat[0::2] + 1j * flat[1::2]
            values = flat.reshape(point_count, variable_count)
        else:
            next_title = re.compile(rb"^Title:", re.M | re.I).search(blob, position)
            stop = next_title.start() if next_title else len(blob)
            try:
                body = blob[position:stop].decode("ascii").split("\n")
            except UnicodeDecodeError:
                raise RawError(f"{path}: values are not text near byte {position}") from None
            try:
                values, used = _ascii_values(body, 0, variable_count, point_count, is_complex)
            except RawError as error:
                raise RawError(f"{path}: {error}") from None
            if any(line.strip() for line in body[used:]):
                raise RawError(f"{path}: more values than {point_count} points")
            position = stop

        data = [np.ascontiguousarray(values[:, column]) for column in range(variable_count)]
        if not is_complex and not np.all(np.diff(data[0]) >= 0) and types[0] == "time":
            raise RawError(f"{path}: time is not ascending")
        plots.append(RawPlot(header, names, types, data))

    if not plots:
        raise RawError(f"{path}: no plot found")
    return plots


def read_plot(path, plotname=None):
    plots = read_raw(path)
    if plotname is None:
        return plots[-1]
    chosen = [plot for plot in plots if plot.plotname.lower().startswith(plotname.lower())]
    if not chosen:
        raise RawError(f"{path}: no plot named '{plotname}' "
                       f"(has: {', '.join(plot.plotname for plot in plots)})")
    return chosen[-1]
