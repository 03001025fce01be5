# ============================================================================
# piaq/waveform.py    Reader for ngspice wrdata files
# ============================================================================

import math
from pathlib import Path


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
        for earlier, later in zip(self.time, self.time[1:]):
            if not later >= earlier:
                raise MeasurementError(f"{source}: time is not increasing at {later!r}")

    def __getitem__(self, name):
        if name not in self.columns:
            known = ", ".join(sorted(self.columns))
            raise MeasurementError(f"{self.source}: no vector {name!r} (has {known})")
        return self.columns[name]

    def __contains__(self, name):
        return name in self.columns


def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasurementError(f"{path}: empty")
        if header[0] != "time":
            raise MeasurementError(f"{path}: first column is {header[0]!r}, not time")
        data = [[] for _ in header]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            for column, field in zip(data, fields):
                try:
                    value = float(field)
                except ValueError:
                    raise MeasurementError(f"{path}:{number}: not a number: {field!r}") from None
                if not math.isfinite(value):
                    raise MeasurementError(f"{path}:{number}: {field!r} is not finite")
                column.append(value)
    return Waveform(dict(zip(header, data)), source=str(path))
