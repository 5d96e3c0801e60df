# ngspice has no periodic noise analysis, so the clocked noise printed here is an estimate:
# the Bode inspection of every switched capacitor in each phase, checked against .noise runs
# of the filter core held in that phase.

import math

import numpy as np

from talus import bode, conversion, wrdata
from talus.figures import emit, fail
from talus.spice import Runner, noise_sources, values

KELVIN = 273.15
INDUCTOR_H = 1e9
NOISE_BAND = "dec 20 1k 10g"
# the vbe nodes are read over the band of the .noise runs, five points a decade from 1 kHz to 1 GHz
SOURCE_BAND = "dec 5 1k 1g"
OTA_FREQS = (2e5, 5e5, 1e6, 2e6)
OFFSET_LIMIT_V = 10e-3
CLOCK_HZ = 100e3
FLICKER_START_HZ = 0.1
INJECTION_HZ = 1e5
LOAD_BAND = "dec 5 1meg 1g"
DEAD_DVBE_V = 0.03
BRANCH_LIMIT = 1e-3

# emitter currents of Q1 and of the eight Q2 units, named in the extraction by scripts/merge_fingers.py
Q2_UNITS = "abcdefgh"
Q1_IE = "@q.xcore.xq1.qnpn13g2[ie]"
Q2_IE = " + ".join(f"@q.xcore.xq2{unit}.qnpn13g2[ie]" for unit in Q2_UNITS)

# plates inside the sampling network, by instance and net
PLATES = {"c1t": ("xsc", "c1t"), "c1b": ("xsc", "c1b"), "c2t": ("xsc", "c2t"), "c2b": ("xsc", "c2b")}
TOP_NETS = ("vg", "out", "vcm", "vbe1", "vbe2")
SAMPLE_NODE = "xnext.hold"

# the switches by the nets they join and the phase that closes them
SWITCHES = {
    "s1": ("vbe1", "c1b", "p1"), "s3": ("c1t", "vcm", "p1"), "s5": ("c2t", "vcm", "p1"), "s7": ("c2t", "c2b", "p1"),
    "s2": ("vbe2", "c1b", "p2"), "s4": ("c1t", "vg", "p2"), "s6": ("c2t", "vg", "p2"), "s8": ("out", "c2b", "p2"),
    "sampler": ("out", "hold", "p1"),
}

# the MIM groups that the rows inspect, by their plates (top plate first)
MIM_GROUPS = {("c1t", "c1b"): "c1", ("c2t", "c2b"): "c2", ("vg", "out"): "c", ("hold", "0"): "csample"}

# plates by their part in the charge transfer: the summing side sits at VCM in P1 and at VG in P2, while
# C1's input plate moves from VBE1 to VBE2 and C2's output plate from VCM to OUT
SUMMING_NETS = ("c1t", "c2t", "vg")
TRANSFER_PLATES = {"c1": "c1b", "c2": "c2b"}

# terms of the inspection by the part of the channel that makes them, for the printed budget
BUDGET_GROUPS = {
    "vbe": ("vbe1_branch", "vbe2_branch"),
    "ota": ("ota_p1", "ota_p2"),
    "vcm": ("vcm_source", "vcm_path_p1", "vcm_path_p2"),
    "switch": ("s3", "s4", "s5", "s6", "s7", "s8", "sampler"),
    "mim": ("r_c1", "r_c2", "r_c", "r_csample"),
    "load": ("r_load", "load_path"),
}

# noise runs refer to this isolated source, so no bench source needs an ac value
REFERENCE = "vnref nref 0 dc 0 ac 1\nrnref nref 0 1k\n"

SUPPLIES = REFERENCE + """vsup vdd 0 {vdd}
ven en 0 {vdd}
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k
"""

# phases held through the driver impedance
PHASE_LEVELS = {
    "p1": {"p1": "{vdd}", "p1e": "{vdd}", "p2": "0", "p2e": "0", "rst": "0"},
    "p2": {"p1": "0", "p1e": "0", "p2": "{vdd}", "p2e": "{vdd}", "rst": "0"},
}

