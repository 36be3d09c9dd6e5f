"""Flattens the macro's SPICE netlist into its MOS devices, with each terminal's full node name."""

import dataclasses
import re

MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(texts):
    """{name: (ports, body lines)} of every .subckt in the texts."""
    found = {}
    inside = None
    for text in texts:
        for line in _lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if inside:
                    raise NetlistError(f"a .subckt inside {inside[0]} is not supported")
                if len(words) < 2:
                    raise NetlistError("a .subckt line without a name")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = (words[1].lower(), ports, [])
            elif head == ".ends":
                if not inside:
                    raise NetlistError(".ends without .subckt")
                found.setdefault(inside[0], (inside[1], inside[2]))
                inside = None
            elif inside:
                inside[2].append(line)
    if inside:
        raise NetlistError(f".subckt {inside[0]} has no .ends")
    return found


def _instance(line):
    words = [word for word in line.split()]
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"a short instance line: {line!r}")
    return plain[0].lower(), [word.lower() for word in plain[1:-1]], plain[-1].lower()


def devices(texts, top_line):
    """Every MOS below the instance top_line (an X line of the bench), with full node names."""
    table = subcircuits(texts)
    found = []

    def walk(line, prefix, mapping):
        name, nodes, model = _instance(line)
        path = f"{prefix}{name}"
        if model in MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{path} has {len(nodes)} terminals, a MOS has 4")
            full = [mapping(node) for node in nodes]
            found.append(Device(path, MOS[model], *full))
            return
        if model not in table:
            return
        ports, body = table[model]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
        outer = dict(zip(ports, map(mapping, nodes)))

        def inner(node):
            if node in GROUND:
                return "0"
            return outer.get(node, f"{path}.{node}")

        for child in body:
            if child[0].lower() == "x":
                walk(child, f"{path}.", inner)

    walk(top_line, "", lambda node: "0" if node in GROUND else node)
    if not found:
        raise NetlistError("no MOS device below the top instance")
    return found


def voltages(device):
    """The pairs of terminals whose voltage the stress limit bounds: gate-source, gate-drain, drain-source, and for
    a PMOS each diffusion to its own n-well. An NMOS bulk is the substrate, whose junctions are left out."""
    pairs = [("vgs", device.gate, device.source), ("vgd", device.gate, device.drain), ("vds", device.drain, device.source)]
    if device.kind == "p":
        pairs += [("vdb", device.drain, device.bulk), ("vsb", device.source, device.bulk)]
    return pairs
