"""SPICE hierarchy walker for device probes"""

import os
import re
import sys
from pathlib import Path

KIT = re.compile(r"/libs\.(tech|ref)/|\$PDK_ROOT")
NPN = "npn13g2"


class NetlistError(Exception):
    pass


def cards(path, seen=()):
    """The cards of a SPICE file with continuations joined, comments dropped and project includes read in."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()[1:] if not seen else path.read_text().splitlines()
    joined = []
    for line in lines:
        line = re.split(r"\s\$\s|;", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    for card in joined:
        words = card.split()
        if words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if KIT.search(name):
                continue
            name = os.path.expandvars(name.replace("$ROOT", str(Path.cwd())))
            other = path.parent / name if (path.parent / name).exists() else Path(name)
            if other.resolve() not in seen:
                yield from cards(other, (*seen, path.resolve(), other.resolve()))
        else:
            yield card


def subcircuits(path, first=()):
    """Subcircuit definitions by lower-case name: (ports, instance cards), and the top-level cards.
    The files in first are read ahead of path, and as in ngspice the first definition of a name wins."""
    found, top, current = {}, [], None
    ahead = [card for name in first for card in cards(name) if not card.lower().startswith((".include", ".lib"))]
    for card in [*ahead, *cards(path)]:
        words = card.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            # a later definition of the same name is read and dropped
            current = (ports, [])
            if words[1] not in found:
                found[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (current[1] if current else top).append(words)
    return found, top


def instance(words):
    """Name, nodes and master of an x card."""
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if not plain:
        raise NetlistError(f"instance {words[0]} has no master")
    return words[0], plain[:-1], plain[-1]


def simulated_cells():
    """The cells file of the run in SIGNOFF_DIR, as a list for first, or nothing outside a run.
    Reading it first gives an extracted cell's own device names."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    return [path] if path.is_file() else []


def npns(path, top, master, first=()):
    """Every npn13G2 in an instance top of master whose nets carry the port names, as ngspice names them:
    (device path, collector, base, emitter)."""
    found, _cards_at_top = subcircuits(path, first)
    if master.lower() not in found:
        raise NetlistError(f"{path}: no subcircuit {master}")
    devices = []

    def walk(words, prefix, ports):
        name, nodes, master = instance(words)
        here = f"{prefix}.{name}" if prefix else name
        nets = ["0" if node in ("0", "gnd") else ports.get(node, f"{prefix}.{node}" if prefix else node) for node in nodes]
        if master.lower() == NPN:
            if len(nets) != 4:
                raise NetlistError(f"{here}: npn13G2 takes 4 nodes")
            # a dummy with every terminal on one net carries nothing
            if len(set(nets[:3])) > 1:
                devices.append((here, *nets[:3]))
            return
        if master not in found:
            return
        names, body = found[master]
        if len(names) != len(nets):
            raise NetlistError(f"{here}: {len(nets)} nodes for {master}, which has {len(names)} ports")
        for card in body:
            walk(card, here, dict(zip(names, nets)))

    walk([top.lower(), *found[master.lower()][0], master.lower()], "", {})
    return devices


def vector_names(device):
    """The raw-file names of a device's collector current and of its collector and emitter voltages."""
    path, collector, _base, emitter = device
    voltage = lambda node: "0" if node == "0" else f"v({node})"
    return f"@q.{path}.qnpn13g2[ic]", voltage(collector), voltage(emitter)


def save_lines(path, top, master, first=()):
    lines = set()
    for device in npns(path, top, master, first):
        current, collector, emitter = vector_names(device)
        lines.add(f".save {current}")
        lines.update(f".save {node}" for node in (collector, emitter) if node != "0")
    return sorted(lines)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: netlist.py NETLIST INSTANCE SUBCIRCUIT [FIRST ...]")
    for line in save_lines(*sys.argv[1:4], sys.argv[4:]):
        print(line)
