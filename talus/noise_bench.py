# ngspice has no periodic noise analysis, so the clocked noise printed here is an estimate:
# the Bode inspection of every switched capacitor in each phase, checked against .noise runs
# of the filter core held in that phase.

import math

import numpy as np

from talus import bode, conversion, wrdata
from talus.figures import emit, fail
from talus.spice import Runner, values

KELVIN = 273.15
INDUCTOR_H = 1e9
NOISE_BAND = "dec 20 1k 10g"
# the vbe nodes are read over the band of the .noise runs, five points a decade from 1 kHz to 1 GHz
SOURCE_BAND = "dec 5 1k 1g"
OTA_FREQS = (2e5, 5e5, 1e6, 2e6)
OFFSET_LIMIT_V = 10e-3

C1_UNITS = [f"xfc.xsc.xc1_{k}" for k in range(1, 5)]
C2_UNITS = [f"xfc.xsc.xc2_{k}" for k in range(1, 5)]
C_UNITS = [f"xfc.xsc.xc_{k}" for k in range(1, 21)]
LOAD_DEVICES = [f"xload.xcl{k}" for k in range(1, 10)]
SWITCHES = {f"s{k}": f"xfc.xsc.xs{k}" for k in range(1, 9)}
WIRES = {
    "c1b": ["xfc.xsc.xpc1b"],
    "c1t": ["xfc.xsc.xpc1t"],
    "c2b": ["xfc.xsc.xpc2b"],
    "c2t": ["xfc.xsc.xpc2t"],
    "vg": ["xfc.xsc.xpvg", "xfc.xpvg"],
    "out": ["xfc.xpout", "xfc.xpoutfb", "xfc.xsc.xpoutfb"],
    "vcm": ["xfc.xpvcm"],
}
INPUT_DEVICE = "xfc.xota.xm2"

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
    "open": {"p1": "0", "p1e": "0", "p2": "0", "p2e": "0", "rst": "0"},
}

FILTER = f"""xcore vdd 0 en vbe1 vbe2 ibias ptat_core
xfc vdd 0 en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out out vg filter_core
xload out vdd output_load
xnext out 0 cap_cmim w=36.4u l=36.4u
lfb out vg {INDUCTOR_H}
"""


def held(phase):
    lines = [f"v{pin} {pin}_drv 0 {level}\nr{pin} {pin}_drv {pin} 1k" for pin, level in PHASE_LEVELS[phase].items()]
    return "\n".join(lines) + "\n"


def capacitance(name):
    return f"@c.{name}.c1[capacitance]"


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
let cap_r = {capacitance('xc')}
let cap_s = {capacitance('xcs')}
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


def vbe_sources(runner):
    """Source resistance and noise temperature of each VBE node, read while its own switch is open.

    VBE1 is read with the filter held in P2 and VBE2 in P1, where the loop through the OUT-to-VG inductor
    gives a true operating point. With every switch open the plates of C1 and C2 float, the operating
    point falls back to a transient one and the core is caught with its gate lines still charging."""
    sides = {"vbe1": "p2", "vbe2": "p1"}
    for node, phase in sides.items():
        body = SUPPLIES + held(phase) + FILTER + f"iinj 0 {node} dc 0 ac 0\n"
        # the mirror and the pair carry one current at equilibrium, and not while a gate line still charges
        lines = ["op", "let dvbe = v(vbe1) - v(vbe2)", "print dvbe",
                 "let branch_mismatch = abs(@n.xcore.xm2.nsg13_hv_nmos[ids] / @n.xcore.xm6.nsg13_hv_pmos[ids] - 1)",
                 "print branch_mismatch",
                 f"noise v({node}) vnref {SOURCE_BAND}", "setplot noise1",
                 f"wrdata source_sv_{node} onoise_spectrum", "setplot const",
                 "alter iinj ac = 1", f"ac {SOURCE_BAND}", f"wrdata source_z_{node} real(v({node}))"]
        log = runner.run(f"noise_source_{node}", body, "\n".join(lines))
        found = values(log, ["dvbe", "branch_mismatch"])
        if found["dvbe"] < 0.03:
            raise RuntimeError(f"the core is not running at the operating point (dVBE = {found['dvbe']:.4f} V)")
        if found["branch_mismatch"] > 1e-3:
            raise RuntimeError(f"the core is not at equilibrium at the operating point of {node}: "
                               f"its branches differ by {found['branch_mismatch']:.2%}")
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