# the released sampler leaves its plate on an off switch alone, and the operating point falls back to a
# transient one, so a noiseless 1 Tohm resistor holds the plate at VCM, as a held sample would sit; with
# 2 pF it is open above 0.1 Hz. The plate also starts from VCM, because the model bench's first held
# operating point at slow_cold fell back to a transient one once the plate had its p2 switch to VCM.
FILTER = f"""xcore vdd 0 en vbe1 vbe2 ibias pb pc ptat_core
xfc vdd 0 en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out out vg filter_core
xload out vdd output_load
xnext out vcm p1 p2 0 next_stage
rheld {SAMPLE_NODE} vcm 1e12 noisy=0
.nodeset v({SAMPLE_NODE})=0.8
lfb out vg {INDUCTOR_H}
"""


def held(phase):
    lines = [f"v{pin} {pin}_drv 0 {level}\nr{pin} {pin}_drv {pin} 1k" for pin, level in PHASE_LEVELS[phase].items()]
    return "\n".join(lines) + "\n"


def flicker(name):
    return any(mark in name for mark in ("flicker", "1overf", "1/f"))


def white_and_flicker(leaves, excluded=()):
    """Variances of the white and the flicker sources, leaving out the devices under the given paths."""
    kept = [(name, value) for name, value in leaves if not any(f".{path}." in f".{name}" for path in excluded)]
    white = sum(value ** 2 for name, value in kept if not flicker(name))
    return white, sum(value ** 2 for name, value in kept if flicker(name))


class Names:
    """ngspice's names of the nets that the bench probes, for the schematic and for the flat extracted core."""

    def __init__(self, circuit):
        try:
            self.flat = not circuit.holds("filter_core", "sc_network")
            join = "_" if self.flat else "."
            self.nodes = {name: f"xfc.{instance}{join}{net}" for name, (instance, net) in PLATES.items()}
            self.nodes |= {name: name for name in TOP_NETS} | {"hold": SAMPLE_NODE}
            for node in self.nodes.values():
                circuit.require(node)
        except ValueError as error:
            raise RuntimeError(str(error)) from None
        self.logical = {node: name for name, node in self.nodes.items()}

    def v(self, a, b=None):
        return f"v({self.nodes[a]})" if b is None else f"v({self.nodes[a]},{self.nodes[b]})"


def check_device_noise(runner):
    """An rppd resistor and a closed switch on a capacitor must show their thermal noise in .noise."""
    body = REFERENCE + """vb b 0 dc 0.8
xr b r 0 rppd w=1u l=20u
xc r 0 cap_cmim w=57.68u l=57.68u
vg g 0 {vdd}
xs b g s 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcs s 0 cap_cmim w=57.68u l=57.68u
"""
    control = f"""op
let cap_r = @c.xc.c1[capacitance]
let cap_s = @c.xcs.c1[capacitance]
print cap_r cap_s
noise v(r) vnref {NOISE_BAND}
print onoise_total
noise v(s) vnref {NOISE_BAND}
print onoise_total"""
    log = runner.run("noise_sanity", body, control)
    caps = values(log, ["cap_r", "cap_s"])
    totals = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("onoise_total")]
    if len(totals) != 2:
        raise RuntimeError("device noise check printed no totals")
    kt = conversion.BOLTZMANN * (runner.temp_c + KELVIN)
    for total, cap, device in zip(totals, (caps["cap_r"], caps["cap_s"]), ("rppd", "switch")):
        ratio = total ** 2 / (kt / cap)
        if not 0.9 < ratio < 1.1:
            raise RuntimeError(f"{device} on a capacitor gives {ratio:.3f} kT/C in .noise")


def check_core(dvbe, branch_ratio, where):
    """The core runs, and its two branches carry one current, as they do at equilibrium and not while a
    gate line still charges."""
    if not dvbe >= DEAD_DVBE_V:
        raise RuntimeError(f"the core is not running at {where} (dVBE = {dvbe:.4f} V)")
    if not abs(branch_ratio - 1) <= BRANCH_LIMIT:
        raise RuntimeError(f"the core is not at equilibrium at {where}: "
                           f"its branches differ by {abs(branch_ratio - 1):.2%}")


