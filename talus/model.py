# Enz, Krummenacher and Boukhayma, "Simple Thermal Noise Estimation of OTA-based Switched-capacitor
# Filters", Sections III and IV, and EE 435 Lecture 42, "Example: Noise in Simple Common-Source Amplifier".

import math
from types import SimpleNamespace

import numpy as np

from talus import bode, conversion, noise_bench
from talus.spice import Capacitor

EMITTER_RATIO = conversion.EMITTER_RATIO
NF_LOWEST = 1.00
NF_HIGHEST = 1.05

PER_TEMPERATURE = ("nf", "re_ohm", "branch_current_a", "branch_ratio", "beta_q1", "beta_q2", "a0", "vos_v", "charge_c")
CAPACITANCES = ("c1_f", "c2_f", "c_f", "c_l_f")

# the paper's Fig. 5, node pairs and closing phase of each switch; the input and VCM are ac ground
FIG5_SWITCHES = {
    "s1": ("c1b", "0", "p1"), "s3": ("c1t", "0", "p1"), "s5": ("c2t", "0", "p1"), "s7": ("c2b", "0", "p1"),
    "s2": ("c1b", "0", "p2"), "s4": ("c1t", "vg", "p2"), "s6": ("c2t", "vg", "p2"), "s8": ("c2b", "out", "p2"),
}


# bipolar core

def thermal_voltage(temp_k):
    return conversion.BOLTZMANN * temp_k / conversion.CHARGE


def collector_current(emitter_current, beta):
    """IC = IE·β/(β + 1): the branch current of a diode-connected transistor is its emitter current."""
    return emitter_current * beta / (beta + 1.0)


def delta_vbe_terms(temp_k, nf, re_ohm, unit_ratio, emitter_current, branch_ratio, beta_q1, beta_q2):
    """VBE1 - VBE2 from VBE = NF·VT·ln(IC/IS) + IE·RE of every unit, by term.

    Q1 is one unit at IE1. Q2 is eight units whose saturation currents add up to 8·unit_ratio·IS, each
    carrying an eighth of IE2 = branch_ratio·IE1, so the emitter resistance leaves RE·(IE1 - IE2/8)."""
    vt = thermal_voltage(temp_k)
    current_q2 = branch_ratio * emitter_current
    base_share = collector_current(1.0, beta_q1) / collector_current(1.0, beta_q2)
    return {
        "ln8": vt * math.log(EMITTER_RATIO),
        "nf": (nf - 1.0) * vt * math.log(EMITTER_RATIO),
        "unit_ratio": nf * vt * math.log(unit_ratio),
        "branch_ratio": nf * vt * math.log(emitter_current / current_q2),
        "beta": nf * vt * math.log(base_share),
        "re": re_ohm * (emitter_current - current_q2 / EMITTER_RATIO),
    }


# filter at dc

def filter_output_terms(delta_vbe, c1, c2, c, a0, vos, charge):
    """Settled V(OUT) - V(VCM) of Fig. 5 (Eq. 11) with alpha1 = C1/C and alpha2 = C2/C, by term.

    C1 is sampled on VBE1 against VCM in P1 and brought to VBE2 against VG in P2, while C2 is emptied in P1
    and put between VG and OUT in P2. With VG = VCM + Vos - Vout/A0 and q left on C2's side each cycle, the
    charge that reaches VG over a cycle balances when
        alpha2·Vout = alpha1·dVBE + (alpha1 + alpha2)·(Vos - Vout/A0) + q/C,
    so C and any capacitance on VG drop out of the settled value."""
    alpha1, alpha2 = c1 / c, c2 / c
    ideal = {
        "capacitor_ratio": (alpha1 / alpha2 - 1.0) * delta_vbe,
        "offset": (1.0 + alpha1 / alpha2) * vos,
        "charge": charge / (alpha2 * c),
    }
    infinite_gain = delta_vbe + sum(ideal.values())
    settled = infinite_gain / (1.0 + (1.0 + alpha1 / alpha2) / a0)
    return ideal | {"gain": settled - infinite_gain}


