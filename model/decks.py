import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "rapmix_top.spice"
BIAS = ROOT / "cells" / "rapmix_bias.spice"
RIG = ROOT / "benches" / "rig.spice"

# ammeters between a block pin and the net that rapmix_top wires to it
PROBES = {
    "vam_rf": ("xmicro", "rf"),
    "vam_mp": ("xmicro", "out_p"),
    "vam_mn": ("xmicro", "out_n"),
    "vam_qp": ("xquad", "out_p"),
    "vam_qn": ("xquad", "out_n"),
    "vam_lop": ("xquad", "lo_p"),
    "vam_lon": ("xquad", "lo_n"),
    "vam_tp": ("xtia", "x_p"),
    "vam_tn": ("xtia", "x_n"),
}


class DeckError(Exception):
    pass


def subckt_body(text, name):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside and not line.startswith("*"):
            if line.startswith("+"):
                if not lines:
                    raise DeckError(f"continuation line without a line before it in {name}")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    raise DeckError(f"no complete subcircuit {name}")


def probed_top(text=None):
    """rapmix_top's own lines at the deck's top level, with 0 V ammeters at chosen block pins."""
    text = TOP.read_text() if text is None else text
    ports, lines = subckt_body(text, "rapmix_top")
    if "vss" not in ports:
        raise DeckError("rapmix_top has no vss port")

    found = set()
    result = []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x"):
            nodes = words[1:-1]
            for ammeter, (instance, net) in PROBES.items():
                if name == instance:
                    if net not in nodes:
                        raise DeckError(f"{instance} has no pin on net {net}")
                    nodes = [f"{net}__{ammeter}" if node == net else node for node in nodes]
                    result.append(f"{ammeter} {net} {net}__{ammeter} 0")
                    found.add(ammeter)
            words = [words[0], *nodes, words[-1]]
        result.append(" ".join("0" if word == "vss" else word for word in words))

    missing = set(PROBES) - found
    if missing:
        raise DeckError(f"rapmix_top has no instance for {', '.join(sorted(missing))}")
    return "\n".join(result)


def rig(replacement, lo_frequency=None, text=None):
    """The bench rig with its rapmix_top instance replaced, and its lo moved if asked."""
    text = RIG.read_text() if text is None else text
    lines = text.splitlines()
    hits = [i for i, line in enumerate(lines) if re.match(r"^xdut\s.*\srapmix_top\s*$", line)]
    if len(hits) != 1:
        raise DeckError(f"{RIG.name}: expected one xdut line instantiating rapmix_top, found {len(hits)}")
    lines[hits[0]] = replacement

    if lo_frequency is not None:
        sources = [i for i, line in enumerate(lines) if re.match(r"^vlo[pn]\s.*\bsin\(", line)]
        if len(sources) != 2:
            raise DeckError(f"{RIG.name}: expected two lo sources, found {len(sources)}")
        for i in sources:
            words = lines[i].split()
            frequency = words.index("{lo_emf}") + 1
            words[frequency] = f"{lo_frequency:g}"
            lines[i] = " ".join(words)
    return "\n".join(lines)


def rig_load(text=None):
    text = RIG.read_text() if text is None else text
    values = {}
    for name in ("rload", "cload"):
        match = re.search(rf"^{name}\s+if_p\s+if_n\s+(\S+)\s*$", text, re.M)
        if not match:
            raise DeckError(f"{RIG.name}: no {name} across if_p and if_n")
        values[name] = spice_number(match.group(1))
    return values["rload"], values["cload"]


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise DeckError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