def vbe_sources(runner):
    """Source resistance and noise temperature of each VBE node, read while its own switch is open.

    VBE1 is read with the filter held in P2 and VBE2 in P1, where the loop through the OUT-to-VG inductor
    gives a true operating point. With every switch open the plates of C1 and C2 float, the operating
    point falls back to a transient one and the core is caught with its gate lines still charging."""
    sides = {"vbe1": "p2", "vbe2": "p1"}
    for node, phase in sides.items():
        body = SUPPLIES + held(phase) + FILTER + f"iinj 0 {node} dc 0 ac 0\n"
        lines = ["op", "let dvbe = v(vbe1) - v(vbe2)", "print dvbe",
                 f"let branch_ratio = ({Q2_IE}) / {Q1_IE}", "print branch_ratio",
                 f"noise v({node}) vnref {SOURCE_BAND}", "setplot noise1",
                 f"wrdata source_sv_{node} onoise_spectrum", "setplot const",
                 "alter iinj ac = 1", f"ac {SOURCE_BAND}", f"wrdata source_z_{node} real(v({node}))"]
        log = runner.run(f"noise_source_{node}", body, "\n".join(lines))
        found = values(log, ["dvbe", "branch_ratio"])
        check_core(found["dvbe"], found["branch_ratio"], f"the operating point of {node}")
    kt4 = 4 * conversion.BOLTZMANN * (runner.temp_c + KELVIN)
    sources = {}
    for node in ("vbe1", "vbe2"):
        try:
            freqs, (density,) = wrdata.read(runner.folder / f"source_sv_{node}", 1)
            z_freqs, (resistances,) = wrdata.read(runner.folder / f"source_z_{node}", 1)
        except ValueError as error:
            raise RuntimeError(str(error)) from None
        if freqs.size < 25 or not np.allclose(freqs, z_freqs) or np.any(resistances <= 0):
            raise RuntimeError(f"{node}: the noise and impedance sweeps do not match or the resistance is not positive")
        sources[node] = (freqs, resistances, density ** 2 / (kt4 * resistances))
    return sources


def band_weighted(pole_hz, freqs, values):
    """Mean of a quantity over its frequency grid under a one-pole noise band."""
    band = 1.0 / (1.0 + (freqs / pole_hz) ** 2)
    log_f = np.log(freqs)
    return float(np.trapezoid(values * band * freqs, log_f) / np.trapezoid(band * freqs, log_f))


def branch_source(r_switch, c1, freqs, resistances, thetas):
    """Resistance and noise temperature of a vbe node as its branch charges c1.

    The core's noise is not white: below about 60 kHz the mirror and the pair raise it many times over
    kT. Eq. 10 takes one temperature for each conductance, so the node enters at the mean of its
    resistance and of its noise over the band of the pole that it forms with its switch and c1."""
    resistance = float(np.interp(np.log(1e6), np.log(freqs), resistances))
    for _ in range(4):
        pole_hz = 1.0 / (2 * math.pi * (r_switch + resistance) * c1)
        resistance = band_weighted(pole_hz, freqs, resistances)
    theta = band_weighted(pole_hz, freqs, thetas * resistances) / resistance
    return resistance, theta, pole_hz


def load_block(runner, temp_k):
    """Capacitance, series resistance and noise temperature of the MOS load on OUT.

    OUT is driven through a noiseless 1 ohm sense resistor, so the sense node carries the load's current and
    its short-circuit noise. Besides its gate resistance the load's channel puts induced gate noise on OUT,
    which has no resistance of its own in the model, so the series resistance runs above T, and less so
    above some 10 MHz."""
    body = REFERENCE + "vsup vdd 0 {vdd}\nvout out sense dc 0.8 ac 1\nrsense sense 0 1 noisy=0\nxload out vdd output_load\n"
    lines = ["op", f"noise v(sense) vnref {LOAD_BAND}", "setplot noise1", "wrdata load_si onoise_spectrum",
             "setplot const", f"ac {LOAD_BAND}", "let z_load = -v(out) / v(sense)",
             "wrdata load_z real(z_load) imag(z_load)"]
    runner.run("noise_load", body, "\n".join(lines))
    try:
        freqs, (density,) = wrdata.read(runner.folder / "load_si", 1)
        z_freqs, (real, imaginary) = wrdata.read(runner.folder / "load_z", 2)
    except ValueError as error:
        raise RuntimeError(str(error)) from None
    if not np.allclose(freqs, z_freqs) or np.any(real <= 0) or np.any(imaginary >= 0):
        raise RuntimeError("the output load does not read as a resistance in series with a capacitance")
    conductance = real / (real ** 2 + imaginary ** 2)
    thetas = density ** 2 / (4 * conversion.BOLTZMANN * temp_k * conductance)
    capacitance = -1.0 / (2 * math.pi * freqs[0] * imaginary[0])
    return float(np.median(real)), capacitance, freqs, thetas


