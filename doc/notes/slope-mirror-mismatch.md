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
