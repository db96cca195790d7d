from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def column_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


class Waves:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data
        self.index = {column_key(name): position for position, name in enumerate(names)}

    @property
    def scale(self):
        return self.data[:, 0]

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        key = column_key(name)
        if key not in self.index:
            raise WaveError(f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        return self.data[:, self.index[key]]

    def __getitem__(self, name):
        return self.column(name)

    def require(self, names):
        missing = [name for name in names if column_key(name) not in self.index]
        if missing:
            raise WaveError(f"{self.path}: missing columns {', '.join(missing)}")

    def value_at(self, name, t):
        return sample(self.time, self.column(name), t, self.path)


def read_waves(path, scale=None):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveError(f"{path}: empty file")

    # a cut inside the last number would still parse, so the line end is required
    if not text.endswith("\n"):
        raise WaveError(f"{path}: line {text.count(chr(10)) + 1}: no line end, file truncated")

    lines = text.split("\n")[:-1]
    names = lines[0].split()
    if len(names) < 2:
        raise WaveError(f"{path}: line 1: header names fewer than two columns")
    if scale is not None and names[0].lower() != scale:
        raise WaveError(f"{path}: line 1: first column is '{names[0]}', expected '{scale}'")
    keys = [column_key(name) for name in names]
    for position, key in enumerate(keys):
        if key in keys[:position]:
            raise WaveError(f"{path}: line 1: column '{names[position]}' appears twice")

    width = len(names)
    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != width:
            raise WaveError(f"{path}: line {number}: {len(fields)} fields, header has {width}")
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows of data")
    try:
        data = np.array([float(field) for fields in rows for field in fields]).reshape(len(rows), width)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                if not _is_number(field):
                    raise WaveError(f"{path}: line {number}: non-numeric field '{field}'") from None
        raise
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise WaveError(f"{path}: line {int(np.argmin(finite)) + 2}: NaN or infinite value")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise WaveError(
            f"{path}: line {first + 3}: {names[0]} does not increase "
            f"({data[first + 1, 0]!r} after {data[first, 0]!r})"
        )
    return Waves(path, names, data)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def sample(scale, values, t, path="waveform"):
    if t < scale[0] or t > scale[-1]:
        raise WaveError(f"{path}: {t!r} lies outside the data ({scale[0]!r} to {scale[-1]!r})")
    after = int(np.searchsorted(scale, t, side="right"))
    if after >= len(scale):
        return float(values[-1])
    before = after - 1
    share = (t - scale[before]) / (scale[after] - scale[before])
    return float(values[before] + share * (values[after] - values[before]))


def crossings(scale, values, level):
    """Times and directions (+1 rising, -1 falling) where values pass level."""
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = scale[change], scale[change + 1]
    v0, v1 = values[change], values[change + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(above[change + 1], 1, -1)
    return times, directions


def rising(scale, values, level):
    times, directions = crossings(scale, values, level)
    return times[directions > 0]


def falling(scale, values, level):
    times, directions = crossings(scale, values, level)
    return times[directions < 0]


def window_max(scale, values, start, stop):
    inside = values[(scale > start) & (scale < stop)]
    ends = [sample(scale, values, start), sample(scale, values, stop)]
    return float(max(np.max(inside, initial=-np.inf), *ends))


def integrate(scale, values, start, stop, path="waveform"):
    if not start < stop:
        raise WaveError(f"{path}: empty integration window {start!r} to {stop!r}")
    low = sample(scale, values, start, path)
    high = sample(scale, values, stop, path)
    inside = (scale > start) & (scale < stop)
    points = np.concatenate(([start], scale[inside], [stop]))
    levels = np.concatenate(([low], values[inside], [high]))
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2)
