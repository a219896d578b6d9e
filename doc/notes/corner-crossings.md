# Corner crossings

## Design

The locked corners pair each transistor corner with one supply, one temperature and one
passive corner: tt at 1.8 V and 25 C, ss_cold (ss, 1.62 V, -40 C, passives high) and
ff_hot (ff, 1.98 V, 85 C, passives low). Several of Sumskew's figures depend on more than
the speed of the transistors, so a pairing that the corners leave out can break a block
that every corner passes. The block benches were run at three such crossings.

- Fast transistors at the lowest supply (ff, 1.62 V, 85 C, named `ff_low` in
  `tools/simulate`). The line then steps between the corners' steps, while the slope
  controls' stacks have the least supply and the lowest thresholds at once.
- The passive corners swapped against the transistor ones (ss, 1.62 V, -40 C with passives
  low, and ff, 1.98 V, 85 C with passives high).
- `ibias` at 0.8 and 1.2 times its nominal 20 uA. The pin current sets the ramp current of
  both slope controls, so it moves the rise ratio, the headroom of the mirror and finger
  stacks, and the time over which mismatch acts.

Every run below is a block bench on the schematic, from a copy of the project at commit
5a64d24, with `tools/simulate` of that copy and no seed unless a seed is named. The tree
has since changed the tap select, mux, chains, reference buffers, decoupling and
interpolator dummies, and the core is now simulated from its extraction.
`circuit/mirror.spice` is unchanged and `circuit/slope.spice` has only lost its wire
estimates, so the findings on the slope controls below are expected to stand, but they
were not run again on the new tree. Each figure is compared with the same bench at the
nearest locked corner, run from the same copy. The limit is the specification's row where
a block figure maps onto one, and otherwise the intent that the bench or its design note
states. A dash in the last column marks a diagnostic with no limit.

## Fast transistors at low supply

At `ff_low` the line steps 45.5 ps (`line_steps`), against 33.9 ps at ff_hot, 41.9 ps at
tt and 58.6 ps at ss_cold. The core and slope benches pick their coarse step from the
supply (`vdd < 1.7 ? slow : fast`), so at 1.62 V they assume the slow step (65 ps in the
core benches, 59 ps in the slope benches). Their rise ratios and every figure in LSB are
then wrong at `ff_low`. As written, `core_interp` read a DNL of 0.068 LSB of 4.07 ps and a
rise ratio of 4.61, which is 65/45.5 times too low. `core_interp`, `core_range`,
`slope_kick` and `slope_history` were therefore run again from copies that set the step to
45.5 ps, and the table gives those runs. `core_nobias` uses the step only to space its two
edges and was not repeated. The LSB below is the line step over 16 (2.85 ps at `ff_low`,
2.12 ps at ff_hot).

