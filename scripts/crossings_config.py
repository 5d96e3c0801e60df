"""Write build/crossings/crossings.toml, signoff/talus.toml with the corner crossings as its corners.

The corners of CI pair the slow process with cold and low supply and the fast one with hot and high
supply. The crossings pair them otherwise. The rows and benches are those of signoff/talus.toml, less
the rows held at tt alone, the project's clock row and the faults.

    python3 scripts/crossings_config.py
"""
from pathlib import Path

CROSSINGS = [
    # name, process, vdd, temperature, passives and HBT, vddd
    ("ss_cold_high", "ss", 3.6, 0, "wcs", 1.08),
    ("ff_hot_low", "ff", 2.7, 70, "bcs", 1.32),
    ("ss_passives_bcs", "ss", 2.7, 0, "bcs", 1.08),
    ("ff_passives_wcs", "ff", 3.6, 70, "wcs", 1.32),
    ("slow_cold", "ss", 2.7, 0, "wcs", 1.08),
]
OUT = Path("build/crossings")


def corners():
    blocks = []
    for name, process, vdd, temp, passives, vddd in CROSSINGS:
        blocks.append(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                      f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\nparams = {{vddd = {vddd}}}\n')
    return "\n".join(blocks)


def main():
    limits = Path("signoff/talus.limits.toml").read_text()
    head, rest = limits.split("[[corner]]", 1)
    rows = rest[rest.index("[[spec]]"):].split("[[spec]]")[1:]
    kept = [row for row in rows if 'corners = ["tt"]' not in row]
    if not kept:
        raise SystemExit("signoff/talus.limits.toml: no row left for the crossings")
    config = Path("signoff/talus.toml").read_text()
    config = config.replace('include = "signoff/talus.limits.toml"', f'include = "{OUT}/crossings.limits.toml"', 1)
    config = config.replace('name = "talus"', 'name = "crossings"', 1)
    cut = config.find('\n[[spec]]')
    if "signoff/talus.limits.toml" in config or cut < 0:
        raise SystemExit("signoff/talus.toml: no include to replace or no project row to cut")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "crossings.limits.toml").write_text(head + corners() + "\n" + "".join("[[spec]]" + row for row in kept))
    (OUT / "crossings.toml").write_text(config[:cut + 1])
    print(f"{OUT}/crossings.toml: {len(CROSSINGS)} corners, {len(kept)} rows")


if __name__ == "__main__":
    main()
