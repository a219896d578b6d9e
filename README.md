# Sumskew

Sumskew is an 8-bit, two-range digital-to-time converter (DTC) hard macro on SKY130 for
the high-resolution PWM timer of a microcontroller. On every rising edge of the 100 MHz
reference it places one rising output edge a coded delay later. The four coarse bits pick
two neighbouring taps of a pre-skewed delay line, and the four fine bits interpolate
sixteen steps between them in a phase interpolator. There is no calibration. The macro
runs from the 1.8 V core supply (1.62 to 1.98 V) at -40 to 85 C, and every device in its
analog path is an nfet_01v8 or a pfet_01v8.

```
ref ─┬─ reference buffers ─ lead-in (10) ─ 32 pre-skewed elements ─ lead-out (3)
     │                                   │ e0 .. e32, a tap buffer on each
     │                                   ▼
     │              tap select: t(k) = wide ? e(2k) : e(k), matched routes
     │                                   ▼
     │              17:2 TG mux: even taps to a, odd taps to b
     │                                   ▼ a, b
     │              buffer chains ─ slope controls (own bias line each) ─ interpolator (16 pairs)
     │                                                                          ▼
     ├──────────────────────────────────────────────────────── blanking gate ─ out
     └─ decoder (falling edge): code, range ─ selects, wide, pair enables
```

## Results

RESULTS_TABLE

## Getting started

You need the tools of this machine's image on the PATH (ngspice, Yosys, Python 3.11 with
NumPy) and the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`). Sign-off uses the
`signoff` command, which the project needs and does not ship. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands on
the pending list in `signoff/pending`.

Run the whole circuit at the typical corner and print its delay against code:

    make run

Run the tests:

    make test

`make test` builds the decoder's gate netlist and the bench inputs, then runs the tests
of the measurement scripts and the netlist writer. CI (`.ci/run`) runs the same, then
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V core supply, shared with the core logic |
| `ref` | input | 100 MHz reference, 45 to 55 % duty cycle |
| `code[7:0]` | input | delay code, `[7:4]` coarse, `[3:0]` fine, sampled on the falling `ref` edge |
| `range` | input | 0 selects the fine range (one element a coarse step), 1 the wide range (two) |
| `rst_n` | input | asynchronous decoder reset, active low, to code 0 in the fine range |
| `ibias` | input | 20 uA bias current into the pin; with none, `out` stays low |
| `out` | output | rises a coded delay after `ref` rises, falls with `ref` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top `sumskew.spice` |
| `logic/` | the decoder in SystemVerilog and its Yosys script |
| `benches/` | the ngspice benches that `signoff` runs, and block benches under `blocks/` |
| `tools/` | bench inputs, delay measurement, the decoder's SPICE netlist writer |
| `tests/` | tests of the tools, planted faults under `faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table and the design notes |

## Bench times

BENCH_TIMES
