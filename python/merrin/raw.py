"""Reader for the raw files that ngspice writes."""

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The file is missing, cut short or not an ngspice raw file."""


def read(path):
    """{lower-case vector name: array} of the first plot in an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    names, count, kind, body = _header(data, path)
    width = len(names)
    if kind == "binary":
        values = np.frombuffer(body[: len(body) // 8 * 8], dtype="<f8")
        if count is None or len(values) < count * width:
            raise RawError(f"{path}: holds {len(values)} numbers, not {count} points of {width} vectors")
        table = values[: count * width].reshape(count, width)
    else:
        numbers = [float(word.split(",")[0]) for line in body.decode(errors="replace").split("\n")
                   for index, word in enumerate(line.split()) if not (index == 0 and line[0] not in " \t")]
        if len(numbers) < count * width:
            raise RawError(f"{path}: holds {len(numbers)} numbers, not {count} points of {width} vectors")
        table = np.array(numbers[: count * width]).reshape(count, width)
    if count < 2:
        raise RawError(f"{path}: has fewer than two points")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _header(data, path):
    for marker, kind in ((b"Binary:\n", "binary"), (b"Values:\n", "ascii")):
        cut = data.find(marker)
        if cut >= 0:
            break
    else:
        raise RawError(f"{path}: no Binary: or Values: section, so it is not an ngspice raw file")
    text = data[:cut].decode(errors="replace")
    flags = re.search(r"(?m)^Flags:\s*(.*)$", text)
    if flags and "complex" in flags[1]:
        raise RawError(f"{path}: complex data, where a transient was expected")
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)", text)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", text)
    listed = re.search(r"(?s)Variables:\s*\n(.*)$", text)
    if not (variables and points and listed):
        raise RawError(f"{path}: the header lacks the number of variables or points")
    names = [line.split()[1].lower() for line in listed[1].strip().split("\n") if line.strip()]
    if len(names) != int(variables[1]):
        raise RawError(f"{path}: lists {len(names)} vectors against {variables[1]} declared")
    body = data[cut + len(marker):]
    if kind == "ascii":
        body = body.replace(b"\t", b" ")
    return names, int(points[1]), kind, body
