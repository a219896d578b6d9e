#!/usr/bin/env python3
"""Code sweep in parts side by side"""

import fcntl
import os
import sys
import threading
import time
from pathlib import Path

import decks
import dtc
import measure
import model
import stimulus
from decks import defined, levels  # noqa: F401
from sequences import FINE, SWEEP_CODES, SWEEP_PARTS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sweep.sp"


def log(text):
    print(f"sweep: {text}", file=sys.stderr, flush=True)


def write_part(folder, name, part, header, netlist):
    """Write the deck, inputs and ngspice settings of one part."""
    decks.write(folder, f"{name} part {part}", header, netlist, DECK, stimulus.direct_sources(name, part, staged=True))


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
        failure = decks.run(folder, "sweep.txt")
    if failure:
        failures.append(failure)
    log(f"{folder.name} done")


def characterise(folder, header, netlist, vdd, cores, failures, found):
    """Run the model's block runs of the fine range in a free slot."""
    with take_slot(cores):
        try:
            found.append(model.characterise(folder, header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "this corner"), [FINE]))
        except dtc.MeasureError as error:
            failures.append(f"model: {error}")


def compare_model(folder, parameters, vdd, delay_of_code):
    """Print the model's error against the transistors over the sampled codes, referred to code 0."""
    delays = model.run_model(folder, parameters, vdd)
    fine = {code: delays[(FINE, code)] for code in range(256)}
    sampled = [code for code in SWEEP_CODES if code % 4 == 0]
    errors = model.model_error_lsb(fine, delay_of_code, sampled)
    for code, error in zip(sampled, errors):
        print(f"code {code:3d} model {fine[code] * 1e12:9.2f} ps, error {error:+6.3f} LSB")
    interval = model.model_error_lsb(fine, delay_of_code, [0] + [code for code in SWEEP_CODES if code % 4])
    print(f"model_error_signed_lsb = {dtc.worst(errors):.6g}")
    print(f"model_error_interval_lsb = {abs(dtc.worst(interval[1:])):.6g}")
    print(f"model_error_lsb = {abs(dtc.worst(errors)):.6g}")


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
    for part in range(len(SWEEP_PARTS)):
        write_part(folder / f"part{part}", name, part, header, netlist)

    # Run the parts side by side
    # Each part waits for a slot shared by every sweep on the machine, so that sweeps
    # started together at several corners hold no more runs than there are cores.
    failures = []
    cores = len(os.sched_getaffinity(0))
    threads = [threading.Thread(target=run_part, args=(folder / f"part{part}", cores, failures))
               for part in range(len(SWEEP_PARTS))]
    parameters = []
    if name == "codes_fine":
        threads.append(threading.Thread(target=characterise, args=(folder / "model", header, netlist, vdd, cores, failures, parameters)))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        sys.exit("sweep: " + "; ".join(sorted(failures)))

    # Measure
    try:
        delay_of_code = measure.sweep(folder, vdd, name)
        if name == "codes_fine":
            compare_model(folder / "model", parameters[0], vdd, delay_of_code)
    except dtc.MeasureError as error:
        sys.exit(f"measure: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
