import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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
        deck.write_text(
            f"{name}\n.include {self.header}\n.include {self.netlist}\n"
            f".include {ROOT / 'circuits' / 'output_load.spice'}\n"
            f"{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
        if result.returncode != 0 or bad:
            raise RuntimeError(f"ngspice failed on {deck.name}: {bad[:3] or result.returncode}")
        return log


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