def ota_block(runner, temp_k):
    """Gm and gamma of the OTA in place, the filter core held in P1 with OUT shorted at AC.

    The short carries the OTA's output current into a noiseless 1 ohm sense resistor, and the VCM
    source is made noiseless, so the white sources at the sense node are the OTA's own (and the bias
    it takes from the core). Each spot noise is the integral over a 1 % band."""
    supplies = SUPPLIES.replace("vvcm vcm_src 0 0.8", "vvcm vcm_src 0 dc 0.8 ac 1")
    supplies = supplies.replace("rvcm vcm_src vcm 1k", "rvcm vcm_src vcm 1k noisy=0")
    body = supplies + held("p1") + FILTER + "cshort out sense 1\nrsense sense 0 1 noisy=0\n"
    lines = ["op", "ac lin 1 1e4 1e4", "let gm_ota = abs(v(sense)) / abs(v(vcm) - v(vg))", "print gm_ota"]
    for freq in OTA_FREQS:
        lines += [f"noise v(sense) vnref lin 2 {freq} {1.01 * freq} 1", f"echo breakdown_{int(freq)}", "print all"]
    log = runner.run("noise_ota", body, "\n".join(lines))
    gm = values(log, ["gm_ota"])["gm_ota"]
    floor = min(white_and_flicker(noise_sources(log, f"breakdown_{int(freq)}"))[0] / (0.01 * freq)
                for freq in OTA_FREQS)
    return gm, floor / (4 * conversion.BOLTZMANN * temp_k * gm)


def held_phase(runner, phase, circuit, names):
    """Operating point, by-net capacitances, switch conductances by injection and .noise by source in one phase."""
    switches = {name: (a, b) for name, (a, b, closing) in SWITCHES.items() if closing == phase}
    injections = "".join(f"iinj_{name} {names.nodes[a]} {names.nodes[b]} dc 0 ac 0\n" for name, (a, b) in switches.items())
    body = SUPPLIES + held(phase) + FILTER + injections + "iinj_vcm 0 vcm dc 0 ac 0\n"

    exprs = {"vout_op": "v(out) - v(vcm)"}
    for index, capacitor in enumerate(circuit.capacitors()):
        exprs[f"cap_{index}"] = capacitor.value
        if capacitor.series:
            exprs[f"res_{index}"] = capacitor.series
    gates = circuit.gates(names.nodes["vg"])
    if not gates:
        raise RuntimeError("no gate of the netlist is on VG")
    exprs["cgate_vg"] = " + ".join(gates)
    lines = ["op"] + [f"let {key} = {expr}\nprint {key}" for key, expr in exprs.items()]

    # each switch is the only resistive path between its nets and the VCM source the only one from the VCM
    # pin, so one run with every injection on reads each of them
    lines += [f"alter iinj_{name} ac = 1" for name in switches] + ["alter iinj_vcm ac = 1"]
    lines += [f"ac lin 1 {INJECTION_HZ} {INJECTION_HZ}"]
    for name, (a, b) in switches.items():
        lines += [f"let z_{name} = real({names.v(b)} - {names.v(a)})", f"print z_{name}"]
    lines += ["let z_vcm = real(v(vcm))", "print z_vcm"]

    probes = {"c1": names.v("c1t", "c1b"), "c2": names.v("c2t", "c2b")}
    if phase == "p1":
        probes |= {"csample": names.v("hold"), "out": names.v("out")}
    for probe, vector in probes.items():
        lines += [f"noise {vector} vnref {NOISE_BAND} 1", f"echo breakdown_{probe}", "print all"]
    log = runner.run(f"noise_{phase}", body, "\n".join(lines))

    found = values(log, list(exprs) + [f"z_{name}" for name in switches] + ["z_vcm"])
    bad = [name for name in switches if not found[f"z_{name}"] > 0]
    if bad or not found["z_vcm"] > 0:
        raise RuntimeError(f"{phase}: injection reads no positive resistance across {bad or ['vcm']}")
    point = {"vout_op": found["vout_op"], "cgate_vg": found["cgate_vg"], "r_vcm": found["z_vcm"]}
    point["g"] = {name: 1.0 / found[f"z_{name}"] for name in switches}
    point["caps"] = [(capacitor, found[f"cap_{index}"], found.get(f"res_{index}"))
                     for index, capacitor in enumerate(circuit.capacitors())]
    point["noise"] = {probe: noise_sources(log, f"breakdown_{probe}") for probe in probes}
    return point


