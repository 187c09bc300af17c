"""Reading of ngspice raw files written by the testbenches."""

import logging
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    """A raw file is missing, damaged or lacks what was asked for."""


@dataclass
class PlotHeader:
    plotname: str
    flags: list
    points: int
    names: list
    encoding: str

    @property
    def is_complex(self):
        return "complex" in self.flags


@dataclass
class Plot:
    name: str
    axis_name: str
    axis: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        return self.vectors[name]

    def get(self, name, default=None):
        return self.vectors.get(name, default)


HEADER_KEYS = {"Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points",
               "Dimensions", "Command", "Option"}
KEY_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):\s?(.*)$")


def _read_line(data, offset):
    end = data.find(b"\n", offset)
    if end < 0:
        return data[offset:], len(data)
    return data[offset:end], end + 1


def _parse_header(data, offset, path, number):
    where = f"{path}: plot {number}"
    keys = {}
    while True:
        if offset >= len(data):
            raise RawFileError(f"{where}: file ends inside the header")
        raw_line, offset = _read_line(data, offset)
        line = raw_line.decode("latin-1").rstrip("\r")
        if line in ("Binary:", "Values:"):
            raise RawFileError(f"{where}: data section before the variable list")
        if line == "Variables:":
            break
        match = KEY_LINE.match(line)
        if not match or match.group(1) not in HEADER_KEYS:
            raise RawFileError(f"{where}: garbled header line {line[:60]!r}")
        keys.setdefault(match.group(1), match.group(2).strip())

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in keys:
            raise RawFileError(f"{where}: header lacks '{key}'")
    try:
        count = int(keys["No. Variables"])
        points = int(keys["No. Points"])
    except ValueError:
        raise RawFileError(f"{where}: unreadable variable or point count") from None
    if count < 1 or points < 1:
        raise RawFileError(f"{where}: {count} variables and {points} points")
    flags = keys["Flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{where}: flags {keys['Flags']!r} are neither real nor complex")

    names = []
    for index in range(count):
        raw_line, offset = _read_line(data, offset)
        fields = raw_line.decode("latin-1").split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{where}: garbled variable line {index}")
        names.append(fields[1])
    if len(set(names)) != len(names):
        raise RawFileError(f"{where}: repeated variable names")

    raw_line, offset = _read_line(data, offset)
    section = raw_line.decode("latin-1").strip()
    if section not in ("Binary:", "Values:"):
        raise RawFileError(f"{where}: expected the data section, found {section[:40]!r}")
    header = PlotHeader(keys["Plotname"], flags, points, names, section[:-1].lower())
    return header, offset


def _skip_binary(data, offset, header, where):
    size = header.points * len(header.names) * (16 if header.is_complex else 8)
    available = len(data) - offset
    if available < size:
        rows = available // (size // header.points)
        raise RawFileError(f"{where}: truncated, {rows} of {header.points} points present")
    return offset + size


def _skip_values(data, offset, header, where):
    count = len(header.names)
    for point in range(header.points):
        for index in range(count):
            raw_line = b""
            while not raw_line.strip():
                if offset >= len(data):
                    raise RawFileError(f"{where}: truncated, {point} of {header.points} points present")
                raw_line, offset = _read_line(data, offset)
            fields = raw_line.decode("latin-1").split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{where}: garbled value line at point {point}")
            elif len(fields) != 1:
                raise RawFileError(f"{where}: garbled value line at point {point}")
    return offset


def scan(path):
    """Walk every plot of a raw file and check its header against its data.

    spicelib stops quietly at a damaged trailing plot and ignores bytes
    beyond the declared point count, so the structure is checked here
    before spicelib reads the values.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    headers = []
    offset = 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        number = len(headers) + 1
        if not data.startswith(b"Title:", offset):
            if headers:
                raise RawFileError(f"{path}: {len(data) - offset} bytes after plot {len(headers)} "
                                   "are not a plot (point count too small?)")
            raise RawFileError(f"{path}: not an ngspice raw file (no title line)")
        header, offset = _parse_header(data, offset, path, number)
        where = f"{path}: plot {number}"
        if header.encoding == "binary":
            offset = _skip_binary(data, offset, header, where)
        else:
            offset = _skip_values(data, offset, header, where)
        headers.append(header)
    return headers


def _plot_values(raw, index, header, path):
    plot = raw.plots[index]
    values = {}
    for name in header.names:
        wave = np.asarray(plot.get_trace(name).get_wave(0))
        if wave.shape != (header.points,):
            raise RawFileError(f"{path}: {name} holds {wave.size} of {header.points} points")
        values[name] = wave
    return values


def read(path, vectors, axis="time", optional=()):
    """Return the first plot of a raw file that holds every named vector.

    The axis must be the plot's first variable. Optional vectors are added
    when that plot holds them. Vectors come back as float arrays, or complex
    arrays from a complex plot. Any non-finite value fails.
    """
    path = Path(path)
    headers = scan(path)

    wanted = [name.lower() for name in vectors]
    chosen = None
    for index, header in enumerate(headers):
        names = [name.lower() for name in header.names]
        if names[0] == axis and all(name in names for name in wanted):
            chosen = index
            break
    if chosen is None:
        found = "; ".join(f"{h.plotname}: {', '.join(h.names)}" for h in headers)
        raise RawFileError(f"{path}: no plot with {axis} against {', '.join(wanted)} (found {found})")

    # spicelib logs each plot it reads, and a damaged file can raise any of
    # several exception types from inside it
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: {error}") from None
    if raw.get_nr_plots() != len(headers):
        raise RawFileError(f"{path}: {raw.get_nr_plots()} plots read, {len(headers)} in the file")
    header = headers[chosen]
    try:
        values = _plot_values(raw, chosen, header, path)
    except (IndexError, ValueError) as error:
        raise RawFileError(f"{path}: {error}") from None

    lookup = {name.lower(): name for name in header.names}
    wanted += [name.lower() for name in optional if name.lower() in lookup]
    axis_values = values[lookup[axis]]
    if np.iscomplexobj(axis_values):
        if np.any(axis_values.imag != 0):
            raise RawFileError(f"{path}: {axis} axis is not real")
        axis_values = axis_values.real
    axis_values = axis_values.astype(float)
    for name, wave in values.items():
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: {name} holds non-finite values")
    result = {}
    for name in wanted:
        wave = values[lookup[name]]
        result[name] = wave if header.is_complex else np.real(wave).astype(float)
    if np.any(np.diff(axis_values) < 0):
        raise RawFileError(f"{path}: {axis} is not monotonic")
    return Plot(header.plotname, axis, axis_values, result)
