"""Reader for ngspice binary raw files of real (transient or DC) analyses."""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return the plots of a raw file as a list of {lower-case name: numpy array}."""
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise RawError(f"{path}: empty raw file")
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    return plots


def last(path):
    """The last plot of a raw file."""
    return read(path)[-1]


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without a Binary: line")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawError(f"{path}: an ASCII raw file; write it with filetype=binary")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
            continue
        header[key] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks its counts ({error})") from None
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} names for {count} variables")
    size = count * points * 8
    if position + size > len(data):
        raise RawError(f"{path}: {points} points announced, the file is cut short")
    table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}, position + size
