"""Vectors of an ngspice wrdata file, checked as they are read."""
import pathlib
from typing import NamedTuple

import numpy as np


class WaveformError(ValueError):
    pass


class Trace(NamedTuple):
    time: np.ndarray
    value: np.ndarray


def _number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _scale_name(token):
    return token in ("time", "frequency") or token.endswith("-sweep")


def read(path, names=None, single_scale=False):
    """Vectors of a wrdata file as {name: Trace}, in the file's order.

    ngspice writes a scale and a value column for each vector, or with wr_singlescale one scale
    column then a column for each vector. With wr_vecnames the first line names the columns; it
    is taken as a header only when its first name is time, frequency or *-sweep, and the
    pattern scale, name, scale, name... marks the paired layout. Lines starting with '#' are
    skipped. Names come from `names`, else the header, else v1, v2... The scale must rise
    strictly. Any missing, empty or garbled input raises WaveformError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows, header = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        if not rows and header is None and _scale_name(tokens[0]) and not any(map(_number, tokens)):
            header = tokens
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        if rows and len(values) != len(rows[0]):
            raise WaveformError(f"{path}:{number}: {len(values)} columns, earlier lines {len(rows[0])}")
        rows.append(values)
    if not rows:
        raise WaveformError(f"{path}: no data")
    data = np.array(rows)
    columns = data.shape[1]
    if header is not None:
        if len(header) != columns:
            raise WaveformError(f"{path}: header names {len(header)} columns, data has {columns}")
        paired = columns % 2 == 0 and all(token == header[0] for token in header[::2])
        single_scale = not paired
    if columns < 2:
        raise WaveformError(f"{path}: {columns} column; need a scale and a value")
    if single_scale:
        scales = [data[:, 0]]
        values = [data[:, index] for index in range(1, columns)]
        found = header[1:] if header else None
    else:
        if columns % 2:
            raise WaveformError(f"{path}: odd column count {columns} (complex data, or wr_singlescale"
                                " output read as pairs)")
        scales = [data[:, index] for index in range(0, columns, 2)]
        values = [data[:, index] for index in range(1, columns, 2)]
        found = header[1::2] if header else None
        for index, scale in enumerate(scales[1:], 2):
            if not np.array_equal(scale, scales[0]):
                raise WaveformError(f"{path}: scale of vector {index} differs from the first")
    time = scales[0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: scale does not rise at data row {where + 1}"
                            f" ({time[where - 1]:g} then {time[where]:g})")
    if names is not None:
        names = list(names)
        if len(names) != len(values):
            raise WaveformError(f"{path}: {len(values)} vectors, {len(names)} names given")
    else:
        names = list(found) if found else [f"v{index}" for index in range(1, len(values) + 1)]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector names {names}")
    return {name: Trace(time, value) for name, value in zip(names, values)}
