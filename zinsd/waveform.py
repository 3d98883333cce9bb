# ------------------------------------------------------------------------------
# waveform.py   reader for ngspice wrdata tables
# ------------------------------------------------------------------------------

import re

import numpy as np


NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class WaveformError(ValueError):
    pass


class Waveform:
    """Named columns of one table, keyed by lowercase vector name."""

    def __init__(self, names, data, source):
        self.names = list(names)
        self.columns = {name: data[:, index] for index, name in enumerate(self.names)}
        self.source = source

    def __contains__(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveformError(
                f"{self.source}: no column '{key}' (columns: {' '.join(self.names)})")
        return self.columns[key]

    @property
    def time(self):
        return self.columns["time"]

    def __len__(self):
        return len(self.time)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse(text, source="<text>"):
    lines = text.rstrip().split("\n")
    if not lines or not lines[0].strip():
        raise WaveformError(f"{source}: empty file")

    # header
    names = [name.lower() for name in lines[0].split()]
    if NUMBER.fullmatch(names[0]):
        raise WaveformError(f"{source}: first line holds numbers, not vector names "
                            "(wr_vecnames not set?)")
    if names[0] != "time":
        raise WaveformError(f"{source}: first column is '{names[0]}', not 'time'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{source}: repeated column names {' '.join(repeated)} "
                            "(wr_singlescale not set, or a complex vector)")
    if len(names) < 2:
        raise WaveformError(f"{source}: no vectors besides time")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{source}, line {number}: {len(fields)} fields, "
                                f"expected {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise WaveformError(f"{source}, line {number}: '{field}' is not a number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise WaveformError(f"{source}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{source}: values out of floating-point range")

    # time axis
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 3
        raise WaveformError(f"{source}, line {row}: time runs backwards")
    if data[-1, 0] <= data[0, 0]:
        raise WaveformError(f"{source}: time does not advance")

    return Waveform(names, data, source)


def read(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    return parse(text, source=str(path))
