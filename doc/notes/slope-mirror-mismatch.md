# Slope controls mismatched between routes a and b

## Symptom

With every cell pair on one route, the coarse-tap INL bench put even taps about 300 ps later
than odd taps in one mismatch sample at tt and about 130 ps earlier in another. The coarse
path alone differs by only a few picoseconds between a and b.

## Cause

Each slope control mirrored its finger current from a reference branch of its own, a single
0.42/0.15 um unit fed by its own pfet copy. The kit's threshold sigma at that size is about
55 mV, so the source-gate lines of the two slope controls settled at different voltages and
the two ramps ran at different rates. `benches/blocks/slope_match.sp` feeds both inputs from
one edge and reads the delay with every pair on a and then on b. In the table, the line offset
is `iref_a` minus `iref_b` and the slope offset is the difference of the two mid-rail
crossings of `sa` and `sb`.

| Seed (tt_mm) | ab_offset_ps | slope_offset_ps | line_offset_mv |
|---|---|---|---|
| 1 | -269.3 | -214.7 | 112.4 |
| 2 | 385.7 | 303.7 | -129.0 |

Over seeds 1 to 10 the offset had a sigma of 190 ps and a worst case of 386 ps.

## Fix

The reference branch and the cascode-gate diode were moved into `mirror` and built once for
both slope controls: two reference units in parallel take the 20 uA of both pfet copies, and
two long diodes take the 10 uA of both cascode copies. Each line leaves the shared node
through its own transmission gate (nfet and pfet, 4.2/0.15 um) and keeps its own 500 fF
decoupling inside `slope`. No DC current flows into a line, so both lines sit at the
voltage of the shared node and the reference mismatch moves both ramps alike. The gate
resistance and the line capacitors keep the charge drawn at the start of one ramp off the
other line. The finger sizes, the currents and the power were left as they were.

A first version also placed a 500 fF capacitor on each shared node. The shared node then
carried three capacitors against one diode and settled about twice as slowly as a line did
before. The interpolated steps at tt still grew over the first codes (DNL 0.31 LSB against
0.08). The shared capacitors were removed, so the lines settle through the diodes and the
transmission gates alone. With gates of 0.84/0.15 um the steps still grew over the first
codes (0.27 LSB at tt) and the first fine edge after a range change at ss_cold read 0.98 LSB,
because both devices of a gate are only weakly on at a line voltage near 1 V. Gates of
4.2/0.15 um removed most of the drift.

What remains is the mismatch of the fingers themselves (eight 2.1/0.15 um sources a slope),
of the interpolator cells and of the two driver chains of the bench.

The table gives `ab_offset_ps` of `slope_match` at tt for each attempt.

| Design | Seeds 1 to 10 (ps) | Mean (ps) | Sigma (ps) | Worst (ps) |
|---|---|---|---|---|
| Own reference per slope control | -269.3, 385.7, -200.3, 162.3, -56.9, 177.3, -26.4, 39.9, -52.3, 26.3 | 18.6 | 190 | 386 |
| Shared reference, capacitor on the shared node | -5.4 (seed 1 only) | | | |
| Shared reference, 0.84 um gates | 4.4, 12.1, -9.0, 26.9 (seeds 1 to 4) | | | |
| Shared reference, 4.2 um gates | 4.5, 11.5, -8.4, 27.2, 13.2, 17.9, 12.2, -3.8, 0.3, 12.2 | 8.7 | 10.6 | 27.2 |

The aim of 1.5 ps sigma is not met. The offset between the two mid-rail crossings of `sa`
and `sb` accounts for about two thirds of what remains (for example 16.0 of 27.2 ps in
seed 4), so the fingers are the next step. A finger source four times larger in area would
need four times the line capacitance, and with the present 20 uA reference the lines would
then take several times longer to settle than the four warm-up periods of the benches.
Note that the shared reference is still two 0.42/0.15 um units, so the ramp rate of both
slope controls together varies from sample to sample (the delay with every pair on a read
670 to 1081 ps).

## Long sources

The fingers were rebuilt with 7.35/1 um sources and the shared reference with two 0.8/1 um
units at the same current density (18 uA each). The area comes from the kit's threshold
sigma (10.8 mV at 2.1/0.15 um, about 6 mV um) for an a-to-b offset of 1.5 ps sigma or less.
The always-on transmission gates gave way to small gates that open for each ramp, and each
source-gate line carries about 6.6 pF (see the note on one ramp's start moving the other).

`slope_match` now gives its stand-in chain the first stage of the real chain (0.84/1.26 um)
and prints the chains' own offset (`chain_offset_ps`, the difference of the two chain
delays). The table gives the run at tt over seeds 1 to 10 (`tt_mm`, schematic).
`slope_offset_ps` is the difference of the two slope controls' own delays, input to
mid-rail output.

| Seed | delay_a_ps | ab_offset_ps | chain_offset_ps | ab less chain (ps) | slope_offset_ps |
|---|---|---|---|---|---|
| 1 | 727.4 | -0.97 | -2.42 | 1.45 | 0.21 |
| 2 | 744.0 | -0.57 | 0.27 | -0.84 | -1.31 |
| 3 | 765.1 | 0.50 | 1.03 | -0.52 | -0.44 |
| 4 | 747.8 | 3.69 | 2.07 | 1.62 | 0.21 |
| 5 | 738.7 | -1.78 | 0.15 | -1.93 | -1.62 |
| 6 | 769.7 | -0.12 | -0.59 | 0.47 | 0.39 |
| 7 | 738.7 | -1.16 | -2.14 | 0.98 | 0.11 |
| 8 | 727.8 | 3.29 | 2.10 | 1.19 | 0.21 |
| 9 | 699.8 | -1.09 | -1.60 | 0.51 | -0.48 |
| 10 | 732.1 | 1.45 | 0.80 | 0.66 | 0.50 |

| Figure | Mean (ps) | Sigma (ps) | Worst (ps) |
|---|---|---|---|
| ab_offset_ps | 0.33 | 1.91 | 3.69 |
| chain_offset_ps | -0.03 | 1.63 | -2.42 |
| ab less chain | 0.36 | 1.13 | -1.93 |
| slope_offset_ps | -0.22 | 0.73 | -1.62 |

Without the chains the offset has a sigma of 1.13 ps, which meets the aim of 1.5 ps. The
slope controls' own offset has a sigma of 0.73 ps, and the interpolator cells make up most
of the rest. The
stand-in chain now sets most of the total, so the real chain's mismatch deserves the same
care in the tap path. The delay with every pair on a spreads from 700 to 770 ps, against
670 to 1081 ps with the first-cut reference.