| Bench | Figure | ff_low | ff_hot | Limit or intent | Pass |
|---|---|---|---|---|---|
| `line_steps` | largest element step (ps) | 45.61 | 33.95 | at most 70 | yes |
| `line_steps` | first step against the mean (LSB) | 0.016 | 0.020 | within 0.1 | yes |
| `coarse_path` | largest fine tap step (ps) | 45.58 | 33.90 | at most 70 | yes |
| `coarse_path` | span ratio, t16 - t0 wide over fine | 2.0033 | 2.0035 | 1.92 to 2.08 | yes |
| `coarse_path` | route offset, fine (ps) | -0.026 | 0.017 | diagnostic | - |
| `coarse_path` | t16 wide, from the reference (ps) | 2525 | 1861 | diagnostic | - |
| `coarse_path` | slowest chain output edge (ps) | 51.2 | 41.3 | diagnostic | - |
| `core_interp`, 45.5 ps step | DNL (LSB) | 0.076 | 0.092 | at most 0.5 | yes |
| `core_interp`, 45.5 ps step | rise ratio | 6.59 | 10.48 | at least 1.6 | yes |
| `core_interp`, 45.5 ps step | early input at the late input's threshold (V) | 0.565 | 0.801 | diagnostic | - |
| `core_range`, 45.5 ps step | rise ratio, fine / wide | 6.58 / 8.09 | 10.48 / 11.32 | at least 1.6 | yes |
| `core_range`, 45.5 ps step | first edge after a range change, fine / wide (LSB) | 0.005 / 0.034 | 0.011 / -0.034 | within 1 | yes |
| `core_nobias` | highest `out` (mV) | 1.20 | 1.49 | stays low | yes |
| `core_nobias` | lowest slope output (V) | 1.614 | 1.970 | rests at `vdd` | - |
| `slope_headroom` | source margin, nominal / 3 sigma (mV) | 145.7 / 115.3 | 324.0 / 284.6 | above 0 | yes |
| `slope_headroom` | cascode margin, nominal / 3 sigma (mV) | 38.3 / 51.2 | 13.6 / 36.8 | above 0 | yes |
| `slope_kick`, 45.5 ps step | early / late shift (ps) | -0.016 / -0.100 | -0.020 / 0.149 | within 0.1 LSB (0.28 ps) | yes |
| `slope_history`, 45.5 ps step | ramp a / b shift (ps) | 0.028 / 0.036 | 0.043 / 0.057 | within 0.25 LSB (0.71 ps) | yes |
| `slope_history`, 45.5 ps step | output shift (ps) | -1.55 | -0.63 | diagnostic, enables held | - |
| `slope_match`, seed 4 | a-to-b offset (ps) | 3.69 | 2.53 | diagnostic, one seed | - |
| `decoder` | slowest output settled (ns) | 1.504 | 1.155 | at most 3.0 | yes |
| `decoder` | outputs at a wrong level | 0 | 0 | 0 | yes |
| `decoder_cosim` | levels that differ from Icarus | 0 | 0 | 0 | yes |

Nothing breaks at `ff_low`. The output shift of `slope_history` is 0.54 LSB at `ff_low`
against 0.30 LSB at ff_hot and 0.75 LSB at ss_cold (-2.75 ps). That bench holds the pair
enables at code 8 through the wide period, which the decoder never does, and the note on
bias settling traces its output shift to the interpolator cells' inner nodes (0.57 LSB at
tt in the same bench). The project's `history` bench, which the 0.25 LSB row judges, was
not run at `ff_low`.

`coarse_path` was run on the tap select, mux and chains of 5a64d24. The redesigned tap
path must be run again at `ff_low` against the figures above.

## Swapped passive corners

For the sky130 kit the sign-off header applies a passive corner by including the kit's
`parameters_res_*` and `parameters_cap_*` files and its `rescap/res_*__cap_*` files (with
the `__lin` part) beside the transistor corner. These set the sheet and contact
resistances of the kit resistors, the MIM and vertical-plate capacitor models, the drift
resistance of the high-voltage transistors and the gain of the bipolar transistors. No
model of nfet_01v8, pfet_01v8, pfet_01v8_hvt or special_nfet_01v8 reads any of their
parameters.

Sumskew contains none of the devices that a passive corner touches. The circuit files hold
only nfet_01v8 and pfet_01v8 (every decoupling and line capacitor is a MOS gate, which
follows the transistor corner) and plain capacitors for the estimated wires. The decoder
netlist and the bench buffers are kit cells of nfet_01v8, pfet_01v8_hvt and
special_nfet_01v8, and the only sky130_fd_sc_hd cells with a kit resistor or diode
(`conb_1`, `diode_2`) are not used.

To show it, a copy of `tools/simulate` wrote the sign-off header's model lines with the
passive corner named. The run logs of each pair below are identical in every printed digit
(10 significant digits).

| Bench | Transistor corner | Passive corners compared | Figures in all of them |
|---|---|---|---|
| `line_steps` | ss, 1.62 V, -40 C | low, high, and the kit's typical (`.lib ss`, as ss_cold in `tools/simulate`) | mean step 58.59 ps, first step 0.022 LSB |
| `line_steps` | ff, 1.98 V, 85 C | high, and typical (`.lib ff`) | mean step 33.88 ps, first step 0.020 LSB |
| `slope_headroom` | ss, 1.62 V, -40 C | low, high, and typical | source margin 148.6 mV, cascode margin 195.9 mV |
| `slope_headroom` | ff, 1.98 V, 85 C | high, and typical | source margin 324.0 mV, cascode margin 13.6 mV |