# reading and trim

def trimmed_errors_c(temps_c, readings_c):
    """Error of the straight line through the readings at 0 and 70 C, at every temperature."""
    return conversion.trimmed_readings_c(temps_c, readings_c) - np.asarray(temps_c, dtype=float)


# noise

def mos_thermal_current_density(gm, temp_k):
    """S_I = 8kT·gm/3 in saturation (EE 435 Lecture 42, Thermal Noise in MOSFET)."""
    return 8.0 * conversion.BOLTZMANN * temp_k * gm / 3.0


def common_source_noise(current, veb_input, veb_load, temp_k, band_hz, c_load=0.0):
    """Output rms noise of the common-source stage with a diode load, integrated from dc to band_hz.

    S_OUT = (S1 + S2)/(gm2² + ω²C_L²) with gm = 2·I/V_EB (EE 435 Lecture 42, Example: Noise in Simple
    Common-Source Amplifier); with C_L the integral is the arctangent of the band over the pole."""
    gm_input, gm_load = 2.0 * current / veb_input, 2.0 * current / veb_load
    density = mos_thermal_current_density(gm_input, temp_k) + mos_thermal_current_density(gm_load, temp_k)
    if c_load == 0.0:
        return math.sqrt(density * band_hz / gm_load ** 2)
    pole_ratio = 2.0 * math.pi * band_hz * c_load / gm_load
    return math.sqrt(density / (2.0 * math.pi * c_load * gm_load) * math.atan(pole_ratio))


def fig5_network(alpha, c, c_load, gamma, gm, gon):
    """Fig. 5 with alpha1 = alpha2 = alpha, every switch at gon and the OTA as h·Gm at γ/h (Fig. 2b, Eq. 14)."""
    net = bode.Network()
    net.capacitor("c1", "c1b", "c1t", alpha * c)
    net.capacitor("c2", "c2t", "c2b", alpha * c)
    net.capacitor("c", "vg", "out", c)
    net.capacitor("c_load", "out", "0", c_load)
    for name, (a, b, _) in FIG5_SWITCHES.items():
        net.conductance(name, a, b, gon)
    for phase in ("p1", "p2"):
        net.conductance(f"ota_{phase}", "out", "0", gm, gamma)
        net.phase(phase, [name for name, (_, _, closing) in FIG5_SWITCHES.items() if closing == phase] + [f"ota_{phase}"])
    for phase in ("p1", "p2"):
        h = bode.feedback_factor(net, phase, "out", "vg", f"ota_{phase}")
        net.conductance(f"ota_{phase}", "out", "0", h * gm, gamma / h)
    return net


def sampled_noise(net, alpha, c, temp_k):
    """Eq. 1, 2 and 17 to 19: the charge that C1 and C2 leave on the virtual ground in both phases, at OUT.

    Each capacitor's variance is Eq. 10 by inspection, taken over the conductances of its phase from the
    fastest to the slowest."""
    return bode.sampled_variance(net, ["c1", "c2"], c, alpha, temp_k)


def sampled_noise_closed_form(alpha, c, c_load, gamma, temp_k):
    """Eq. 13, 16, 17 and 19: (3 + X)/(2 + alpha)·kT/C, which Eq. 20 writes for alpha << 1 as 3kT/2C + X·kT/2C."""
    x = (alpha * gamma * c + c_load) / (alpha * c + (1.0 + 2.0 * alpha) * c_load)
    return (3.0 + x) / (2.0 + alpha) * conversion.BOLTZMANN * temp_k / c


def direct_noise_closed_form(alpha, c, c_load, gamma, temp_k):
    """Eq. 21, the direct term for alpha << 1."""
    return conversion.BOLTZMANN * temp_k * gamma / (c_load + alpha * c)


