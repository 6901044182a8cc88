"""Reader for ngspice binary raw files holding one or more real plots."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Every plot of the file as (name, {vector: array}), in the order written."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} is missing")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise RawError(f"raw file {path}: header at byte {position} has no 'Binary:' line")
        header = data[position:marker].decode("ascii", errors="replace").splitlines()
        name, names, points = _header(path, header, position)
        start = marker + len(b"Binary:\n")
        size = 8 * points * len(names)
        if start + size > len(data):
            raise RawError(f"raw file {path} is truncated in plot {len(plots) + 1} ({name})")
        values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=start)
        values = values.reshape(points, len(names))
        plots.append((name, {vector: values[:, column].copy() for column, vector in enumerate(names)}))
        position = start + size
    if not plots:
        raise RawError(f"raw file {path} holds no plot")
    return plots


def _plain(name):
    # ngspice writes a saved device quantity as v(@dev[x]) or i(@dev[x])
    if name[:3] in ("v(@", "i(@") and name.endswith(")"):
        return name[2:-1]
    return name


def _header(path, lines, offset):
    fields = {}
    names = []
    in_variables = False
    for line in lines:
        if in_variables:
            words = line.split()
            if len(words) < 2:
                raise RawError(f"raw file {path}: variable line '{line}' near byte {offset} does not parse")
            names.append(_plain(words[1]))
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"raw file {path}: header line '{line}' near byte {offset} does not parse")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"raw file {path}: header near byte {offset} lacks its variable or point count") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise RawError(f"raw file {path}: plot near byte {offset} is not real data ({fields.get('Flags')})")
    if len(names) != count:
        raise RawError(f"raw file {path}: header near byte {offset} lists {len(names)} of {count} variables")
    return fields.get("Plotname", ""), names, points
