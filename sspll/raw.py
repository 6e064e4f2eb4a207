"""Readers for ngspice raw files and run logs."""

import math
import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file or log that cannot be used, named with what is wrong."""

    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = str(path)
        self.problem = problem


class RawData:
    """One real plot of a raw file, its vectors looked up by name."""

    def __init__(self, path, title, plotname, names, values):
        self.path = str(path)
        self.title = title
        self.plotname = plotname
        self.names = list(names)
        self.vectors = {name: values[:, i] for i, name in enumerate(self.names)}

    @property
    def time(self):
        return self[self.names[0]]

    def _find(self, name):
        wanted = name.lower()
        candidates = [wanted, f"v({wanted})"]
        if wanted.startswith("v(") and wanted.endswith(")"):
            candidates.append(wanted[2:-1])
        if wanted.startswith("i(") and wanted.endswith(")"):
            candidates.append(wanted[2:-1] + "#branch")
        if wanted.endswith("#branch"):
            candidates.append(f"i({wanted[:-7]})")
        for candidate in candidates:
            for stored in self.names:
                if stored.lower() == candidate:
                    return stored
        return None

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        stored = self._find(name)
        if stored is None:
            raise KeyError(f"{self.path}: no vector {name!r} (has {', '.join(self.names)})")
        return self.vectors[stored]


def read_raw(path):
    """Read the first plot of an ngspice raw file, binary or ASCII, real data only."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(path, "file is missing")
    content = path.read_bytes()
    if not content:
        raise RawFileError(path, "file is empty")

    # header
    header = {}
    names = []
    position = 0
    data_kind = None
    while data_kind is None:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(path, "header ends before the data")
        try:
            line = content[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(path, "header is not text") from None
        position = end + 1
        if line in ("Binary:", "Values:"):
            data_kind = line[:-1].lower()
            break
        if line == "Variables:":
            count = _header_int(path, header, "No. Variables")
            for _ in range(count):
                end = content.find(b"\n", position)
                if end < 0:
                    raise RawFileError(path, "variable list is cut short")
                fields = content[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(path, f"garbled variable line {' '.join(fields)!r}")
                names.append(fields[1])
            continue
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise RawFileError(path, f"garbled header line {line!r}")
        header[key.strip()] = value.strip()

    # checks
    flags = header.get("Flags", "").lower().split()
    if "complex" in flags:
        raise RawFileError(path, "complex data is not supported")
    if "real" not in flags:
        raise RawFileError(path, f"unknown flags {header.get('Flags')!r}")
    variables = _header_int(path, header, "No. Variables")
    points = _header_int(path, header, "No. Points")
    if len(names) != variables or variables < 2:
        raise RawFileError(path, f"{len(names)} variables listed, {variables} declared")
    if points < 1:
        raise RawFileError(path, "holds no points")
    if names[0].lower() != "time":
        raise RawFileError(path, f"first vector is {names[0]!r}, not the time of a transient")

    # data
    if data_kind == "binary":
        size = points * variables * 8
        if len(content) - position < size:
            raise RawFileError(path, f"truncated: {len(content) - position} of {size} data bytes")
        values = np.frombuffer(content, dtype="<f8", count=points * variables, offset=position)
        values = values.reshape(points, variables).copy()
    else:
        values = _ascii_values(path, content[position:], points, variables)
    if not np.all(np.isfinite(values)):
        raise RawFileError(path, "data holds NaN or infinite values")
    if np.any(np.diff(values[:, 0]) < 0):
        raise RawFileError(path, f"{names[0]} is not monotonic")
    return RawData(path, header.get("Title", ""), header.get("Plotname", ""), names, values)


def _header_int(path, header, key):
    text = header.get(key)
    if text is None:
        raise RawFileError(path, f"header has no {key!r}")
    try:
        return int(text)
    except ValueError:
        raise RawFileError(path, f"{key!r} is not a number: {text!r}") from None


def _ascii_values(path, block, points, variables):
    tokens = block.decode("ascii", "replace").split()
    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawFileError(path, f"truncated: {len(tokens)} of {expected} values")
    values = np.empty((points, variables))
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawFileError(path, f"point {point} is numbered {row[0]!r}")
        try:
            values[point] = [float(token.split(",")[0]) for token in row[1:]]
        except ValueError:
            raise RawFileError(path, f"garbled value in point {point}") from None
    return values


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\b.*\bfailed!", re.IGNORECASE)


def read_log(path, names):
    """Values of the named figures in an ngspice log; an error line or a failed meas raises."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(path, "log is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RawFileError(path, "log is empty")

    # errors and failed measures
    # A Verilog $fatal inside d_cosim leaves ngspice running on frozen outputs, so it counts too.
    for line in text.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise RawFileError(path, f"simulator error: {line.strip()}")
        failed = _FAILED.match(line)
        if failed:
            raise RawFileError(path, f"measure {failed.group(1)} failed")

    # figures, the last value of each name
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RawFileError(path, f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RawFileError(path, f"no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise RawFileError(path, f"{name} is {value}")
    return {name: found[name] for name in names}
