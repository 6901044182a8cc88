"""Small-signal nodal analysis of the core at one frequency."""

import math

import numpy as np

GROUND = "0"


class Network:
    """Admittances, controlled sources and driven nodes; node '0' is AC ground."""

    def __init__(self, frequency):
        self.omega = 2 * math.pi * frequency
        self.nodes = {}
        self.driven = {}
        self.stamps = []
        self.injected = {}

    def _index(self, node):
        if node == GROUND or node in self.driven:
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def drive(self, node, voltage):
        if node in self.nodes:
            raise ValueError(f"node {node} is already solved for and cannot be driven")
        self.driven[node] = complex(voltage)

    def admittance(self, first, second, value):
        self.stamps.append(("y", first, second, complex(value)))

    def resistor(self, first, second, ohm):
        self.admittance(first, second, 1.0 / ohm)

    def capacitor(self, first, second, farad):
        self.admittance(first, second, 1j * self.omega * farad)

    def transconductance(self, out, back, control, reference, value):
        """A current value x (v(control) - v(reference)) that leaves node out and enters node back."""
        self.stamps.append(("g", out, back, control, reference, complex(value)))

    def inject(self, node, current):
        self.injected[node] = self.injected.get(node, 0) + complex(current)

    def mos(self, drain, gate, source, bulk, params):
        """Channel current from drain to source, and the device capacitances."""
        self.transconductance(drain, source, gate, source, params["gm"])
        self.transconductance(drain, source, bulk, source, params["gmb"])
        self.admittance(drain, source, params["gds"])
        self.capacitor(gate, source, params["cgs"])
        self.capacitor(gate, drain, params["cgd"])
        self.capacitor(drain, bulk, params["cdb"])
        self.capacitor(source, bulk, params["csb"])

    def solve(self):
        for stamp in self.stamps:
            for node in stamp[1:-1]:
                self._index(node)
        for node in self.injected:
            self._index(node)
        size = len(self.nodes)
        nodes = self.nodes
        driven = self.driven

        # entries are summed as Python complex numbers, in stamp order, then handed to numpy once
        matrix = [[0j] * size for _ in range(size)]
        rhs = [0j] * size

        def add(row_node, column_node, value):
            row = nodes.get(row_node)
            if row is None or column_node == GROUND:
                return
            if column_node in driven:
                rhs[row] -= value * driven[column_node]
            else:
                matrix[row][nodes[column_node]] += value

        for stamp in self.stamps:
            if stamp[0] == "y":
                _, first, second, value = stamp
                add(first, first, value)
                add(first, second, -value)
                add(second, second, value)
                add(second, first, -value)
            else:
                _, out, back, control, reference, value = stamp
                add(out, control, value)
                add(out, reference, -value)
                add(back, control, -value)
                add(back, reference, value)
        for node, current in self.injected.items():
            row = nodes.get(node)
            if row is not None:
                rhs[row] += current
        solution = np.linalg.solve(np.array(matrix, complex), np.array(rhs, complex))
        voltages = {GROUND: 0j}
        voltages.update(self.driven)
        voltages.update({node: solution[index] for node, index in self.nodes.items()})
        return voltages


def channel_current(voltages, drain, gate, source, bulk, params):
    """Small-signal channel current from drain to source."""
    return (params["gm"] * (voltages[gate] - voltages[source]) + params["gmb"] * (voltages[bulk] - voltages[source])
            + params["gds"] * (voltages[drain] - voltages[source]))
