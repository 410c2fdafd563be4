# ------------------------------------------------------------------------------
# raw.py  ngspice binary raw-file reader
# ------------------------------------------------------------------------------

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, cut short or not understood."""


def read(path):
    """Real transient vectors of a binary raw file, by lower-case name."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    names, count, points, flags = [], None, None, ""
    reading = False
    for text in header:
        if reading:
            fields = text.split()
            if len(fields) >= 3 and fields[0].isdigit():
                names.append(fields[1].lower())
                continue
            reading = False
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "flags":
            flags = value.strip().lower()
        elif key == "variables":
            reading = True
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path} has an incomplete header")
    if "complex" in flags:
        raise RawError(f"{path} holds complex data")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise RawError(f"{path} is cut short ({body.size} of {count * points} values)")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
