#!/usr/bin/env python3
"""Code sweep in parts side by side"""

import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import dtc
import measure
import stimulus
from sequences import SWEEP_PARTS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sweep.sp"
LEVELS = ROOT / "benches" / "macro.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)


def log(text):
    print(f"sweep: {text}", file=sys.stderr, flush=True)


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


def write_part(folder, name, part, header, netlist):
    """Write the deck, inputs and ngspice settings of one part."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "stimulus.spice").write_text(stimulus.sources(name, part))
    body = DECK.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)[1]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / "run.sp").write_text(f"* {name} part {part}\n.include {header}\n.include {netlist}\n"
                                   f".include levels.spice\n.include {pdk}/{KIT_CELLS}\n{body}")


def take_slot(cores):
    """Hold the first free one of the machine-wide run slots, waiting until one frees."""
    slots = ROOT / "build" / "slots"
    slots.mkdir(parents=True, exist_ok=True)
    while True:
        for slot in range(cores):
            lock = open(slots / f"slot{slot}", "w")
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return lock
            except BlockingIOError:
                lock.close()
        time.sleep(2)


def run_part(folder, cores, failures):
    """Run one part in a free slot, and record a failure."""
    with take_slot(cores):
        log(f"{folder.name} started")
        with open(folder / "run.log", "w") as output:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    errors = [line for line in (folder / "run.log").read_text().splitlines() if line.lower().startswith("error")]
    if code or errors or not (folder / "sweep.txt").exists():
        failures.append(f"{folder.name}: ngspice exit {code}, {errors[0] if errors else 'no sweep.txt'}")
    log(f"{folder.name} done")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("codes_fine", "codes_wide"):
        sys.exit("usage: sweep.py codes_fine|codes_wide")
    name = arguments[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"sweep: run under signoff, which sets SIGNOFF_DIR, _HEADER, _NETLIST and _VDD ({error})")

    # Write every part
    (folder / "levels.spice").write_text(levels(netlist.read_text()))
    for part in range(len(SWEEP_PARTS)):
        write_part(folder / f"part{part}", name, part, header, netlist)

    # Run the parts side by side
    # Each part waits for a slot shared by every sweep on the machine, so that sweeps
    # started together at several corners hold no more runs than there are cores.
    failures = []
    cores = len(os.sched_getaffinity(0))
    threads = [threading.Thread(target=run_part, args=(folder / f"part{part}", cores, failures))
               for part in range(len(SWEEP_PARTS))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        sys.exit("sweep: " + "; ".join(sorted(failures)))

    # Measure
    try:
        measure.sweep(folder, vdd, name)
    except dtc.MeasureError as error:
        sys.exit(f"measure: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