The swap changes no model that the design uses, so the other benches were not run at the
swapped corners. The same holds for the difference between `tools/simulate`, whose `.lib`
sections take typical passives at every corner, and the sign-off header. Note that the
estimated wire loads keep their value at every corner. If the spread of the wire estimates
must be covered, it has to come from the estimates themselves, for example a scale
parameter on the wire capacitors.

## Bias current

`ibias` was set to 16 uA and 24 uA in copies of the decks that feed the mirror. The
columns give the figure at 0.8, 1.0 and 1.2 times the nominal current, and the pass column
judges the two crossings. `slope_kick` is at its own 5 ps maximum step. `slope_match` runs
at seed 4 (the `_mm` sections), the worst of the ten seeds in the note on the mirror
mismatch. `core_nobias` is the case with no bias current and runs only at the corners
above.

| Bench | Figure | Corner | 0.8 x | 1.0 x | 1.2 x | Limit or intent | Pass |
|---|---|---|---|---|---|---|---|
| `core_interp` | DNL (LSB) | tt | not run | 0.038 | not run | at most 0.5 | not run |
| `core_interp` | DNL (LSB) | ss_cold | 0.080 | 0.044 | 0.057 | at most 0.5 | yes |
| `core_interp` | DNL (LSB) | ff_hot | 0.083 | 0.092 | 0.070 | at most 0.5 | yes |
| `core_interp` | rise ratio | tt | not run | 7.09 | not run | at least 1.6 | not run |
| `core_interp` | rise ratio | ss_cold | 4.55 | 3.86 | 3.43 | at least 1.6 | yes |
| `core_interp` | rise ratio | ff_hot | 12.52 | 10.48 | 9.14 | at least 1.6 | yes |
| `core_range` | rise ratio, fine / wide | tt | 8.45 / 8.89 | 7.08 / 7.75 | 6.19 / 7.22 | at least 1.6 | yes |
| `core_range` | rise ratio, fine / wide | ss_cold | 4.55 / 4.81 | 3.86 / 4.20 | 3.43 / 3.88 | at least 1.6 | yes |
| `core_range` | rise ratio, fine / wide | ff_hot | 12.52 / 13.00 | 10.48 / 11.32 | 9.14 / 10.53 | at least 1.6 | yes |
| `core_range` | first edge after a range change, fine / wide (LSB) | tt | 0.044 / 0.020 | -0.080 / -0.034 | -0.052 / 0.012 | within 1 | yes |
| `core_range` | first edge after a range change, fine / wide (LSB) | ss_cold | 0.011 / 0.029 | -0.046 / 0.004 | 0.022 / -0.043 | within 1 | yes |
| `core_range` | first edge after a range change, fine / wide (LSB) | ff_hot | 0.045 / -0.009 | 0.011 / -0.034 | 0.002 / 0.017 | within 1 | yes |
| `slope_headroom` | source margin, nominal / 3 sigma (mV) | tt | 240.0 / 193.4 | 236.4 / 197.9 | 208.3 / 174.7 | above 0 | yes |
| `slope_headroom` | source margin, nominal / 3 sigma (mV) | ss_cold | 156.1 / 111.6 | 148.6 / 111.3 | 126.1 / 92.8 | above 0 | yes |
| `slope_headroom` | source margin, nominal / 3 sigma (mV) | ff_hot | 321.2 / 273.0 | 324.0 / 284.6 | 292.5 / 259.9 | above 0 | yes |
| `slope_headroom` | cascode margin, nominal / 3 sigma (mV) | tt | 153.2 / 182.2 | 100.0 / 121.2 | 77.0 / 93.7 | above 0 | yes |
| `slope_headroom` | cascode margin, nominal / 3 sigma (mV) | ss_cold | 232.1 / 259.0 | 195.9 / 215.8 | 180.6 / 196.8 | above 0 | yes |
| `slope_headroom` | cascode margin, nominal / 3 sigma (mV) | ff_hot | 86.6 / 117.8 | 13.6 / 36.8 | -17.4 / -0.6 | above 0 | no |
| `slope_headroom` | ramp current, nominal (uA) | tt | 666 | 862 | 1029 | diagnostic | - |
| `slope_headroom` | ramp current, nominal (uA) | ss_cold | 607 | 766 | 922 | diagnostic | - |
| `slope_headroom` | ramp current, nominal (uA) | ff_hot | 678 | 881 | 1122 | diagnostic | - |
| `slope_kick` | early / late shift (ps) | tt | 0.002 / 0.026 | not run | not run | within 0.1 LSB (0.26 ps) | yes |
| `slope_kick` | early / late shift (ps) | ss_cold | -0.002 / -0.041 | -0.004 / -0.028 | 0.001 / -0.020 | within 0.1 LSB (0.37 ps) | yes |
| `slope_kick` | early / late shift (ps) | ff_hot | -0.014 / 0.301 | -0.020 / 0.149 | -0.021 / 0.084 | within 0.1 LSB (0.21 ps) | no, marginal (see below) |
| `slope_history` | ramp a / b shift (ps) | ss_cold | -0.031 / -0.029 | -0.024 / -0.021 | -0.020 / -0.018 | within 0.25 LSB (0.92 ps) | yes |
| `slope_history` | ramp a / b shift (ps) | ff_hot | 0.033 / 0.049 | 0.043 / 0.057 | 0.049 / 0.060 | within 0.25 LSB (0.53 ps) | yes |
| `slope_match`, seed 4 | a-to-b offset (ps) | tt | 4.03 | 3.69 | 3.55 | diagnostic, one seed | - |
| `slope_match`, seed 4 | a-to-b offset (ps) | ss_cold | 7.25 | 7.02 | 6.79 | diagnostic, one seed | - |
| `slope_match`, seed 4 | a-to-b offset (ps) | ff_hot | 2.72 | 2.53 | 2.38 | diagnostic, one seed | - |

