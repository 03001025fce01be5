# ============================================================================
# piaq/waveform.py    Reader for ngspice wrdata files
# ============================================================================

import math
from pathlib import Path

import numpy


class MeasurementError(Exception):
    """A waveform or figure that cannot be measured."""


class Waveform:
    """Columns of one wrdata file, keyed by vector name."""

    def __init__(self, columns, source="waveform"):
        if "time" not in columns:
            raise MeasurementError(f"{source}: no time column")
        self.columns = columns
        self.source = source
        self.time = columns["time"]
        if len(self.time) < 2:
            raise MeasurementError(f"{source}: fewer than two time points")
        steps = numpy.diff(numpy.asarray(self.time, dtype=float))
        if not (steps >= 0).all():
            later = self.time[int(numpy.argmin(steps >= 0)) + 1]
            raise MeasurementError(f"{source}: time is not increasing at {later!r}")

    def __getitem__(self, name):
        if name not in self.columns:
            known = ", ".join(sorted(self.columns))
            raise MeasurementError(f"{self.source}: no vector {name!r} (has {known})")
        return self.columns[name]

    def __contains__(self, name):
        return name in self.columns


def read_columns(path, scale="time"):
    """Columns by name of a file written with wr_singlescale and wr_vecnames,
    whose first column is `scale`."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0]
    if header[0] != scale:
        raise MeasurementError(f"{path}: first column is {header[0]!r}, not {scale}")
    columns = [[] for _ in header]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {field!r} is not finite")
            column.append(value)
    return dict(zip(header, columns))


def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames set."""
    return Waveform(read_columns(path, "time"), source=str(path))


def read_raw(path):
    """Read a real binary rawfile written by ngspice's write command.

    Columns are arrays of doubles keyed by the names in the file, such as
    v(xdut.col).
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            for entry in header[number + 1:]:
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise MeasurementError(f"{path}: cannot read variable line {entry!r}")
                names.append(parts[1])
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasurementError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2 or names[0] != "time":
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    payload = len(blob) - marker - len(b"Binary:\n")
    if payload != 8 * count * points:
        raise MeasurementError(f"{path}: {payload} bytes of data, expected {8 * count * points}")
    data = numpy.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if not numpy.isfinite(data).all():
        raise MeasurementError(f"{path}: a value is not finite")
    data = data.reshape(points, count)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    return Waveform(columns, source=str(path))
