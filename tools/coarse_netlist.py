#!/usr/bin/env python3
"""Coarse-path circuit files"""

import sys
from pathlib import Path

# Write to the project unless told where; the bench's line piece goes only where named
if len(sys.argv) > 1:
    ROOT = Path(sys.argv[1])
    PIECE = Path(sys.argv[2]) if len(sys.argv) > 2 else None
else:
    ROOT = Path(__file__).resolve().parents[1] / "circuit"
    PIECE = ROOT.parent / "benches" / "line_piece.spice"

def fmt(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")

def mos(name, kind, d, g, s, w, why, l=0.15):
    body = "vss" if kind == "n" else "vdd"
    area = fmt(w * 0.29)
    perim = fmt(2 * (w + 0.29))
    return (f"XM{name} {d} {g} {s} {body} sky130_fd_pr__{kind}fet_01v8 w={fmt(w)} l={fmt(l)} "
            f"ad={area} as={area} pd={perim} ps={perim} $ {why}")

def wire(name, node, um, why=None, per=0.08, layer="met2"):
    c = fmt(um * per)
    return f"Cwire_{name} {node} vss {c}f $ {why or f'{fmt(um)} um of {layer} at {fmt(per)} fF/um'}"

def write(name, lines):
    """Write a circuit file, marked as this script's output under its title."""
    lines = lines[:1] + ["* Written by tools/coarse_netlist.py, which is the file to edit"] + lines[1:]
    print(f"coarse_netlist: writing {ROOT / name}")
    with open(ROOT / name, "w") as f:
        f.write("\n".join(lines) + "\n")

# Pre-skewed inverter
PRE_L = 0.27
write("psinv.spice", [
    "* Pre-skewed inverter",
    "",
    ".subckt psinv in in3 in5 out vdd vss",
    "",
    "* Drive from the previous node",
    mos("N0", "n", "out", "in", "vss", 0.84, "0.84 um floor for Vt matching"),
    mos("P0", "p", "out", "in", "vdd", 1.26, "1.5 times the nfet for equal rise and fall"),
    "",
    "* Pre-skew from three inverters back",
    "* The pre-skew pairs carry a long channel, which slows the element to about 57 ps at",
    "* ss_cold. With minimum length the pre-skew halves the step and with it the LSB.",
    mos("N3", "n", "out", "in3", "vss", 0.84, "0.84 um floor for Vt matching", PRE_L),
    mos("P3", "p", "out", "in3", "vdd", 1.26, "matches the main pair ratio", PRE_L),
    "",
    "* Pre-skew from five inverters back",
    mos("N5", "n", "out", "in5", "vss", 0.84, "0.84 um floor for Vt matching", PRE_L),
    mos("P5", "p", "out", "in5", "vdd", 1.26, "matches the main pair ratio", PRE_L),
    "",
    ".ends psinv",
])

# Pieces shared by the tap path
TAPN, TAPP = 0.84, 1.26
TGN, TGP = 0.84, 0.84
ROUTE_UM = 32

def tap_buffer(k, e, b, label):
    return [
        mos(f"TN{label}", "n", b, e, "vss", TAPN, "0.84 um floor for Vt matching"),
        mos(f"TP{label}", "p", b, e, "vdd", TAPP, "1.5 times the nfet for equal rise and fall"),
    ]

def tgate(label, a, z, gn, gp, why_n="0.84 um floor for Vt matching", why_p="same width as the nfet"):
    return [
        mos(f"N{label}", "n", z, gn, a, TGN, why_n),
        mos(f"P{label}", "p", z, gp, a, TGP, why_p),
    ]

# Delay line
LEAD_IN, TAPS, LEAD_OUT = 11, 32, 3


def line_lines(name, title, taps):
    """A pre-skewed line with the lead-in and lead-out, tapped at e0 to e(taps)."""
    inverters = 2 * (LEAD_IN + taps + LEAD_OUT)

    def node(j):
        if j == 0:
            return "in"
        if j % 2 == 0 and 2 * LEAD_IN <= j <= 2 * (LEAD_IN + taps):
            return f"e{(j - 2 * LEAD_IN) // 2}"
        return f"n{j}"

    def earlier(j, back):
        # missing nodes fall back to the earliest node of the same polarity
        i = j - back
        while i < 0:
            i += 2
        return node(i)

    ports = " ".join(f"e{k}" for k in range(taps + 1))
    L = [title, "", f".subckt {name} in {ports} vdd vss", ""]
    L += ["* Start the line",
          "* Near the input the pre-skew inputs have no node three or five inverters back. They",
          "* take the earliest node of the same polarity instead (in or n1), and the lead-in",
          "* lets the wavefront settle before e0."]
    for j in range(1, inverters + 1):
        if j == 2 * LEAD_IN + 1:
            L += ["", "* Tap every element"]
        if j == 2 * (LEAD_IN + taps) + 1:
            L += ["", "* End the line",
                  f"* The lead-out gives e{taps} the same pre-skew and gate loads as every other tap."]
        L.append(f"Xinv{j} {node(j-1)} {earlier(j, 3)} {earlier(j, 5)} {node(j)} vdd vss psinv")
    L += ["", "* Load the line wires",
          "* Every node runs five inverter pitches (2 um each) to its farthest pre-skew input."]
    for j in range(1, inverters + 1):
        L.append(wire(f"{node(j)}", node(j), 12, "12 um of met1 at 0.08 fF/um", layer="met1"))
    L += ["", "* Load untapped outputs like taps"]
    for j in range(2, inverters + 1, 2):
        if 2 * LEAD_IN <= j <= 2 * (LEAD_IN + taps):
            continue
        n = node(j)
        b = f"dummy_b{j}"
        L += tap_buffer(None, n, b, f"d{j}")
        L.append(wire(f"drop_{n}", n, 3, "3 um of met1 at 0.08 fF/um", layer="met1"))
        for r in ("x", "y"):
            L.append(wire(f"{b}{r}", b, ROUTE_UM, f"{ROUTE_UM} um of met2 at 0.08 fF/um"))
            L += tgate(f"d{j}{r}", b, "vss", "vss", "vdd", "matches a pre-select nfet", "matches a pre-select pfet")
    L += ["", f".ends {name}"]
    return L


write("line.spice", line_lines("line", "* Delay line", TAPS))
if PIECE:
    write(PIECE, line_lines("line_piece", "* Start of the delay line for the interpolator bench", 4))

# Tap select
SEL = TAPS // 2
ports = " ".join(f"e{k}" for k in range(TAPS + 1)) + " wide wide_n " + " ".join(f"t{k}" for k in range(SEL + 1))
L = ["* Tap select", "", f".subckt tapsel {ports} vdd vss", ""]
L += ["* Buffer every tap"]
for k in range(TAPS + 1):
    L += tap_buffer(k, f"e{k}", f"b{k}", f"{k}")
L += ["", "* Load the tap drops"]
for k in range(TAPS + 1):
    L.append(wire(f"drop_e{k}", f"e{k}", 3, "3 um of met1 at 0.08 fF/um", layer="met1"))
L += ["", "* Select the fine taps",
      "* Pre-select k sits halfway between e(k) and e(2k), 1.5 k element pitches (4 um) from",
      "* e0, so neither route is longer than 8 pitches. Every route, dummy or real, is padded",
      f"* to {ROUTE_UM} um to give each tap the same wire."]
for k in range(SEL + 1):
    L += tgate(f"fine{k}", f"b{k}", f"t{k}", "wide_n", "wide")
L += ["", "* Select the wide taps"]
for k in range(SEL + 1):
    L += tgate(f"wide{k}", f"b{2*k}", f"t{k}", "wide", "wide_n")
L += ["", "* Fill unused gate inputs",
      "* Every tap buffer drives two gate inputs. Odd taps below e16 and even taps above it",
      "* have only one real gate and odd taps above e16 have none, so off gates fill in."]
for k in range(TAPS + 1):
    real = (1 if k <= SEL else 0) + (1 if k % 2 == 0 else 0)
    for r in range(2 - real):
        L += tgate(f"dummy{k}{'xy'[r]}", f"b{k}", "vss", "vss", "vdd",
                   "matches a pre-select nfet", "matches a pre-select pfet")
L += ["", "* Load the routes"]
for k in range(TAPS + 1):
    for r in ("x", "y"):
        L.append(wire(f"b{k}{r}", f"b{k}", ROUTE_UM))
L += ["", "* Load the tap outputs"]
for k in range(SEL + 1):
    L.append(wire(f"t{k}", f"t{k}", 5))
L += ["", ".ends tapsel"]
write("tapsel.spice", L)

# 17:2 multiplexer
sel = lambda p, n: " ".join(f"{p}{i}" for i in range(n))
ports = (" ".join(f"t{k}" for k in range(SEL + 1)) + " " + sel("sel_a", 9) + " " + sel("sel_a_n", 9)
         + " " + sel("sel_b", 8) + " " + sel("sel_b_n", 8) + " a b")
L = ["* Tap multiplexer", "", f".subckt mux {ports} vdd vss", ""]
L += ["* Isolate every tap"]
for k in range(SEL + 1):
    L += [mos(f"IN{k}", "n", f"u{k}", f"t{k}", "vss", 0.84, "0.84 um floor for Vt matching"),
          mos(f"IP{k}", "p", f"u{k}", f"t{k}", "vdd", 1.26, "1.5 times the nfet for equal rise and fall")]
L += ["", "* Route even taps to a"]
for m in range(9):
    L += [mos(f"AN{m}", "n", "bus_a", f"sel_a{m}", f"u{2*m}", 0.84, "0.84 um floor for Vt matching"),
          mos(f"AP{m}", "p", "bus_a", f"sel_a_n{m}", f"u{2*m}", 1.26, "passes the rising edge with the nfet")]
L += ["", "* Route odd taps to b"]
for n in range(8):
    L += [mos(f"BN{n}", "n", "bus_b", f"sel_b{n}", f"u{2*n+1}", 0.84, "0.84 um floor for Vt matching"),
          mos(f"BP{n}", "p", "bus_b", f"sel_b_n{n}", f"u{2*n+1}", 1.26, "passes the rising edge with the nfet")]
L += ["", "* Pad b to nine gates",
      "* An off gate after t16 gives b the same nine gate junctions as a."]
L += [mos("BN8", "n", "bus_b", "vss", "vss", 0.84, "matches a mux nfet"),
      mos("BP8", "p", "bus_b", "vdd", "vss", 1.26, "matches a mux pfet")]
L += ["", "* Close the row ends"]
for side in ("left", "right"):
    L += [mos(f"N{side}", "n", "vss", "vss", "vss", 0.84, "matches a mux nfet"),
          mos(f"P{side}", "p", "vdd", "vdd", "vdd", 1.26, "matches a mux pfet")]
L += ["", "* Restore the swing",
      "* The bus rises at the timed edge, so a and b fall and the chain's third inverter rises."]
for o in ("a", "b"):
    L += [mos(f"R{o.upper()}N", "n", o, f"bus_{o}", "vss", 0.84, "0.84 um floor for Vt matching"),
          mos(f"R{o.upper()}P", "p", o, f"bus_{o}", "vdd", 1.26, "1.5 times the nfet for equal rise and fall")]
L += ["", "* Load the mux wires", "* The gate row has 19 places at 6 um and the restoring buffers sit at its middle."]
for k in range(SEL + 1):
    L.append(wire(f"u{k}", f"u{k}", 2, "2 um of met1 at 0.08 fF/um", layer="met1"))
L.append(wire("bus_a", "bus_a", 114))
L.append(wire("bus_b", "bus_b", 114))
L.append(wire("a", "a", 10))
L.append(wire("b", "b", 10))
L += ["", ".ends mux"]
write("mux.spice", L)

# Buffer chain
L = ["* Buffer chain", "",
     ".subckt chain in out vdd vss", "",
     "* Take the mux output",
     mos("N1", "n", "x1", "in", "vss", 0.84, "0.84 um floor for Vt matching"),
     mos("P1", "p", "x1", "in", "vdd", 1.26, "1.5 times the nfet for equal rise and fall"),
     "",
     "* Double the drive",
     mos("N2", "n", "x2", "x1", "vss", 1.68, "twice the first stage"),
     mos("P2", "p", "x2", "x1", "vdd", 2.52, "twice the first stage"),
     "",
     "* Drive the slope control",
     "* The stage is sized for 15 fF, an assumed slope-control input with its wire. The chain",
     "* tapers by two a stage, four in all, because a taper of four a stage would make this",
     "* stage larger than its load.",
     mos("N3", "n", "out", "x2", "vss", 3.36, "four times the first stage for 15 fF"),
     mos("P3", "p", "out", "x2", "vdd", 5.04, "four times the first stage for 15 fF"),
     "",
     "* Load the chain wires",
     wire("x1", "x1", 3, "3 um of met1 at 0.08 fF/um", layer="met1"),
     wire("x2", "x2", 3, "3 um of met1 at 0.08 fF/um", layer="met1"),
     "",
     ".ends chain"]
write("chain.spice", L)