def flicker_at_out(runner, band_hz):
    """Flicker noise at OUT in the P1 state over the filter's band."""
    lines = ["op", f"noise v(out) vnref dec 20 {FLICKER_START_HZ} {band_hz} 1", "echo breakdown_flicker", "print all"]
    log = runner.run("noise_flicker", SUPPLIES + held("p1") + FILTER, "\n".join(lines))
    return white_and_flicker(noise_sources(log, "breakdown_flicker"))[1]


def capacitor_groups(point, names):
    """Capacitance between the probed nets, summed by net pair; MIM units with their series resistors in parallel."""
    groups = {}
    for capacitor, value, series in point["caps"]:
        a = names.logical.get(capacitor.plus, "0")
        b = names.logical.get(capacitor.minus, "0")
        if a == b:
            continue
        kind = "mim" if series is not None else "bare"
        key = (kind, a, b) if kind == "mim" or a < b else (kind, b, a)
        farads, siemens = groups.get(key, (0.0, 0.0))
        groups[key] = (farads + value, siemens + (1.0 / series if series else 0.0))
    return groups


def transfer_capacitances(net):
    """C1 and C2 as the charge transfer sees them, with the wiring capacitance on their moving plates.

    A wiring capacitor from C1's input plate to any summing-side net carries ΔVBE's charge to VG exactly as
    C1 does, and one from C2's output plate carries OUT's charge as C2 does, so each adds to its MIM group.
    Returns {name: (total, wiring)} in farads."""
    found = {}
    for name, plate in TRANSFER_PLATES.items():
        wiring = 0.0
        for capacitor, (a, b, farads) in net.capacitors.items():
            if capacitor in MIM_GROUPS.values():
                continue
            if (a == plate and b in SUMMING_NETS) or (b == plate and a in SUMMING_NETS):
                wiring += farads
        found[name] = (net.capacitors[name][2] + wiring, wiring)
    return found


def budget(terms):
    """Variance of the estimate by group of terms; a term that belongs to no group fails."""
    known = {name for members in BUDGET_GROUPS.values() for name in members}
    unknown = sorted(set(terms) - known)
    if unknown:
        raise ValueError(f"terms {unknown} belong to no group of the budget")
    bad = [name for name, value in terms.items() if not (math.isfinite(value) and value >= 0)]
    if bad:
        raise ValueError(f"terms {bad} are not a finite variance")
    return {group: sum(terms.get(name, 0.0) for name in members) for group, members in BUDGET_GROUPS.items()}


def worst_error(errors):
    """The capacitor whose .noise misses its estimate most, either way, and that miss in percent."""
    if not errors:
        raise ValueError("no capacitor was checked")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, abs(errors[name])


