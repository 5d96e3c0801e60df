import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOADS = [ROOT / "circuits" / "output_load.spice", ROOT / "circuits" / "next_stage.spice"]


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


class Runner:
    """Writes each deck under the signoff header and netlist, runs it and keeps its log."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        self.temp_c = float(os.environ["SIGNOFF_TEMP"])
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())

    def run(self, name, body, control):
        deck = self.folder / f"{name}.sp"
        includes = "".join(f".include {path}\n" for path in [self.header, self.netlist, *LOADS])
        deck.write_text(f"{name}\n{includes}{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
        if result.returncode != 0 or bad:
            raise RuntimeError(f"ngspice failed on {deck.name}: {bad[:3] or result.returncode}")
        if "transient op started" in log.lower():
            raise RuntimeError(f"{deck.name}: the operating point fell back to a transient one")
        return log

    def circuit(self, top):
        """The bench's circuit as ngspice flattens it, from the signoff netlist and the loads on OUT."""
        texts = [self.netlist.read_text()] + [path.read_text() for path in LOADS]
        return Netlist("\n".join(texts), top)


def values(log, names):
    """The `name = number` lines that a deck printed, for the names asked for."""
    found = {}
    for line in log.splitlines():
        key, sep, rest = line.partition("=")
        key = key.strip().lower()
        if sep and key in names:
            found[key] = float(rest.split()[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no value printed for {missing}")
    return found


def noise_sources(log, marker):
    """Integrated output noise of each source, in V rms, as `print all` lists it after `echo marker`.

    The entries named by a device alone are not in volts, so an entry is kept only if no other name extends
    it. Some sources (flicker) appear twice under one name, and both count."""
    lines = log.splitlines()
    try:
        start = lines.index(marker)
    except ValueError:
        raise RuntimeError(f"no noise breakdown after {marker}") from None
    entries, total = [], None
    for line in lines[start + 1:]:
        key, sep, rest = line.partition("=")
        key = key.strip().lower()
        if key.startswith("inoise_total"):
            continue
        if not key.startswith("onoise_total"):
            break
        if not sep:
            raise RuntimeError(f"unparsed noise line: {line!r}")
        value = float(rest.split()[0])
        if key == "onoise_total":
            total = value
        else:
            entries.append((key[len("onoise_total_"):], value))
    if total is None or not entries:
        raise RuntimeError(f"the noise breakdown after {marker} is empty")
    names = {name for name, _ in entries}
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    leaves = [(name, value) for name, value in entries if name not in devices]
    summed = sum(value ** 2 for _, value in leaves)
    if abs(summed - total ** 2) > 1e-6 * total ** 2:
        raise RuntimeError(f"the noise sources after {marker} add up to {summed ** 0.5:.4g} V, not {total:.4g} V")
    return leaves


# netlists

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 57.68u, 1meg or 2e-15F."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


@dataclass
class Device:
    path: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)


class Netlist:
    """Subcircuits of the project expanded from the top lines down to the kit's devices, with ngspice's names."""

    def __init__(self, text, top):
        self.subcircuits = {}
        body, current = [], None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
                self.subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current[2].append(words)
        for line in logical_lines(top):
            body.append(line.split())
        self.devices = []
        self._expand(body, {}, "")
        self.nodes = {node for device in self.devices for node in device.nodes}

    def _expand(self, lines, ports, prefix):
        def node(name):
            if name in ("0", "gnd"):
                return "0"
            return ports.get(name, prefix + name)

        for words in lines:
            name = words[0]
            if name.startswith("."):
                continue
            if name[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                model, nodes = plain[-1], plain[:-1]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                if model in self.subcircuits:
                    _, inner_ports, inner = self.subcircuits[model]
                    if len(inner_ports) != len(nodes):
                        raise ValueError(f"{prefix}{name}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
                    mapping = {port: node(net) for port, net in zip(inner_ports, nodes)}
                    self._expand(inner, mapping, f"{prefix}{name}.")
                else:
                    self.devices.append(Device(prefix + name, model, [node(net) for net in nodes], params))
            elif name[0] in "crlvi":
                value = words[3] if len(words) > 3 else ""
                self.devices.append(Device(prefix + name, name[0], [node(words[1]), node(words[2])], {"value": value}))

    def holds(self, subcircuit, model):
        """Whether a subcircuit of the netlist places an instance of another."""
        if subcircuit not in self.subcircuits:
            raise ValueError(f"the netlist has no subcircuit {subcircuit}")
        return any(words[0][0] == "x" and model in words for words in self.subcircuits[subcircuit][2])

    def require(self, node):
        if node not in self.nodes:
            raise ValueError(f"no device of the netlist touches the net {node}")
        return node

    def capacitors(self):
        """Every capacitor of the kit or of the extraction, with the ngspice expressions of its value and series resistance."""
        found = []
        for device in self.devices:
            if device.model == "c":
                found.append(Capacitor(device.path, device.nodes[0], device.nodes[1], repr(number(device.params["value"]))))
            elif device.model == "cparasitic":
                found.append(Capacitor(device.path, *device.nodes, f"@c.{device.path}.c1[capacitance]"))
            elif device.model == "cap_cmim":
                found.append(Capacitor(device.path, *device.nodes, f"@c.{device.path}.c1[capacitance]",
                                       f"@r.{device.path}.r1[resistance]"))
        return found

    def gates(self, node):
        """The MOS devices whose gate is on a net, with the ngspice expression of their gate capacitance."""
        return [f"@n.{device.path}.n{device.model}[cgg]" for device in self.devices
                if device.model.startswith(("sg13_hv_", "sg13_lv_")) and device.nodes[1] == node]


@dataclass
class Capacitor:
    path: str
    plus: str
    minus: str
    value: str
    series: str = ""


def logical_lines(text):
    """Lines with continuations joined, comments dropped and case folded."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
