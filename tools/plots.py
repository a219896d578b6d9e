#!/usr/bin/env python3
"""Datasheet curves from a sign-off run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import dtc  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from sequences import FINE, INTERP_CODES  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def sweep_delays(folder, name, vdd):
    """{code: delay in ns} of a code sweep run."""
    delay_of_code, _, _ = measure.sweep_parts(folder, vdd, name)
    return {code: delay * 1e9 for code, delay in delay_of_code.items()}


def delay_curve(runs, out):
    """Delay against code in both ranges at every corner that was run."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, vdd in CORNERS.items():
        for name, style in (("codes_fine", "-"), ("codes_wide", "--")):
            folder = runs / name / corner
            if not (folder / "part0" / "sweep.txt").exists():
                print(f"plots: no {name} run at {corner}, left out")
                continue
            delays = sweep_delays(folder, name, vdd)
            codes = sorted(delays)
            axes.plot(codes, [delays[code] for code in codes], style, label=f"{name.split('_')[1]}, {corner}")
    axes.set_xlabel("code")
    axes.set_ylabel("delay from ref (ns)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def dnl_curve(runs, out):
    """DNL of the interpolated codes of an even and an odd interval at every corner."""
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, vdd in CORNERS.items():
        path = runs / "interp" / corner / "interp.txt"
        if not path.exists():
            print(f"plots: no interp run at {corner}, left out")
            continue
        steps, found = measure.measured_periods(path, "interp", vdd)
        fine = {code: period.delay for (code, wide), period in zip(steps, found) if wide == FINE}
        codes = INTERP_CODES[:-1]
        dnl = dtc.dnl_lsb([fine[code] for code in INTERP_CODES[:17]]) + dtc.dnl_lsb([fine[code] for code in INTERP_CODES[16:]])
        axes.step(codes, dnl, where="post", label=corner)
    axes.axhline(0.5, color="grey", linewidth=0.8)
    axes.axhline(-0.5, color="grey", linewidth=0.8)
    axes.set_xlabel("code (step to the next code)")
    axes.set_ylabel("DNL (LSB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def inl_curve(runs, out):
    """Model INL over the 256 codes of the fine range, every mismatch sample at every corner."""
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for color, corner in zip(("C0", "C1", "C2"), CORNERS):
        paths = sorted((runs / "model").glob(f"{corner}_sample_*/model_delays.txt"))
        if not paths:
            print(f"plots: no model run at {corner}, left out")
        for number, path in enumerate(paths):
            inl = model.inl_lsb(model.read_delays(path), FINE)
            axes.plot(range(256), inl, color=color, linewidth=0.8, label=corner if number == 0 else None)
    axes.axhline(3, color="grey", linewidth=0.8)
    axes.axhline(-3, color="grey", linewidth=0.8)
    axes.set_xlabel("code, fine range")
    axes.set_ylabel("endpoint INL (LSB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: plots.py SPEC_RUN_FOLDER OUTPUT_FOLDER")
    runs, out = Path(arguments[0]), Path(arguments[1])
    out.mkdir(parents=True, exist_ok=True)
    delay_curve(runs, out / "delay_vs_code.png")
    dnl_curve(runs, out / "interp_dnl.png")
    inl_curve(runs, out / "model_inl.png")


if __name__ == "__main__":
    main(sys.argv[1:])
