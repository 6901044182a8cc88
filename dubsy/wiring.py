"""Wiring resistance and capacitance of an extracted cell, net by net."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class WiringError(ValueError):
    pass


def number(text):
    lower = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * SUFFIXES[suffix]
    return float(lower)


@dataclass
class Netlist:
    ports: list
    devices: list = field(default_factory=list)     # node lists of X and M lines
    resistors: list = field(default_factory=list)   # (a, b, ohm)
    capacitors: list = field(default_factory=list)  # (a, b, farad)


def net_of(node, names):
    """Magic names the pieces of a labelled net NET__..., everything else keeps its own name."""
    base = node.split("__", 1)[0]
    return base if base in names else node


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"extracted netlist {path} is missing")
    netlist = None
    for number_, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise WiringError(f"{path}:{number_}: a second subcircuit; one extracted cell a file")
            netlist = Netlist(ports=words[2:])
            continue
        if head == ".ends":
            continue
        if netlist is None:
            raise WiringError(f"{path}:{number_}: element outside a subcircuit")
        try:
            if head[0] in "rc":
                value = number(words[3])
                if not math.isfinite(value) or value <= 0:
                    raise ValueError
                (netlist.resistors if head[0] == "r" else netlist.capacitors).append((words[1], words[2], value))
            elif head[0] in "xm":
                nodes = [word for word in words[1:] if "=" not in word][:-1]
                if not nodes:
                    raise ValueError
                netlist.devices.append(nodes)
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise WiringError(f"{path}:{number_}: cannot read '{line}'") from None
    if netlist is None:
        raise WiringError(f"{path} holds no subcircuit")
    return netlist


def effective_resistance(netlist, port):
    """Resistance from the port node to each device terminal on its net, in ohm."""
    terminals = sorted({node for nodes in netlist.devices for node in nodes
                        if net_of(node, netlist.ports) == port})
    resistors = [item for item in netlist.resistors if net_of(item[0], netlist.ports) == port]
    nodes = sorted({port, *terminals, *(node for a, b, _ in resistors for node in (a, b))})
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm

    # ground the port node and solve for the rest
    others = [i for i in range(len(nodes)) if i != index[port]]
    reduced = conductance[np.ix_(others, others)]
    found = {}
    if others:
        if np.linalg.matrix_rank(reduced) < len(others):
            raise WiringError(f"net {port}: some of its pieces have no resistive path to the port")
        impedance = np.linalg.inv(reduced)
        for terminal in terminals:
            if terminal == port:
                found[terminal] = 0.0
            else:
                k = others.index(index[terminal])
                found[terminal] = float(impedance[k, k])
    else:
        found = {terminal: 0.0 for terminal in terminals}
    return found


def named(netlist, nets=()):
    """The port nets and the internal nets asked for; an internal net with no piece in the netlist fails."""
    names = list(netlist.ports)
    nodes = {node for nodes in netlist.devices for node in nodes}
    nodes |= {node for a, b, _ in netlist.resistors + netlist.capacitors for node in (a, b)}
    for net in nets:
        if net in names:
            continue
        if not any(net_of(node, [net]) == net for node in nodes):
            raise WiringError(f"net {net} is not in the extracted netlist")
        names.append(net)
    return names


def capacitance(netlist, ground="vss", nets=()):
    """Per port net and per internal net asked for: capacitance to ground and to each other net, in farad."""
    names = named(netlist, nets)
    table = {}
    for a, b, farad in netlist.capacitors:
        first, second = net_of(a, names), net_of(b, names)
        if first == second:
            continue
        for one, other in ((first, second), (second, first)):
            if one in names and one != ground:
                entry = table.setdefault(one, {})
                entry[other] = entry.get(other, 0.0) + farad
    return table


def report(path, ground="vss", nets=()):
    netlist = parse(path)
    names = named(netlist, nets)
    caps = capacitance(netlist, ground, nets)
    lines = [f"wiring {Path(path).name}: {len(netlist.resistors)} resistors, {len(netlist.capacitors)} capacitors"]
    for port in netlist.ports:
        if port == ground:
            continue
        resistance = effective_resistance(netlist, port)
        if not resistance:
            raise WiringError(f"net {port}: no device terminal on it")
        values = list(resistance.values())
        to_ground = caps.get(port, {}).get(ground, 0.0)
        coupling = sum(farad for net, farad in caps.get(port, {}).items() if net != ground)
        lines.append(f"{port}: {len(values)} terminals, port to terminal {min(values):.1f} to {max(values):.1f} ohm, "
                     f"{to_ground * 1e15:.2f} fF to {ground}, {coupling * 1e15:.2f} fF to other nets")

    # internal nets have no port to reduce the resistance to, so only their capacitance is given
    for net in names[len(netlist.ports):]:
        to_ground = caps.get(net, {}).get(ground, 0.0)
        coupling = sum(farad for other, farad in caps.get(net, {}).items() if other != ground)
        lines.append(f"{net} (internal): {to_ground * 1e15:.2f} fF to {ground}, {coupling * 1e15:.2f} fF to other nets")
    return lines


def matrix(path, ground="vss", nets=()):
    """Capacitance between every pair of port nets and internal nets asked for, in fF, one row a net."""
    netlist = parse(path)
    caps = capacitance(netlist, ground, nets)
    nets = [name for name in named(netlist, nets) if name != ground] + [ground]
    lines = ["fF " + " ".join(f"{net:>7}" for net in nets)]
    for net in nets[:-1]:
        row = caps.get(net, {})
        lines.append(f"{net} " + " ".join(f"{row.get(other, 0.0) * 1e15:7.2f}" for other in nets))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dubsy.wiring")
    parser.add_argument("netlist")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--matrix", action="store_true", help="also print the net-to-net capacitance")
    parser.add_argument("--nets", default="", help="comma-separated internal nets to report beside the ports")
    args = parser.parse_args(argv)
    nets = [net for net in args.nets.split(",") if net]
    try:
        lines = report(args.netlist, args.ground, nets)
        if args.matrix:
            lines += matrix(args.netlist, args.ground, nets)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