def output_noise(net, temp_k):
    """Sampled noise (Eq. 20) and the direct term that the next stage's sampler takes from OUT at the end of P1.

    The direct term is Eq. 10 on the sampling capacitor in the P1 state, without the sampler's own switch
    and resistor, which belong to the next stage."""
    c = net.capacitors["c"][2]
    alpha = net.capacitors["c1"][2] / c
    sampled, charges = sampled_noise(net, alpha, c, temp_k)
    direct = net.terms("csample", "p1", temp_k)
    gain = bode.residue(alpha) / c ** 2
    terms = {f"{capacitor}_{phase}": term * gain for (capacitor, phase), term in charges.items()}
    terms |= {"sampled": sampled, "direct": sum(direct.values()), "direct_ota": direct["ota_p1"],
              "direct_vcm": direct["vcm_path_p1"], "direct_load": direct["load_path"]}
    return sampled + terms["direct"], terms


def noise_inputs(points, names, ota, load, sources, temp_c):
    """The noise bench's block figures as plain numbers, for the model's input file.

    points, names, ota, load and sources are what talus/noise_bench.py gathers (held_phase, Names,
    ota_block, load_block, vbe_sources). Capacitors are summed by net pair as the bench sums them, each
    MIM group with the parallel resistance of its units' series resistors."""
    r_load, c_load, load_freqs, load_thetas = load
    groups = noise_bench.capacitor_groups(points["p2"], names)
    capacitors = [[a, b, float(farads), 1.0 / siemens if kind == "mim" else None]
                  for (kind, a, b), (farads, siemens) in groups.items()]
    return {
        "temp_c": float(temp_c),
        "gm_s": float(ota[0]),
        "gamma": float(ota[1]),
        "load": {"r_ohm": float(r_load), "c_f": float(c_load),
                 "freqs_hz": [float(f) for f in load_freqs], "thetas": [float(t) for t in load_thetas]},
        "sources": {node: {"freqs_hz": [float(f) for f in freqs], "r_ohm": [float(r) for r in resistances],
                           "thetas": [float(t) for t in thetas]}
                    for node, (freqs, resistances, thetas) in sources.items()},
        "phases": {phase: {"g_s": {name: float(g) for name, g in point["g"].items()},
                           "r_vcm_ohm": float(point["r_vcm"]), "cgate_vg_f": float(point["cgate_vg"])}
                   for phase, point in points.items()},
        "capacitors": capacitors,
    }


def noise_network(noise):
    """The noise bench's Fig. 4 inspection network (talus/noise_bench.py, network) rebuilt from noise_inputs."""
    try:
        temp_c = _finite(noise["temp_c"], "noise temp_c")
        ota = (_finite(noise["gm_s"], "noise gm_s"), _finite(noise["gamma"], "noise gamma"))
        load = noise["load"]
        load = (_finite(load["r_ohm"], "load r_ohm"), _finite(load["c_f"], "load c_f"),
                _array(load["freqs_hz"], "load freqs_hz"), _array(load["thetas"], "load thetas"))
        sources = {node: (_array(noise["sources"][node]["freqs_hz"], f"{node} freqs_hz"),
                          _array(noise["sources"][node]["r_ohm"], f"{node} r_ohm"),
                          _array(noise["sources"][node]["thetas"], f"{node} thetas"))
                   for node in ("vbe1", "vbe2")}
        points = {}
        for phase in ("p1", "p2"):
            given = noise["phases"][phase]
            points[phase] = {"g": {name: _finite(g, f"{phase} {name}") for name, g in given["g_s"].items()},
                             "r_vcm": _finite(given["r_vcm_ohm"], f"{phase} r_vcm_ohm"),
                             "cgate_vg": _finite(given["cgate_vg_f"], f"{phase} cgate_vg_f")}
        caps, nets = [], {"0"}
        for a, b, value, series in noise["capacitors"]:
            caps.append((Capacitor("", str(a), str(b), ""), _finite(value, f"capacitor {a}-{b}"),
                         None if series is None else _finite(series, f"capacitor {a}-{b} series")))
            nets |= {str(a), str(b)}
        points["p2"]["caps"] = caps
        # the groups already carry the bench's net names
        names = SimpleNamespace(logical={net: net for net in nets})
        net, _, _, _ = noise_bench.network(points, names, ota, load, sources)
    except KeyError as missing:
        raise ValueError(f"noise figures: missing {missing}") from None
    except (TypeError, RuntimeError) as error:
        raise ValueError(f"noise figures: {error}") from None
    return net, temp_c + conversion.ZERO_CELSIUS


