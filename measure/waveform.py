"""Vectors of ngspice wrdata and binary raw files, checked as they are read."""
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


def _raw_line(data, start, path):
    end = data.find(b"\n", start)
    if end < 0:
        raise WaveformError(f"{path}: header ends without a Binary: line")
    return data[start:end].decode("latin-1").rstrip("\r"), end + 1


def read_raw(path, names=None):
    """Vectors of an ngspice binary raw file of one real transient plot, as {name: Trace}.

    The file is what `write FILE.raw v(a) i(vdd)` writes after a transient (or ngspice -b -r):
    text header lines up to `Variables:`, one tab-separated `index name type` line per vector
    (time first), `Binary:`, then a row of little-endian float64 per point, time and each
    vector. Names are lower-cased. `names` picks vectors by name (not a renaming, as in read()),
    in the order given; the default is every vector after time, in the file's order. Complex,
    ASCII, several plots in one file, a scale other than time, a header that disagrees with
    itself or with the data size, non-finite values and time that does not rise strictly raise
    WaveformError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    data = path.read_bytes()
    if not data:
        raise WaveformError(f"{path}: empty file")
    # HEADER
    fields, start = {}, 0
    while True:
        line, start = _raw_line(data, start, path)
        if line == "Variables:":
            break
        if line in ("Binary:", "Values:"):
            raise WaveformError(f"{path}: {line} before Variables:")
        key, colon, value = line.partition(":")
        if not colon or not key or not key.replace(".", "").replace(" ", "").isalpha():
            raise WaveformError(f"{path}: garbled header line {line[:60]!r}")
        fields[key] = value.strip()
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise WaveformError(f"{path}: header has no {key}: line")
    flags = fields["Flags"].lower().split()
    if "complex" in flags:
        raise WaveformError(f"{path}: complex data (Flags: {fields['Flags']}); only real transient plots are read")
    if flags != ["real"]:
        raise WaveformError(f"{path}: Flags: {fields['Flags']}; only 'real' is read")
    if "Dimensions" in fields:
        raise WaveformError(f"{path}: multi-dimensional plot (Dimensions: {fields['Dimensions']})")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise WaveformError(f"{path}: garbled No. Variables: {fields['No. Variables']!r}"
                            f" or No. Points: {fields['No. Points']!r}") from None
    if count < 2 or points < 1:
        raise WaveformError(f"{path}: {count} variables, {points} points; need time, a vector and a point")
    found = []
    for index in range(count):
        line, start = _raw_line(data, start, path)
        if line in ("Binary:", "Values:"):
            raise WaveformError(f"{path}: No. Variables: {count}, but {index} variable lines listed")
        parts = line.strip().split("\t")
        if len(parts) < 3 or parts[0].strip() != str(index):
            raise WaveformError(f"{path}: variable line {index} garbled: {line[:60]!r}")
        found.append((parts[1].strip().lower(), parts[2].split()[0].lower()))
    line, start = _raw_line(data, start, path)
    if line == "Values:":
        raise WaveformError(f"{path}: ASCII raw file (Values:); write it with filetype=binary")
    if line != "Binary:":
        extra = line.strip().split("\t")
        if len(extra) >= 3 and extra[0].strip().isdigit():
            raise WaveformError(f"{path}: No. Variables: {count}, but more variable lines listed")
        raise WaveformError(f"{path}: no Binary: line after the variables (found {line[:60]!r})")
    if found[0] != ("time", "time"):
        raise WaveformError(f"{path}: scale is {found[0][0]} ({found[0][1]}), not time: not a transient plot")
    vectors = [name for name, _ in found[1:]]
    if len(set(vectors)) != len(vectors):
        raise WaveformError(f"{path}: repeated vector names {vectors}")
    # DATA
    size = points * count * 8
    body = len(data) - start
    if body < size:
        raise WaveformError(f"{path}: data truncated: {body} bytes, header promises {size}"
                            f" ({points} points of {count} variables)")
    if body > size:
        after = data[start + size:start + size + 6]
        what = "a second plot (one plot a file)" if after == b"Title:" else f"{body - size} bytes"
        raise WaveformError(f"{path}: {what} after the {points} points the header promises")
    table = np.frombuffer(data, dtype="<f8", count=points * count, offset=start).reshape(points, count)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise WaveformError(f"{path}: non-finite value at point {row + 1}, variable {found[column][0]}")
    time = table[:, 0].copy()
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: time does not rise at point {where + 1}"
                            f" ({time[where - 1]:g} then {time[where]:g})")
    if names is None:
        names = vectors
    else:
        names = [name.lower() for name in names]
        missing = [name for name in names if name not in vectors]
        if missing:
            raise WaveformError(f"{path}: no vector {', '.join(missing)}; the file has {', '.join(vectors)}")
        if len(set(names)) != len(names):
            raise WaveformError(f"{path}: repeated names asked {names}")
    return {name: Trace(time, table[:, vectors.index(name) + 1].copy()) for name in names}
