# Enz, Krummenacher and Boukhayma, "Simple Thermal Noise Estimation of OTA-based
# Switched-capacitor Filters", Sections III and IV.

import math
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
    siemens: float
    theta: float = 1.0


@dataclass(frozen=True)
class Source:
    """Noise that enters through a conductance's own band, as a current across it at theta times its thermal noise."""

    name: str
    conductance: str
    theta: float


@dataclass
class Network:
    """Capacitors and conductances; a conductance counts in a phase only if listed in it."""

    capacitors: dict = field(default_factory=dict)
    conductances: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    phases: dict = field(default_factory=dict)

    def capacitor(self, name, node_a, node_b, value):
        if not value > 0 or not math.isfinite(value):
            raise ValueError(f"capacitor {name}: value {value!r} is not positive")
        self.capacitors[name] = (node_a, node_b, float(value))

    def conductance(self, name, node_a, node_b, siemens, theta=1.0):
        if not siemens > 0 or not math.isfinite(siemens):
            raise ValueError(f"conductance {name}: value {siemens!r} is not positive")
        if not np.isfinite(theta) or theta < 0:
            raise ValueError(f"conductance {name}: noise temperature ratio {theta!r}")
        self.conductances[name] = Conductance(name, node_a, node_b, float(siemens), float(theta))

    def source(self, name, conductance, theta):
        if conductance not in self.conductances:
            raise ValueError(f"source {name}: unknown conductance {conductance}")
        if not np.isfinite(theta) or theta < 0:
            raise ValueError(f"source {name}: noise temperature ratio {theta!r}")
        self.sources[name] = Source(name, conductance, float(theta))

    def phase(self, name, closed):
        unknown = set(closed) - set(self.conductances)
        if unknown:
            raise ValueError(f"phase {name}: unknown conductances {sorted(unknown)}")
        self.phases[name] = tuple(closed)

    def seen(self, node_a, node_b, shorted):
        """Capacitance between two nodes with the given conductances shorted and the rest removed."""
        find = merged(self, shorted)
        a, b = find(node_a), find(node_b)
        if a == b:
            return math.inf

        # capacitors of the part that holds both nodes, node b as reference
        links = merged_capacitors(self, find)
        reach = connected(links, a)
        if b not in reach:
            return 0.0
        free = sorted(reach - {b})
        index = {node: k for k, node in enumerate(free)}
        matrix = np.zeros((len(free), len(free)))
        for (here, there), value in links.items():
            for one, other in ((here, there), (there, here)):
                if one in index:
                    matrix[index[one], index[one]] += value
                    if other in index:
                        matrix[index[one], index[other]] -= value
        charge = np.zeros(len(free))
        charge[index[a]] = 1.0
        return 1.0 / float(np.linalg.solve(matrix, charge)[index[a]])

    def time_constant(self, name, phase):
        """Short-circuit time constant: the capacitance a conductance charges with every other one of its phase shorted."""
        item = self.conductances[name]
        pair = {item.node_a, item.node_b}
        others = [other for other in self.phases[phase]
                  if other != name and {self.conductances[other].node_a, self.conductances[other].node_b} != pair]
        return self.seen(item.node_a, item.node_b, others) / item.siemens

    def order(self, phase):
        """Conductances of a phase from the fastest to the slowest, parallel ones as one branch."""
        branches = {}
        for name in self.phases[phase]:
            item = self.conductances[name]
            branches.setdefault(frozenset((item.node_a, item.node_b)), []).append(name)
        timed = [(self.time_constant(names[0], phase), sorted(names)) for names in branches.values()]
        return [names for _, names in sorted(timed)]

    def terms(self, capacitor, phase, temp_k):
        """Eq. 10 taken in order of speed: each conductance with the faster ones shorted and the slower ones open.

        Shorting the branches one at a time from the fastest, each takes kT(1/C before - 1/C after) at its
        own noise temperature. With every switch faster than the OTA this is exactly Eq. 10."""
        node_a, node_b, _ = self.capacitors[capacitor]
        kt = BOLTZMANN * temp_k
        shorted, found = [], {}
        before = 1.0 / self.seen(node_a, node_b, shorted)
        for names in self.order(phase):
            shorted += names
            after = 1.0 / self.seen(node_a, node_b, shorted)
            share = kt * (before - after)
            total = sum(self.conductances[name].siemens for name in names)
            for name in names:
                part = share * self.conductances[name].siemens / total
                found[name] = self.conductances[name].theta * part
                for source in self.sources.values():
                    if source.conductance == name:
                        found[source.name] = source.theta * part
            before = after
        return found

    def variance(self, capacitor, phase, temp_k):
        return sum(self.terms(capacitor, phase, temp_k).values())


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


def merged_capacitors(network, find):
    links = {}
    for a, b, value in network.capacitors.values():
        a, b = find(a), find(b)
        if a != b:
            key = tuple(sorted((a, b)))
            links[key] = links.get(key, 0.0) + value
    return links


def connected(links, start):
    reach, queue = {start}, [start]
    while queue:
        node = queue.pop()
        for here, there in links:
            for one, other in ((here, there), (there, here)):
                if one == node and other not in reach:
                    reach.add(other)
                    queue.append(other)
    return reach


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

    links = merged_capacitors(network, find)
    nodes = sorted({node for pair in links for node in pair} | set(fixed))
    free = [node for node in nodes if node not in fixed]
    index = {node: k for k, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    rhs = np.zeros(len(free))
    for (a, b), value in links.items():
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += value
                if there in index:
                    matrix[index[here], index[there]] -= value
                else:
                    rhs[index[here]] += value * fixed[there]
    voltage = np.linalg.lstsq(matrix, rhs, rcond=None)[0]
    return float(voltage[index[find(inverting)]])