# inputs

def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}: {value!r} is not a finite number")
    return float(value)


def _array(values, name):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ValueError(f"{name}: {values!r} is not a list")
    return np.array([_finite(value, name) for value in values])


def _per_temperature(figures, key, size):
    values = _array(figures[key], key)
    if values.size != size:
        raise ValueError(f"{key}: {values.size} values for {size} temperatures")
    return values


def _inputs(figures):
    try:
        corner = figures["corner"]
        if not isinstance(corner, str) or not corner:
            raise ValueError(f"corner: {corner!r} is not a corner name")
        temps = _array(figures["temps_c"], "temps_c")
        found = {key: _per_temperature(figures, key, temps.size) for key in PER_TEMPERATURE}
        unit_ratio = figures["unit_ratio"]
        found["unit_ratio"] = (np.full(temps.size, _finite(unit_ratio, "unit_ratio"))
                               if isinstance(unit_ratio, (int, float)) and not isinstance(unit_ratio, bool)
                               else _per_temperature(figures, "unit_ratio", temps.size))
        found |= {key: _finite(figures[key], key) for key in CAPACITANCES}
        noise = figures["noise"]
    except KeyError as missing:
        raise ValueError(f"figures: missing {missing}") from None

    if np.any(found["nf"] < NF_LOWEST) or np.any(found["nf"] > NF_HIGHEST):
        raise ValueError(f"nf: {found['nf'].tolist()} outside {NF_LOWEST} to {NF_HIGHEST}")
    positive = ["branch_current_a", "branch_ratio", "unit_ratio", "beta_q1", "beta_q2", "a0"]
    for key in positive + list(CAPACITANCES):
        if np.any(np.asarray(found[key]) <= 0):
            raise ValueError(f"{key}: not positive")
    if np.any(found["re_ohm"] < 0):
        raise ValueError("re_ohm: negative")
    if not isinstance(noise, dict):
        raise ValueError("noise: not a dict of figures")
    return corner, temps, found, noise


def evaluate(figures):
    """ΔVBE, output, readings before and after trim, and the Bode estimate of the noise, from block figures."""
    corner, temps, found, noise = _inputs(figures)

    dvbe, output, terms = [], [], {}
    for k, temp_c in enumerate(temps):
        core = delta_vbe_terms(temp_c + conversion.ZERO_CELSIUS, found["nf"][k], found["re_ohm"][k],
                               found["unit_ratio"][k], found["branch_current_a"][k], found["branch_ratio"][k],
                               found["beta_q1"][k], found["beta_q2"][k])
        dvbe.append(sum(core.values()))
        network = filter_output_terms(dvbe[-1], found["c1_f"], found["c2_f"], found["c_f"],
                                      found["a0"][k], found["vos_v"][k], found["charge_c"][k])
        output.append(dvbe[-1] + sum(network.values()))
        for name, value in (core | network).items():
            terms.setdefault(name, []).append(float(value))

    readings = conversion.nominal_reading_c(np.array(output))
    trimmed = trimmed_errors_c(temps, readings)

    net, noise_temp_k = noise_network(noise)
    variance, noise_terms = output_noise(net, noise_temp_k)
    return {
        "corner": corner,
        "dvbe_v": [float(v) for v in dvbe],
        "terms": terms,
        "output_v": [float(v) for v in output],
        "reading_c": readings.tolist(),
        "trimmed_error_c": trimmed.tolist(),
        "trim_error_c": float(np.max(np.abs(trimmed))),
        "raw_error_c": float(np.max(np.abs(readings - temps))),
        "noise_uv": math.sqrt(variance) * 1e6,
        "noise_c": math.sqrt(variance) / conversion.SLOPE_V_PER_K,
        "noise_terms": {name: math.sqrt(value) * 1e6 for name, value in noise_terms.items()},
    }