The a-to-b offset of seed 4 barely follows the bias. At ss_cold it reads 7.0 ps against
3.7 ps at tt, and 4.3 ps of it is the offset of the two stand-in driver chains, which the
redesigned tap path should check at ss_cold as well as at tt.

## What breaks

### Cascode in triode at ff_hot with 1.2 times the bias

`slope_headroom` at ff_hot with 24 uA puts the finger cascode 17.4 mV into triode at the
cells' threshold (0.45 of the supply). The bench's intent is that every stack device stays
above its saturation voltage. Its shifted draw lowers the cascode diodes' threshold, which
helps the cascode (0.6 mV into triode), so the nominal figure is the worse one, and a draw
the other way would take the cascode further into triode.

The cascode gate line comes from two long, weak diodes (0.42/10 um) fed by pfet copies of
the pin current. Their gate voltage rises steeply with current and is highest at ff_hot.
During the ramp the cascode line sits at 1.550, 1.649 and 1.699 V for 0.8, 1.0 and 1.2
times the bias, while the output is held at 0.891 V. The margin at nominal bias is only
13.6 mV at ff_hot, so 20 % more current closes it. The ramp current rises by 27 % (881 to
1122 uA) for the 20 % more bias.

The timing figures do not show it yet. `core_interp` at ff_hot with 24 uA read a DNL of
0.070 LSB (0.092 LSB at 20 uA) and `core_range` a fine rise ratio of 9.14, but at that
corner the stack has no margin left for mismatch or for a supply step.

The fix proposed is to shorten the two cascode diodes in `mirror` from l=10 to l=8. Copies
of `slope_headroom` with that mirror and nothing else changed gave these margins (nominal
/ 3 sigma draw, mV):

