# ---------------------------------------------------------------------------
# raw.py                  ngspice raw file reader
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Vectors of the last plot in an ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty raw file")

    plots, position = [], 0
    while data[position:].strip():
        plot, position = _plot(path, data, position)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot in the raw file")
    return plots[-1]


def _plot(path, data, position):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(path, header, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line")
                names.append(words[1].lower())
            continue
        if not key and not value:
            continue
        if key not in ("title", "date", "plotname", "flags", "no. variables", "no. points",
                                        "command", "option", "dimensions"):
            raise RawError(f"{path}: unknown header line {line[:60]!r}")
        header[key] = value.strip()

    count = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    if count < 1 or points < 1:
        raise RawError(f"{path}: the plot holds {count} variables and {points} points")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a variable is listed twice")
    complex_ = "complex" in header.get("flags", "").lower()
    width = 2 if complex_ else 1

    if key == "binary":
        size = points * count * width * 8
        if len(data) - position < size:
            raise RawError(f"{path}: truncated, {len(data) - position} of {size} bytes of data")
        block = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        if complex_:
            block = block[0::2] + 1j * block[1::2]
        table = block.reshape(points, count)
    else:
        table, position = _ascii(path, data, position, points, count, complex_)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds values that are not finite")
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    vectors["__plotname__"] = header.get("plotname", "")
    return vectors, position


def _count(path, header, key):
    try:
        return int(header[key].split()[0])
    except (KeyError, ValueError, IndexError):
        raise RawError(f"{path}: header lacks {key!r}") from None


def _ascii(path, data, position, points, count, complex_):
    dtype = complex if complex_ else float
    table = np.zeros((points, count), dtype=dtype)
    words = []
    text = data[position:].decode("latin-1").split("\n")
    used = 0
    for line in text:
        used += len(line) + 1
        words += line.split()
        if len(words) >= points * (count + 1):
            break
    if len(words) < points * (count + 1):
        raise RawError(f"{path}: truncated ascii data")
    try:
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError
            for index, word in enumerate(row[1:]):
                table[point, index] = _number(word, complex_)
    except (ValueError, IndexError):
        raise RawError(f"{path}: garbled ascii data near point {point}") from None
    return table, position + used


def _number(word, complex_):
    if complex_:
        real, imaginary = word.split(",")
        return complex(float(real), float(imaginary))
    return float(word)


def vector(vectors, name):
    """One vector by name, with a clear failure for a name the run did not save."""
    key = name.lower()
    if key not in vectors:
        known = ", ".join(sorted(k for k in vectors if not k.startswith("__"))[:12])
        raise RawError(f"no vector {name!r} in the raw file (has {known})")
    return np.real(vectors[key]) if np.isrealobj(vectors[key]) else vectors[key]