def network(points, names, ota, load, sources):
    """Fig. 4 inspection of the filter core as simulated: every capacitor, switch, source and series resistance."""
    gm, gamma = ota
    r_load, c_load, load_freqs, load_thetas = load
    net = bode.Network()
    fixed = []

    for (kind, a, b), (farads, siemens) in capacitor_groups(points["p2"], names).items():
        if kind == "bare":
            net.capacitor(f"{a}-{b}", a, b, farads)
            continue
        # the sampling capacitor's own resistor belongs to the next stage, as its switch does
        name = MIM_GROUPS.get((a, b), f"mim_{a}-{b}")
        inner = f"{name}_plate"
        net.capacitor(name, inner, b, farads)
        net.conductance(f"r_{name}", a, inner, siemens, 0.0 if name == "csample" else 1.0)
        fixed.append(f"r_{name}")
    missing = [name for name in MIM_GROUPS.values() if name not in net.capacitors]
    if missing:
        raise RuntimeError(f"the netlist holds no MIM capacitors for {missing}")
    net.capacitor("cgate_vg", "vg", "0", points["p2"]["cgate_vg"])
    net.capacitor("cload", "load", "0", c_load)
    net.conductance("r_load", "out", "load", 1.0 / r_load)
    fixed.append("r_load")

    for name, (a, b, phase) in SWITCHES.items():
        if name not in ("s1", "s2"):
            net.conductance(name, a, b, points[phase]["g"][name], 0.0 if name == "sampler" else 1.0)
    net.conductance("vcm_source", "vcm", "0", 1.0 / points["p2"]["r_vcm"])

    # each vbe branch is its switch in series with the core's node, at their resistance-weighted temperature;
    # the core's noise is not white, so its resistance and temperature are means over the branch's band
    branches = {}
    for switch, node in (("s1", "vbe1"), ("s2", "vbe2")):
        phase = SWITCHES[switch][2]
        r_switch = 1.0 / points[phase]["g"][switch]
        resistance, theta, pole_hz = branch_source(r_switch, net.capacitors["c1"][2], *sources[node])
        branches[node] = (resistance, theta, pole_hz)
        net.conductance(f"{node}_branch", "c1b", "0", 1.0 / (r_switch + resistance),
                        (r_switch + theta * resistance) / (r_switch + resistance))

    net.conductance("ota_p1", "out", "0", gm, gamma)
    net.conductance("ota_p2", "out", "0", gm, gamma)
    net.phase("p1", ["vbe1_branch", "s3", "s5", "s7", "sampler", "vcm_source", "ota_p1"] + fixed)
    net.phase("p2", ["vbe2_branch", "s4", "s6", "s8", "ota_p2"] + fixed)

    # the OTA is h·Gm from OUT to ground at gamma/h, and the VCM source's noise reaches OUT through the
    # non-inverting input as Gm·R more of the same input noise
    heights = {}
    for phase in ("p1", "p2"):
        h = bode.feedback_factor(net, phase, "out", "vg", f"ota_{phase}")
        heights[phase] = h
        net.conductance(f"ota_{phase}", "out", "0", h * gm, gamma / h)
        net.source(f"vcm_path_{phase}", f"ota_{phase}", gm * points[phase]["r_vcm"] / h)

    # the load's series resistance is far faster than the sampler but lies in series with it on the way
    # to the sample, so its noise enters the sampler's band at its resistance over the sampler's
    g_sampler = points["p1"]["g"]["sampler"]
    sampler_pole_hz = 1.0 / (2 * math.pi * net.time_constant("sampler", "p1"))
    theta_load = band_weighted(sampler_pole_hz, load_freqs, load_thetas)
    net.conductances["r_load"] = bode.Conductance("r_load", "out", "load", 1.0 / r_load, theta_load)
    net.source("load_path", "sampler", theta_load * r_load * g_sampler)
    return net, heights, branches, theta_load


