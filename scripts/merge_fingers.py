"""Joins the fingers that Magic extracts one by one into one device a finger group, as the schematic writes them,
and moves each coupling capacitor under 1 fF to ground on both of its nets.
Usage: merge_fingers.py EXTRACTED.spice > MERGED.spice

Fingers join when their model, length, gate and bulk are equal and their two diffusions are the same pair of nets
(either way round). Widths, areas and perimeters add up, and ng counts the fingers. The small coupling capacitors
are about four fifths of the count and 3 to 4% of the coupling, and they made a DC balance run 1.6 times as long.
Every other line is kept."""

import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SIZE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
ADDED = ("w", "ad", "as", "pd", "ps")


GROUNDS = {"0", "vss"}
SMALL = 1e-15


class MergeError(Exception):
    pass


def value(text):
    found = SIZE.match(text)
    if not found:
        raise MergeError(f"unreadable size {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def device(line):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"a MOS line with a bare word {word!r}: {line.strip()}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise MergeError(f"a MOS line without w or l: {line.strip()}")
    value(parameters["l"])
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def ground_small(line):
    """A coupling capacitor under SMALL as one capacitor to ground on each net; any other line as it is."""
    words = line.split()
    if not words or not words[0].upper().startswith("C"):
        return [line]
    if len(words) != 4:
        raise MergeError(f"a capacitor line of {len(words)} words: {line.strip()}")
    name, first, second, size = words
    if first in GROUNDS or second in GROUNDS or value(size) >= SMALL:
        return [line]
    return [f"{name}a {first} 0 {size}", f"{name}b {second} 0 {size}"]


def merge(text):
    groups, order, out = {}, [], []
    for line in (piece for raw in text.splitlines() for piece in ground_small(raw)):
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        if int(float(parameters.get("ng", "1"))) != 1 or parameters.get("m", "1") != "1":
            raise MergeError(f"{name} is already a group of fingers")
        key = (model, parameters["l"], gate, bulk, *sorted((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "ends": (drain, source), "sums": dict.fromkeys(ADDED, 0.0), "ng": 0,
                           "rest": {k: v for k, v in parameters.items() if k not in ADDED + ("l", "ng")}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["ng"] += 1
        for name_of in ADDED:
            group["sums"][name_of] += value(parameters.get(name_of, "0"))
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, length, gate, bulk = item[:4]
        group = groups[item]
        drain, source = group["ends"]
        sizes = " ".join(f"{name}={group['sums'][name]:.6g}" for name in ADDED)
        rest = " ".join(f"{key}={text}" for key, text in group["rest"].items())
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} l={length} ng={group['ng']} {rest}".rstrip())
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        raise MergeError("usage: merge_fingers.py EXTRACTED.spice")
    with open(sys.argv[1]) as handle:
        text = handle.read()
    if ".subckt" not in text.lower():
        raise MergeError(f"{sys.argv[1]} holds no subcircuit")
    sys.stdout.write(merge(text))


if __name__ == "__main__":
    try:
        main()
    except (MergeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
