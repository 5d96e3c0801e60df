"""Merge the parallel finger devices of an extracted netlist into one instance with m.

Magic writes each finger of a multi-finger MOS as its own device: the OTA's input
pair (640/1 um, 32 fingers each) becomes 64 devices, and every transient of the
channel then takes about half as long again as on the schematic. Fingers that
share all four nets and every parameter (w, l, the junction areas and perimeters)
are the same device repeated, so they are written once with m set to their count,
which the kit's model multiplies exactly (currents, charges, noise, and mismatch
through sqrt(m*w*l)). Fingers that differ in any parameter, such as the edge
fingers with other drain or source areas, stay separate. Drain and source are
never swapped to merge more, because the kit's model takes its default areas
when as is zero and a swap would change which branch it takes.

Magic names the units of a parallel npn13G2 array by number (X70, X71, ...), since LVS
merges them and has no schematic name to give back. With --npn NET=PREFIX the units
whose collector is NET are named PREFIX followed by a, b, c, ... in the order Magic
wrote them, which are the schematic's names (xq2a to xq2h on vbe2 in the PTAT core),
so that a bench can probe the array's summed emitter current. Only the names change.

Magic writes no selft on an npn13G2, so the kit's default (self-heating on) would
apply to the extracted core while its schematic sets selft=0 on all nine units (the
design note "Self-heating at zero current"). --no-self-heating writes selft=0 on
every npn13G2 line, so that the schematic and the extraction simulate the same model.

Parasitic capacitors and every other line are copied unchanged.

    python3 scripts/merge_fingers.py build/extracted/filter_core.spice OUT.spice
    python3 scripts/merge_fingers.py build/extracted/ptat_core.spice OUT.spice --npn vbe2=xq2 --no-self-heating
"""
import argparse
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def finger_key(fields):
    """Nets, model and parameters of a MOS line; None for any other line."""
    if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] not in MOS_MODELS:
        return None
    params = fields[6:]
    if any(p.lower().startswith("m=") for p in params):
        raise SystemExit(f"{fields[0]} already has m=; this script merges plain fingers only")
    return tuple(fields[1:6]) + tuple(sorted(params))


def merge(lines):
    """Return the lines with identical parallel MOS fingers written once, with m."""
    first = {}
    counts = {}
    out = []
    for line in lines:
        fields = line.split()
        key = finger_key(fields)
        if key is None:
            out.append(line.rstrip("\n"))
            continue
        if key not in first:
            first[key] = len(out)
            out.append(fields)
        counts[key] = counts.get(key, 0) + 1
    for key, index in first.items():
        fields = out[index]
        count = counts[key]
        out[index] = " ".join(fields) + (f" m={count}" if count > 1 else "")
    return out, sum(counts.values()), len(counts)


def npn_fields(line):
    """The fields of an npn13G2 instance line; None for any other line."""
    fields = line.split()
    if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5].lower() == "npn13g2":
        return fields
    return None


def name_npn_units(lines, net, prefix):
    """Name the npn13G2 instances whose collector is net prefix+a, prefix+b, ..."""
    out = []
    count = 0
    for line in lines:
        fields = npn_fields(line)
        if fields and fields[1] == net:
            if count >= 26:
                raise SystemExit(f"more than 26 npn13G2 units on {net}")
            fields[0] = prefix + "abcdefghijklmnopqrstuvwxyz"[count]
            count += 1
            line = " ".join(fields) + "\n"
        out.append(line)
    if count == 0:
        raise SystemExit(f"no npn13G2 has its collector on {net}")
    return out


def no_self_heating(lines):
    """Write selft=0 on every npn13G2 line that does not set selft."""
    out = []
    for line in lines:
        fields = npn_fields(line)
        if fields:
            if any(f.lower().startswith("selft=") for f in fields[6:]):
                raise SystemExit(f"{fields[0]} already sets selft")
            line = " ".join(fields + ["selft=0"]) + "\n"
        out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser(description="identical extracted MOS fingers written once with m")
    parser.add_argument("extracted")
    parser.add_argument("out")
    parser.add_argument("--npn", metavar="NET=PREFIX", help="name the npn13G2 units on NET PREFIXa, PREFIXb, ...")
    parser.add_argument("--no-self-heating", action="store_true", help="write selft=0 on every npn13G2")
    args = parser.parse_args()
    with open(args.extracted) as f:
        lines = f.readlines()
    if args.npn:
        net, sep, prefix = args.npn.partition("=")
        if not (sep and net and prefix):
            parser.error("--npn takes NET=PREFIX")
        lines = name_npn_units(lines, net, prefix)
    if args.no_self_heating:
        lines = no_self_heating(lines)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{args.extracted}: no .subckt")
    out, fingers, devices = merge(lines)
    header = (f"* written by scripts/merge_fingers.py from {args.extracted}: "
              f"{fingers} MOS fingers as {devices} instances\n")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w") as f:
        f.write(header + "\n".join(out) + "\n")
    print(f"{args.out}: {fingers} MOS fingers as {devices} instances")


if __name__ == "__main__":
    main()