def ota_block(runner):
    """Gm from the short-circuit output current and gamma from the input-referred noise floor."""
    bench = SUPPLIES.replace("vvcm vcm_src 0 0.8\nrvcm vcm_src vcm 1k\n", "") + """xcore vdd 0 en vbe1 vbe2 ibias ptat_core
vinp inp 0 dc 0.8 ac 1
xota vdd 0 en inp inn out ibias ota
lfb out inn INDUCTOR
cinn inn 0 1
""".replace("INDUCTOR", str(INDUCTOR_H))
    short = bench + "cshort out outm 1\nvam outm 0 dc 0\n"
    log = runner.run("noise_ota_gm", short, "op\nac lin 1 1e4 1e4\nlet gm_ota = abs(i(vam))\nprint gm_ota")
    gm = values(log, ["gm_ota"])["gm_ota"]

    loaded = bench + "xload out vdd output_load\n"
    lines = ["op"]
    for freq in OTA_FREQS:
        lines += [f"noise v(out) vinp lin 1 {freq} {freq}", f"let sin_{int(freq)} = inoise_spectrum^2",
                  f"print sin_{int(freq)}"]
    log = runner.run("noise_ota_gamma", loaded, "\n".join(lines))
    found = values(log, [f"sin_{int(f)}" for f in OTA_FREQS])
    floor = min(found.values())
    gamma = floor * gm / (4 * conversion.BOLTZMANN * (runner.temp_c + KELVIN))
    return gm, gamma


def held_phase(runner, phase):
    """Operating point, element values and integrated .noise with the switches held in one phase."""
    body = SUPPLIES + held(phase) + FILTER
    names = {"vout_op": "v(out) - v(vcm)", "cgg_input": f"@n.{INPUT_DEVICE}.nsg13_hv_pmos[cgg]",
             "c_next": capacitance("xnext")}
    names["c1"] = " + ".join(capacitance(u) for u in C1_UNITS)
    names["c2"] = " + ".join(capacitance(u) for u in C2_UNITS)
    names["c"] = " + ".join(capacitance(u) for u in C_UNITS)
    names["c_load"] = " + ".join(f"@n.{d}.nsg13_hv_pmos[cgg]" for d in LOAD_DEVICES)
    for node, wires in WIRES.items():
        names[f"wire_{node}"] = " + ".join(capacitance(w) for w in wires)
    for switch, path in SWITCHES.items():
        names[f"g_{switch}"] = f"@n.{path}.nsg13_hv_nmos[gds]"
    lines = ["op"] + [f"let {key} = {expr}\nprint {key}" for key, expr in names.items()]
    probes = {"p1": ["c1", "c2", "out"], "p2": ["c1", "c2"]}[phase]
    nodes = {"c1": "v(xfc.xsc.c1t,xfc.xsc.c1b)", "c2": "v(xfc.xsc.c2t,xfc.xsc.c2b)", "out": "v(out)"}
    for probe in probes:
        lines += [f"noise {nodes[probe]} vnref {NOISE_BAND}", f"let var_{probe} = onoise_total^2",
                  f"print var_{probe}"]
    log = runner.run(f"noise_{phase}", body, "\n".join(lines))
    return values(log, list(names) + [f"var_{p}" for p in probes])


def network(points, gamma, sources):
    """Fig. 4 inspection of the filter core as simulated: every capacitor, switch and source."""
    point = points["p2"]
    phase_of = {"s1": "p1", "s2": "p2"}
    branch_theta = {}
    net = bode.Network()
    net.capacitor("c1", "c1b", "c1t", point["c1"])
    net.capacitor("c2", "c2t", "c2b", point["c2"])
    net.capacitor("c", "vg", "out", point["c"])
    net.capacitor("cout", "out", "0", point["c_load"] + point["c_next"] + point["wire_out"])
    net.capacitor("cvg", "vg", "0", point["wire_vg"] + point["cgg_input"])
    for node in ("c1b", "c1t", "c2b", "c2t", "vcm"):
        net.capacitor(f"c{node}", node, "0", point[f"wire_{node}"])

    for name, a, b in [("s3", "c1t", "vcm"), ("s5", "c2t", "vcm"), ("s7", "c2b", "c2t"),
                       ("s4", "c1t", "vg"), ("s6", "c2t", "vg"), ("s8", "c2b", "out")]:
        net.conductance(name, a, b)
    net.conductance("vcm_source", "vcm", "0")

    # each vbe branch is its switch in series with the core's node, at their resistance-weighted temperature;
    # the core's noise is not white, so its resistance and temperature are means over the branch's band
    for switch, node in (("s1", "vbe1"), ("s2", "vbe2")):
        r_switch = 1.0 / points[phase_of[switch]][f"g_{switch}"]
        resistance, theta, pole_hz = branch_source(r_switch, point["c1"], *sources[node])
        branch_theta[node] = (resistance, theta, pole_hz)
        net.conductance(f"{node}_branch", "c1b", "0", (r_switch + theta * resistance) / (r_switch + resistance))

    net.conductance("ota_p1", "out", "0", gamma)
    net.conductance("ota_p2", "out", "0", gamma)
    net.phase("p1", ["vbe1_branch", "s3", "s5", "s7", "vcm_source", "ota_p1"])
    net.phase("p2", ["vbe2_branch", "s4", "s6", "s8", "ota_p2"])
    heights = {}
    for phase in ("p1", "p2"):
        h = bode.feedback_factor(net, phase, "out", "vg", f"ota_{phase}")
        heights[phase] = h
        net.conductances[f"ota_{phase}"] = bode.Conductance(f"ota_{phase}", "out", "0", gamma / h)
    return net, heights, branch_theta


