"""Waveform tables written by ngspice's wrdata (wr_singlescale, wr_vecnames)."""

import math
import pathlib

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or not in the expected form."""


class Waves:
    def __init__(self, names, table):
        self.names = names
        self.table = table

    @property
    def time(self):
        return self.table[:, 0]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise WaveError(f"no vector {name!r} in the table (has {', '.join(self.names)})")
        return self.table[:, self.names.index(key)]

    def at(self, name, instants):
        """Linear interpolation of one vector at the given instants."""
        instants = np.asarray(instants, dtype=float)
        if instants.size and (instants.min() < self.time[0] or instants.max() > self.time[-1]):
            raise WaveError("an instant lies outside the simulated time")
        return np.interp(instants, self.time, self[name])


def read(path, scale="time"):
    """Read a wrdata table; the first line must name the columns, the first being the scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != scale or len(names) < 2:
        raise WaveError(f"{path}: header does not start with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(row)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: {scale} runs backwards")
    return Waves(names, table)