def main():
    runner = Runner()
    temp_k = runner.temp_c + KELVIN
    try:
        circuit = runner.circuit(FILTER)
        names = Names(circuit)
        check_device_noise(runner)
        sources = vbe_sources(runner)
        load = load_block(runner, temp_k)
        ota = ota_block(runner, temp_k)
        points = {phase: held_phase(runner, phase, circuit, names) for phase in ("p1", "p2")}
    except RuntimeError as error:
        fail(str(error))

    for phase, point in points.items():
        if abs(point["vout_op"]) > OFFSET_LIMIT_V:
            fail(f"{phase}: V(OUT) - V(VCM) = {point['vout_op'] * 1e3:.2f} mV at the operating point")

    try:
        net, heights, branches, theta_load = network(points, names, ota, load, sources)
    except (RuntimeError, ValueError) as error:
        fail(str(error))
    kt = conversion.BOLTZMANN * temp_k
    c_integrating = net.capacitors["c"][2]
    alpha = net.capacitors["c1"][2] / c_integrating
    band_hz = CLOCK_HZ * math.log(1 + alpha) / (2 * math.pi)
    try:
        flicker_out = flicker_at_out(runner, band_hz)
    except RuntimeError as error:
        fail(str(error))

    sampled, _ = bode.sampled_variance(net, ["c1", "c2"], c_integrating, alpha, temp_k)
    direct_terms = net.terms("csample", "p1", temp_k)
    direct = sum(direct_terms.values())
    total = sampled + direct

    checked = {"p1": ("c1", "c2", "csample"), "p2": ("c1", "c2")}
    try:
        budgets = {(cap, phase): budget(net.terms(cap, phase, temp_k)) for phase, caps in checked.items() for cap in caps}
    except ValueError as error:
        fail(str(error))

    # white .noise against the estimate, in variance; the sampler's own switch and resistor belong to the next stage
    worst = {}
    for phase, capacitors in checked.items():
        errors = {}
        for cap in capacitors:
            excluded = ("xnext",) if cap == "csample" else ()
            white, low = white_and_flicker(points[phase]["noise"][cap], excluded)
            estimate = net.variance(cap, phase, temp_k)
            errors[cap] = (white / estimate - 1.0) * 100
            emit(f"{cap}_{phase}_noise_uv", math.sqrt(white) * 1e6)
            emit(f"{cap}_{phase}_flicker_uv", math.sqrt(low) * 1e6)
            emit(f"{cap}_{phase}_bode_uv_est", math.sqrt(estimate) * 1e6)
            emit(f"{cap}_{phase}_error_pct", errors[cap])
        worst[phase] = worst_error(errors)
    out_white, out_low = white_and_flicker(points["p1"]["noise"]["out"])

    print("estimate: clocked noise from the extended Bode theorem, checked against .noise with the switches held")
    emit("netlist_flat", int(names.flat))
    emit("temp_c", runner.temp_c)
    emit("vout_op_mv", points["p1"]["vout_op"] * 1e3)
    emit("gm_us", ota[0] * 1e6)
    emit("gamma", ota[1])
    emit("h_hold", heights["p1"])
    emit("h_transfer", heights["p2"])
    gon = min(points[phase]["g"][name] for name, (_, _, phase) in SWITCHES.items() if name != "sampler")
    emit("gon_min_us", gon * 1e6)
    emit("gon_over_hgm", gon / (heights["p1"] * ota[0]))
    emit("g_sampler_us", points["p1"]["g"]["sampler"] * 1e6)
    emit("r_vcm_p1_ohm", points["p1"]["r_vcm"])
    emit("c_load_pf", load[1] * 1e12)
    emit("r_load_ohm", load[0])
    emit("theta_load", theta_load)
    for name in ("c1", "c2", "c", "csample"):
        emit(f"{name}_pf", net.capacitors[name][2] * 1e12)
    for node, (resistance, theta, pole_hz) in branches.items():
        emit(f"r_{node}_kohm", resistance / 1e3)
        emit(f"theta_{node}", theta)
        emit(f"pole_{node}_khz", pole_hz / 1e3)
    for phase in ("p1", "p2"):
        emit(f"pole_ota_{phase}_khz", 1e-3 / (2 * math.pi * net.time_constant(f"ota_{phase}", phase)))
    emit("sampled_uv_est", math.sqrt(sampled) * 1e6)
    emit("direct_uv_est", math.sqrt(direct) * 1e6)
    emit("direct_ota_uv_est", math.sqrt(direct_terms["ota_p1"]) * 1e6)
    emit("direct_vcm_uv_est", math.sqrt(direct_terms["vcm_path_p1"]) * 1e6)
    emit("direct_load_uv_est", math.sqrt(direct_terms["load_path"]) * 1e6)
    emit("noise_uv_est", math.sqrt(total) * 1e6)
    emit("sampled_kt_over_c", sampled / (kt / c_integrating))
    emit("direct_kt_over_c", direct / (kt / c_integrating))
    print("budget: the estimate of each capacitor by the part of the channel whose noise it is")
    for (cap, phase), groups in budgets.items():
        for group, variance in groups.items():
            emit(f"{cap}_{phase}_{group}_uv_est", math.sqrt(variance) * 1e6)
    print("wide band: .noise at OUT in P1 to 10 GHz, above the sampler's band; flicker at OUT over the filter's band")
    emit("out_p1_noise_uv", math.sqrt(out_white + out_low) * 1e6)
    emit("filter_band_hz", band_hz)
    emit("flicker_out_uv", math.sqrt(flicker_out) * 1e6)
    print(f"worst capacitor: {worst['p1'][0]} in phase 1, {worst['p2'][0]} in phase 2")
    emit("bode_error_phase1_pct", worst["p1"][1])
    emit("bode_error_phase2_pct", worst["p2"][1])
    emit("noise_c_rms", math.sqrt(total) / conversion.SLOPE_V_PER_K)


if __name__ == "__main__":
    main()