def main():
    runner = Runner()
    temp_k = runner.temp_c + KELVIN
    try:
        check_device_noise(runner)
        sources = vbe_sources(runner)
        gm, gamma = ota_block(runner)
        points = {phase: held_phase(runner, phase) for phase in ("p1", "p2")}
    except RuntimeError as error:
        fail(str(error))

    for phase, point in points.items():
        if abs(point["vout_op"]) > OFFSET_LIMIT_V:
            fail(f"{phase}: V(OUT) - V(VCM) = {point['vout_op'] * 1e3:.2f} mV at the operating point")

    net, heights, branches = network(points, gamma, sources)
    alpha = points["p2"]["c1"] / points["p2"]["c"]
    sampled, terms = bode.sampled_variance(net, ["c1", "c2"], points["p2"]["c"], alpha, temp_k)
    direct = net.variance("cout", "p1", temp_k)
    total = sampled + direct
    noise_c = math.sqrt(total) / conversion.SLOPE_V_PER_K

    errors = {}
    for phase in ("p1", "p2"):
        worst = 0.0
        for cap in ("c1", "c2"):
            estimate = net.variance(cap, phase, temp_k)
            simulated = points[phase][f"var_{cap}"]
            error = (simulated / estimate - 1.0) * 100
            emit(f"{cap}_{phase}_noise_uv", math.sqrt(simulated) * 1e6)
            emit(f"{cap}_{phase}_bode_uv_est", math.sqrt(estimate) * 1e6)
            worst = max(worst, abs(error))
        errors[phase] = worst

    print("estimate: clocked noise from the extended Bode theorem, checked against .noise with the switches held")
    emit("vout_op_mv", points["p1"]["vout_op"] * 1e3)
    emit("gm_us", gm * 1e6)
    emit("gamma", gamma)
    emit("h_hold", heights["p1"])
    emit("h_transfer", heights["p2"])
    gon = min(points[p][f"g_{s}"] for p, group in (("p1", "1357"), ("p2", "2468")) for s in (f"s{k}" for k in group))
    emit("gon_min_us", gon * 1e6)
    emit("gon_over_hgm", gon / (heights["p1"] * gm))
    emit("c_load_pf", points["p1"]["c_load"] * 1e12)
    for node, (resistance, theta, pole_hz) in branches.items():
        emit(f"r_{node}_kohm", resistance / 1e3)
        emit(f"theta_{node}", theta)
        emit(f"pole_{node}_khz", pole_hz / 1e3)
    emit("sampled_uv_est", math.sqrt(sampled) * 1e6)
    emit("direct_uv_est", math.sqrt(direct) * 1e6)
    emit("out_p1_noise_uv", math.sqrt(points["p1"]["var_out"]) * 1e6)
    emit("noise_uv_est", math.sqrt(total) * 1e6)
    emit("sampled_kt_over_c", sampled / (conversion.BOLTZMANN * temp_k / points["p2"]["c"]))
    emit("direct_kt_over_c", direct / (conversion.BOLTZMANN * temp_k / points["p2"]["c"]))
    emit("bode_error_phase1_pct", errors["p1"])
    emit("bode_error_phase2_pct", errors["p2"])
    emit("noise_c_rms", noise_c)


if __name__ == "__main__":
    main()
