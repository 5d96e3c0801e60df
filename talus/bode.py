# Enz, Krummenacher and Boukhayma, "Simple Thermal Noise Estimation of OTA-based
# Switched-capacitor Filters", Sections III and IV.

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
GROUND = "0"


@dataclass(frozen=True)
class Conductance:
    """A noisy conductance between two nodes; theta is its noise temperature over T."""

    name: str
    node_a: str
    node_b: str
    theta: float = 1.0


@dataclass
class Network:
    """Capacitors and conductances; a conductance counts in a phase only if listed in it."""

    capacitors: dict = field(default_factory=dict)
    conductances: dict = field(default_factory=dict)
    phases: dict = field(default_factory=dict)

    def capacitor(self, name, node_a, node_b, value):
        if not value > 0:
            raise ValueError(f"capacitor {name}: value {value!r} is not positive")
        self.capacitors[name] = (node_a, node_b, float(value))

    def conductance(self, name, node_a, node_b, theta=1.0):
        if not np.isfinite(theta) or theta < 0:
            raise ValueError(f"conductance {name}: noise temperature ratio {theta!r}")
        self.conductances[name] = Conductance(name, node_a, node_b, float(theta))

    def phase(self, name, closed):
        unknown = set(closed) - set(self.conductances)
        if unknown:
            raise ValueError(f"phase {name}: unknown conductances {sorted(unknown)}")
        self.phases[name] = tuple(closed)

    def seen_capacitance(self, capacitor, shorted):
        """Capacitance between the capacitor's nodes with the given conductances shorted and the rest removed."""
        node_a, node_b, _ = self.capacitors[capacitor]
        find = merged(self, shorted)
        if find(node_a) == find(node_b):
            return np.inf

        nodes = sorted({find(n) for a, b, _ in self.capacitors.values() for n in (a, b)} | {find(GROUND)})
        index = {node: k for k, node in enumerate(nodes)}
        laplacian = np.zeros((len(nodes), len(nodes)))
        for a, b, value in self.capacitors.values():
            i, j = index[find(a)], index[find(b)]
            if i == j:
                continue
            laplacian[i, i] += value
            laplacian[j, j] += value
            laplacian[i, j] -= value
            laplacian[j, i] -= value

        # unit charge in at one plate and out at the other
        charge = np.zeros(len(nodes))
        charge[index[find(node_a)]] = 1.0
        charge[index[find(node_b)]] = -1.0
        voltage = np.linalg.lstsq(laplacian, charge, rcond=None)[0]
        return 1.0 / (voltage[index[find(node_a)]] - voltage[index[find(node_b)]])

    def variance(self, capacitor, phase, temp_k):
        """Eq. 10 with every conductance whose theta is not one taken as an excess term."""
        closed = self.phases[phase]
        excess = [name for name in closed if self.conductances[name].theta != 1.0]
        plain = [name for name in closed if name not in excess]

        def inverse(shorted):
            return 1.0 / self.seen_capacitance(capacitor, shorted)

        # Fig. 4a and 4c: every conductance at T
        total = inverse([]) - inverse(closed)

        # Fig. 4b and 4c for each excess conductance in turn
        for name in excess:
            theta = self.conductances[name].theta
            total += (theta - 1.0) * (inverse(plain) - inverse(plain + [name]))
        return BOLTZMANN * temp_k * total


def merged(network, shorted):
    """The node that each node becomes once the given conductances are shorted."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for name in shorted:
        item = network.conductances[name]
        parent[find(item.node_a)] = find(item.node_b)
    return find


def residue(alpha):
    """Eq. 19: sum of the squared impulse response of 1/(1 + alpha - z^-1)."""
    if not alpha > 0:
        raise ValueError("alpha must be positive")
    return 1.0 / (alpha * (2.0 + alpha))


def sampled_variance(network, injected, integrating, alpha, temp_k):
    """Eq. 1, 2 and 17 to 19: noise charge of every switched capacitor on the virtual ground, at the output."""
    charge = 0.0
    terms = {}
    for phase in network.phases:
        for capacitor in injected:
            value = network.capacitors[capacitor][2]
            term = value ** 2 * network.variance(capacitor, phase, temp_k)
            terms[(capacitor, phase)] = term
            charge += term
    return charge / integrating ** 2 * residue(alpha), terms


def feedback_factor(network, phase, output, inverting, amplifier):
    """Capacitive division from the OTA output to its inverting input, the OTA removed and every other conductance of the phase shorted."""
    closed = [name for name in network.phases[phase] if name != amplifier]
    find = merged(network, closed)
    fixed = {find(GROUND): 0.0, find(output): 1.0}
    if len(fixed) < 2:
        raise ValueError(f"phase {phase}: the output is shorted to ground")
    if find(inverting) in fixed:
        return fixed[find(inverting)]

    nodes = sorted({find(n) for a, b, _ in network.capacitors.values() for n in (a, b)} | set(fixed))
    free = [node for node in nodes if node not in fixed]
    index = {node: k for k, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    rhs = np.zeros(len(free))
    for a, b, value in network.capacitors.values():
        a, b = find(a), find(b)
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += value
                if there in index:
                    matrix[index[here], index[there]] -= value
                elif there in fixed:
                    rhs[index[here]] += value * fixed[there]
    voltage = np.linalg.lstsq(matrix, rhs, rcond=None)[0]
    return float(voltage[index[find(inverting)]])
