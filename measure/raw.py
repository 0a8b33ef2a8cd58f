"""Reader for binary ngspice raw files with real data, as written by 'write'."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {lower-case vector name: numpy array} of the last plot in the file."""
    data = open(path, "rb").read()
    vectors, position = {}, 0
    while position < len(data):
        names, points, position = _header(data, position)
        size = 8 * len(names) * points
        block = data[position:position + size]
        if len(block) != size:
            raise RawError(f"{path}: {len(block)} bytes of data where {size} were announced")
        values = np.frombuffer(block, dtype="<f8").reshape(points, len(names))
        vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
        position += size
    if not vectors:
        raise RawError(f"{path}: no plot")
    return vectors


def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError("the header ends before its data")
    return data[position:end].decode("latin-1").strip(), end + 1


def _header(data, position):
    names, points, count = [], None, None
    while True:
        line, position = _line(data, position)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value.lower():
            raise RawError("complex data is not read here")
        if key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            for _ in range(count or 0):
                line, position = _line(data, position)
                words = line.split()
                if len(words) < 3:
                    raise RawError(f"unreadable variable line: {line}")
                names.append(words[1].lower())
        elif key == "values":
            raise RawError("ascii raw files are not read here; write with filetype binary")
        elif key == "binary":
            if points is None or count is None or len(names) != count:
                raise RawError("incomplete header")
            return names, points, position