| Diode length | Corner, bias | Source margin | Cascode margin |
|---|---|---|---|
| l=10 | ss_cold, 0.8 x | 156.1 / 111.6 | 232.1 / 259.0 |
| l=10 | ss_cold, 1.0 x | 148.6 / 111.3 | 195.9 / 215.8 |
| l=10 | ss_cold, 1.2 x | 126.1 / 92.8 | 180.6 / 196.8 |
| l=10 | ff_low, 1.0 x | 145.7 / 115.3 | 38.3 / 51.2 |
| l=10 | ff_hot, 1.0 x | 324.0 / 284.6 | 13.6 / 36.8 |
| l=10 | ff_hot, 1.2 x | 292.5 / 259.9 | -17.4 / -0.6 |
| l=10 | tt, 1.2 x | 208.3 / 174.7 | 77.0 / 93.7 |
| l=9 | ss_cold, 0.8 x | 127.9 / 81.5 | 260.0 / 288.4 |
| l=9 | ss_cold, 1.0 x | 127.0 / 86.7 | 217.2 / 239.9 |
| l=9 | ss_cold, 1.2 x | 108.6 / 73.1 | 197.7 / 215.8 |
| l=9 | ff_low, 1.0 x | 130.4 / 98.7 | 54.5 / 68.6 |
| l=9 | ff_hot, 1.0 x | 289.4 / 245.5 | 51.7 / 79.0 |
| l=9 | ff_hot, 1.2 x | 269.2 / 233.1 | 9.6 / 29.5 |
| l=9 | tt, 1.2 x | 186.7 / 150.8 | 99.2 / 118.0 |
| l=8 | ss_cold, 0.8 x | 95.9 / 48.1 | 291.2 / 320.3 |
| l=8 | ss_cold, 1.0 x | 99.5 / 55.8 | 243.9 / 269.5 |
| l=8 | ss_cold, 1.2 x | 86.4 / 48.0 | 219.0 / 239.6 |
| l=8 | ff_low, 1.0 x | 111.1 / 77.7 | 74.7 / 90.5 |
| l=8 | ff_hot, 1.0 x | 243.6 / 196.5 | 100.5 / 130.6 |
| l=8 | ff_hot, 1.2 x | 236.2 / 195.9 | 45.8 / 69.5 |
| l=8 | tt, 1.2 x | 158.9 / 120.0 | 127.5 / 149.2 |

With l=8 the least margin in these runs is 48 mV (the source at ss_cold with the shifted
draw, at 0.8 and at 1.2 times the bias) against -17.4 mV with l=10. The note on the
cascode bias records 56 mV for the source at ss_cold with l=8 diodes, as found here. The
shorter diodes also move the ramp current (908 against 881 uA at ff_hot), so the core and
slope benches and the `interp` and `function` rows must run again on the changed mirror. A
cascode bias that tracks the source's saturation voltage (a replica of the finger's source
and cascode stacked in the diode branch) would remove the dependence on one diode length,
at the cost of a new branch.

### Late ramp moved by the early one at ff_hot with 0.8 times the bias (marginal)

`slope_kick` at ff_hot with 16 uA moves the late ramp's mid-rail crossing by 0.301 ps when
the early edge is present, against 0.149 ps at 20 uA and 0.084 ps at 24 uA (the bench as
written, at a 5 ps maximum step). The note on the line kick allows 0.1 LSB, which is 0.21
ps at ff_hot. The bench's step does not resolve this figure, so copies were run with a
smaller maximum step:

| Maximum step | Late shift at 16 uA (ps) | Late shift at 20 uA (ps) |
|---|---|---|
| 5 ps | 0.301 | 0.149 |
| 2.5 ps | 0.224 | 0.098 |
| 1.25 ps | 0.219 | not run |

At 16 uA the shift settles at 0.22 ps, which is 0.10 LSB and just over the allowance, and
about twice the shift at 20 uA on the same step. The early shift stays within 0.02 ps, and
ss_cold and tt stay within 0.05 ps at every bias that was run. Note that the 0.149 ps at
ff_hot in the note on the line kick is a 5 ps figure and reads 0.098 ps at 2.5 ps, so the
late shift of `slope_kick` must be read at a maximum step of 2.5 ps or less (at 16 uA, 2.5
ps and 1.25 ps agree within 0.005 ps).

The cause was not isolated. The note on the line kick names the likely path: the switching
charge of the early slope control's line gates reaches the shared reference node, and the
late line takes a share of it before its own gates open a coarse step later. A lower bias
lengthens the ramp (304 against 254 ps from input to mid-rail) and lowers the overdrive of
the sources, so the same disturbance of the late line moves its edge further. A run that
saves both lines and the shared node at ff_hot with 16 uA would confirm it.

