"""Block decks under sign-off: the bench levels above the cells, and one ngspice run"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ROOT / "benches" / "macro.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)


def defined(text):
    """Names of the subcircuits that a netlist defines."""
    return {match.group(1).lower() for match in SUBCKT.finditer(text)}


def levels(netlist):
    """The subcircuits of the bench netlist that the cell netlist does not already hold."""
    have = defined(netlist)
    kept = []
    for line in LEVELS.read_text().splitlines():
        if not line.lower().startswith(".include"):
            continue
        path = Path(line.split(None, 1)[1].replace("$ROOT", str(ROOT)))
        for match in SUBCKT.finditer(path.read_text()):
            if match.group(1).lower() not in have:
                kept.append(match.group(0))
    return "".join(kept)


def write(folder, title, header, netlist, deck, stimulus):
    """Write a run of a bench deck with the sign-off header, the cells, the levels above them and its inputs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "stimulus.spice").write_text(stimulus)
    (folder / "levels.spice").write_text(levels(Path(netlist).read_text()))
    body = deck.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)[1]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / "run.sp").write_text(f"* {title}\n.include {header}\n.include {netlist}\n"
                                   f".include levels.spice\n.include {pdk}/{KIT_CELLS}\n{body}")


def run(folder, result):
    """Run folder/run.sp, and say what went wrong, or nothing."""
    with open(folder / "run.log", "w") as output:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    errors = [line for line in (folder / "run.log").read_text().splitlines() if line.lower().startswith("error")]
    if code or errors or not (folder / result).exists():
        return f"{folder.name}: ngspice exit {code}, {errors[0] if errors else 'no ' + result}"
    return ""