The fix proposed is to cut the disturbance at the shared node rather than its effect.
Either raise the shared reference capacitor (`XCiref`, about 1.7 pF) so that the gates'
charge moves the node less, or balance the charge of each line gate's nfet and pfet (both
are 0.42/0.15 um and run at different overdrives with the line near 1 V, so their channel
charges need not cancel). Either change must be checked with `slope_kick` at ff_hot at 0.8
times the bias and with `interp` at every corner, because the late shift feeds the step
into the next interval.

## Changes after the crossings

The cascode diodes of `mirror` are now 0.42/8 um. `slope_headroom` on the tree with that
mirror and the original fingers read a cascode margin of 45.8 mV (69.6 mV with the
shifted draw) at ff_hot with 1.2 times the bias, and a source margin of 99.5 mV (55.8 mV)
at ss_cold, as in the diode table. With the fingers of twice the current that followed
(10.4/0.7 um sources, note on the ramp speed) they read 57.6 mV (81.3 mV) and 96.9 mV
(54.8 mV).

A shared reference capacitor of twice the area (`XCiref` at 20/20 um) was tried against
the late shift at ff_hot with 0.8 times the bias. `slope_kick` at a 2.5 ps step read a
late shift of 0.227 ps, against 0.225 ps with the present capacitor, so the shift does not
come through the shared node and the change was not taken. With the fingers of twice the
current the same case reads 0.035 ps, well within the 0.21 ps allowance, and the early
shift -0.012 ps.

The crossings were not run again on the redesigned tap path or on the extracted core.

## Runs

| Runs | Corners | Settings |
|---|---|---|
| `line_steps`, `coarse_path`, `core_interp`, `core_range`, `core_nobias`, `slope_headroom`, `slope_kick`, `slope_history`, `slope_match`, `decoder_cosim`, `decoder` | ff_low, ff_hot | as written, and `slope_match` also at seed 4 |
| copies of `core_interp`, `core_range`, `slope_kick` and `slope_history` with `.param step=45.5p` | ff_low | |
| `line_steps` | tt, ss_cold | as written |
| `core_interp`, `core_range`, `slope_headroom`, `slope_match` at seed 4 | tt, ss_cold | as written |
| `slope_kick`, `slope_history` | ss_cold | as written |
| copies of `core_interp`, `core_range`, `slope_headroom`, `slope_kick`, `slope_history` and `slope_match` (seed 4) with `Ibias 0 ibias 16u` and `24u` | see the bias table | |
| `line_steps`, `slope_headroom` | ss, 1.62 V, -40 C with passives low and high, and ff, 1.98 V, 85 C with passives high | a copy of `tools/simulate` that writes the sign-off header's model lines |
| `slope_headroom` with the cascode diodes at l=8 and at l=9 | see the diode table | a copy of `circuit/mirror.spice` |
| copies of `slope_kick` with a maximum step of 2.5 ps (16 and 20 uA) and 1.25 ps (16 uA) | ff_hot | |
| `decoder` by `signoff sim ... --corner ss_cold -j 1` | ss_cold (passives high) | to read the header; it settled in 2.760 ns with no error |
| `slope_headroom` with 24 uA, and as written | ff_hot, and ss_cold | on the trees with l=8 diodes, with the original fingers and with each redesign of the fingers |
| copies of `slope_kick` with 16 uA and a 2.5 ps maximum step | ff_hot | with `XCiref` at 20/20 um, and with each redesign of the fingers |

## Runs not made

- `core_interp` at 0.8 and 1.2 times the bias at tt, `slope_kick` at tt at 1.0 and 1.2
  times, and `slope_history` at tt at every bias were left out for time. tt lies between
  the two corners that were run at both bias levels.
- `coarse_path`, `core_nobias`, `decoder` and `decoder_cosim` ran at `ff_low` and ff_hot
  only, because ff_hot is the nearest locked corner to `ff_low`.
- `slope_match` without a seed ran at `ff_low` and ff_hot only. Its offset is then 0 by
  symmetry, so seed 4 stands in for it everywhere else.
- The benches other than `line_steps` and `slope_headroom` were not run at the swapped
  passive corners, because the swap changes no model.
- The project's own benches (`history`, `interp`, `function`) were not run at any
  crossing.
- The benches other than `slope_headroom` and `slope_kick` were not run again on the
  changed mirror and fingers at any crossing.
