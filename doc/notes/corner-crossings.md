# Corner crossings

## Design

The locked corners pair each transistor corner with one supply, one temperature and one
passive corner: tt at 1.8 V and 25 C, ss_cold (ss, 1.62 V, -40 C, passives high) and
ff_hot (ff, 1.98 V, 85 C, passives low). Several of Sumskew's figures depend on more than
the speed of the transistors, so a pairing that the corners leave out can break a block
that every corner passes. The block benches are run at three such crossings.

- Fast transistors at the lowest supply (ff, 1.62 V, 85 C, named `ff_low` in
  `tools/simulate`). The line then steps between the corners' steps, while the slope
  controls' stacks have the least supply and the lowest thresholds at once.
- The passive corners swapped against the transistor ones (ss, 1.62 V, -40 C with passives
  low, and ff, 1.98 V, 85 C with passives high).
- `ibias` at 0.8 and 1.2 times its nominal 20 uA. The pin current sets the ramp current of
  both slope controls, so it moves the rise ratio, the headroom of the mirror and finger
  stacks, and the time over which mismatch acts.

Each figure is compared with the same bench at the nearest locked corner, run from the same
tree on the same day. The limit is the specification's row where a block figure maps onto
one, and otherwise the intent that the bench or its design note states. A dash in the last
column marks a diagnostic with no limit.

## How the runs were made

Every run below was made on 2026-12-22 from commit aa606eb, one ngspice thread a run and
no seed unless a seed is named.

- `core_interp` ran from the capacitance-only extraction of the drawn core, as the
  `core_dnl` row does. It ran by `signoff sim CONFIG BENCH --corner C --samples 0 -j 1` on
  a scratch copy of `signoff/sumskew_core.toml` that adds the corners `ff_low` (ff, 1.62 V,
  85 C, passives low), `ss_cold_swap` (ss, 1.62 V, -40 C, passives low) and `ff_hot_swap`
  (ff, 1.98 V, 85 C, passives high), and benches for copies of the deck with another step
  or bias. `core_range` ran the same way at `ff_low` and ff_hot. The tables mark these
  runs as extracted.
- Every other bench ran on the schematic by `tools/simulate DECK CORNER [SEED]`, as
  written or from a copy that changes the one line named. `core_nobias`, `slope_kick`,
  `slope_history` and `slope_match` probe nets inside the core's subcircuits (such as
  `xcore.xslope_a.line`), which the flat extraction renames, so their core is the
  schematic. `core_range` ran on the schematic at every corner, and at `ff_low` and
  ff_hot also on the extraction.
- The core and slope benches pick their coarse step from the supply
  (`vdd < 1.7 ? slow : fast`), so at 1.62 V they assume the slow step (65 ps in the core
  benches, 59 ps in the slope benches). At `ff_low` the line steps 47.1 ps, so
  `core_interp`, `core_range`, `slope_kick` and `slope_history` ran there from copies with
  `.param step=47.1p`. `core_nobias` uses the step only to space its two edges and ran as
  written.
- `slope_kick` ran at every corner from a copy with a maximum step of 2.5 ps in place of
  5 ps, because its late shift is not resolved at 5 ps (see History).
- The swapped passive corners of the schematic benches ran from a copy of
  `tools/simulate` that writes the sign-off header's model lines with the passive corner
  named, in place of the kit's `.lib` section, which takes typical passives.

The LSB is the line step over 16: 2.19 ps at ff_hot (35.0 ps), 2.94 ps at `ff_low`
(47.1 ps) and 3.80 ps at ss_cold (60.8 ps), all from `line_steps` on this tree.

| Runs | Command | Corners | Core |
|---|---|---|---|
| `line_steps`, `coarse_path`, `tap_offset`, `core_nobias`, `slope_headroom`, `slope_match` (seed 4), `decoder`, `decoder_cosim`, as written | `tools/simulate` | ff_low, ff_hot | schematic |
| copies of `core_range`, `slope_kick` and `slope_history` with `.param step=47.1p` | `tools/simulate` | ff_low | schematic |
| `core_range` and `slope_history` as written, `slope_kick` at 2.5 ps | `tools/simulate` | tt (`core_range` only), ss_cold, ff_hot | schematic |
| `line_steps` and `slope_headroom` as written | `tools/simulate` | tt (`slope_headroom` only), ss_cold | schematic |
| `tap_offset` at seed 2 | `tools/simulate` | tt, ss_cold, ff_low, ff_hot | schematic |
| `slope_match` at seed 4 | `tools/simulate` | tt, ss_cold | schematic |
| copies of `core_range`, `slope_headroom`, `slope_kick` (2.5 ps), `slope_history` and `slope_match` (seed 4) with `Ibias 0 ibias 16u` and `24u` | `tools/simulate` | tt (not `slope_kick` or `slope_history`), ss_cold, ff_hot | schematic |
| `line_steps`, `slope_headroom` with passives low and high | copy of `tools/simulate` | ss, 1.62 V, -40 C and ff, 1.98 V, 85 C | schematic |
| `core_dnl` (`core_interp`) | `signoff sim` | tt, ss_cold, ff_hot, ss_cold_swap, ff_hot_swap | extracted |
| `core_interp` with `.param step=47.1p`, `core_range` with the same step | `signoff sim` | ff_low | extracted |
| `core_range` as written | `signoff sim` | ff_hot | extracted |
| copies of `core_interp` with 16 uA and 24 uA | `signoff sim` | tt, ss_cold, ff_hot | extracted |

## Fast transistors at low supply

| Bench | Figure | ff_low | ff_hot | Limit or intent | Pass |
|---|---|---|---|---|---|
| `line_steps` | largest element step (ps) | 47.26 | 35.11 | at most 70 | yes |
| `line_steps` | first step against the mean (LSB) | 0.028 | 0.024 | within 0.1 | yes |
| `coarse_path` | largest fine tap step (ps) | 47.25 | 35.10 | at most 70 | yes |
| `coarse_path` | span ratio, t16 - t0 wide over fine | 2.0040 | 2.0043 | 1.92 to 2.08 | yes |
| `coarse_path` | route offset, fine (ps) | 0.118 | 0.052 | diagnostic | - |
| `coarse_path` | t16 wide, from the reference (ps) | 2412 | 1785 | diagnostic | - |
| `coarse_path` | slowest chain output edge (ps) | 96.4 | 78.3 | diagnostic | - |
| `tap_offset` | odd-tap offset / endpoint INL, `total` (ps / LSB) | 0.134 / 0.090 | 0.063 / 0.095 | diagnostic | - |
| `tap_offset`, seed 2 | odd-tap offset / endpoint INL, `total` (ps / LSB) | -2.80 / 3.14 | -1.54 / 2.24 | diagnostic, one seed | - |
| `core_interp`, extracted | DNL (LSB) | 0.055 | 0.102 | at most 0.5 | yes |
| `core_interp`, extracted | rise ratio | 6.94 | 11.20 | at least 1.6 | yes |
| `core_interp`, extracted | early input at the late input's threshold (V) | 0.584 to 0.601 | 0.809 to 0.828 | diagnostic | - |
| `core_range` | rise ratio, fine / wide | 4.04 / 5.29 | 6.52 / 7.31 | at least 1.6 | yes |
| `core_range` | first edge after a range change, fine / wide (LSB) | 0.050 / 0.009 | -0.001 / 0.001 | within 1 | yes |
| `core_range`, extracted | rise ratio, fine / wide | 6.95 / 8.00 | 11.19 / 11.70 | at least 1.6 | yes |
| `core_range`, extracted | first edge after a range change, fine / wide (LSB) | 0.039 / -0.006 | -0.035 / -0.039 | within 1 | yes |
| `core_nobias` | highest `out` (mV) | 1.20 | 1.49 | stays low | yes |
| `core_nobias` | lowest slope output (V) | 1.613 | 1.970 | rests at `vdd` | - |
| `slope_headroom` | source margin, nominal / 3 sigma (mV) | 121.8 / 89.5 | 253.5 / 207.5 | above 0 | yes |
| `slope_headroom` | cascode margin, nominal / 3 sigma (mV) | 82.8 / 98.7 | 109.7 / 139.7 | above 0 | yes |
| `slope_kick` | early / late shift (ps) | -0.017 / -0.033 | -0.010 / 0.012 | within 0.1 LSB (0.29 and 0.22 ps) | yes |
| `slope_history` | ramp a / b shift (ps) | 0.014 / 0.012 | 0.039 / 0.032 | within 0.25 LSB (0.74 and 0.55 ps) | yes |
| `slope_history` | output shift (ps) | -1.60 | -0.71 | diagnostic, enables held | - |
| `slope_match`, seed 4 | a-to-b offset / of it the stand-in chains (ps) | 3.22 / 2.05 | 2.12 / 1.27 | diagnostic, one seed | - |
| `decoder` | slowest output settled (ns) | 1.587 | 1.224 | at most 3.0 | yes |
| `decoder` | outputs at a wrong level | 0 | 0 | 0 | yes |
| `decoder_cosim` | levels that differ from Icarus | 0 | 0 | 0 | yes |

Nothing breaks at `ff_low`. The rise ratios are lower than at ff_hot because the step is
longer, and stay well above 1.6 (ss_cold reads 2.36 in `core_range`). The cascode margin of
`slope_headroom` is the one limited figure that is lower at `ff_low` than at either locked
corner (82.8 mV against 109.7 mV at ff_hot and 245.2 mV at ss_cold), and it keeps
98.7 mV with the shifted draw. Note that the core benches
assume a 30 ps step at ff_hot where the line now steps 35.0 ps, so their ff_hot rise ratios
read high by 35 to 30. Corrected, `core_interp` reads 9.6 and `core_range` 5.6 on the
schematic and 9.6 on the extraction, which still pass.

The extracted core ramps more slowly than the schematic one (a fine rise ratio of 11.19
against 6.52 in `core_range` at ff_hot), because each slope output carries about 104 fF of
wiring (note on the slope output load). The benches that keep the schematic core therefore
see faster ramps than the macro does.

Seed 2 is the seed whose tap path alone was worst in the note on the tap path offset. On
this tree it reads an endpoint INL of 3.37 LSB at tt and 5.57 LSB at ss_cold (`tap_offset`,
seed 2, schematic), so `ff_low` lies between ff_hot and tt. The specification's 2.5 LSB row
(`tap_inl`) judges the whole path with mismatch samples at tt only, and stands on the
pending list.

The output shift of `slope_history` is 0.54 LSB at `ff_low`, against 0.33 LSB at ff_hot
and 0.76 LSB at ss_cold (-2.89 ps). That bench holds the pair enables at code 8 through
the wide period, which the decoder never does, and the project's `history` bench, which
the 0.25 LSB row judges, was not run at `ff_low`.

## Swapped passive corners

For the sky130 kit the sign-off header applies a passive corner by including the kit's
`parameters_res_*` and `parameters_cap_*` files and its `rescap/res_*__cap_*` files (with
the `__lin` part) beside the transistor corner. These set the kit resistors, the MIM and
vertical-plate capacitor models, the drift resistance of the high-voltage transistors and
the gain of the bipolar transistors. No model of nfet_01v8, pfet_01v8, pfet_01v8_hvt or
special_nfet_01v8 reads any of their parameters, and the circuit files still hold only
nfet_01v8, pfet_01v8 and plain capacitors.

The extraction of the drawn core does not follow the passive corner either. The cell
netlists that `signoff sim` wrote at ss_cold and `ss_cold_swap`, and at ff_hot and
`ff_hot_swap`, are identical, so the core's wiring keeps one capacitance at every corner.
The run logs of each pair below agree in every printed digit (10 significant digits), apart
from the title, the date and ngspice's progress lines.

| Bench | Transistor corner | Passive corners compared | Figures in all of them |
|---|---|---|---|
| `line_steps` | ss, 1.62 V, -40 C | low, high, and the kit's typical (ss_cold in `tools/simulate`) | mean step 60.82 ps, first step 0.036 LSB |
| `line_steps` | ff, 1.98 V, 85 C | low, high, and typical (ff_hot in `tools/simulate`) | mean step 35.01 ps, first step 0.024 LSB |
| `slope_headroom` | ss, 1.62 V, -40 C | low, high, and typical | source margin 96.9 / 54.8 mV, cascode margin 245.2 / 270.6 mV (nominal / 3 sigma) |
| `slope_headroom` | ff, 1.98 V, 85 C | low, high, and typical | source margin 253.5 / 207.5 mV, cascode margin 109.7 / 139.7 mV |
| `core_interp`, extracted | ss, 1.62 V, -40 C | low (`ss_cold_swap`) and high (ss_cold) | DNL 0.059 LSB, rise ratio 4.51 |
| `core_interp`, extracted | ff, 1.98 V, 85 C | high (`ff_hot_swap`) and low (ff_hot) | DNL 0.102 LSB, rise ratio 11.20 |

The swap changes no model that the design uses and no extracted capacitor, so the other
benches were not run at the swapped corners. Note that neither the estimated wire loads of
the schematic nor the extracted wiring of the core moves with the passive corner. If the
spread of the wiring must be covered, it has to come from a scale factor on those
capacitors.

## Bias current

`ibias` was set to 16 uA and 24 uA in copies of the decks that feed the mirror. The
columns give the figure at 0.8, 1.0 and 1.2 times the nominal current, and the pass column
judges the two crossings. `slope_match` runs at seed 4 (the `_mm` sections), the worst of
the ten seeds in the note on the mirror mismatch. `core_nobias` is the case with no bias
current and ran only at `ff_low` and ff_hot.

| Bench | Figure | Corner | 0.8 x | 1.0 x | 1.2 x | Limit or intent | Pass |
|---|---|---|---|---|---|---|---|
| `core_interp`, extracted | DNL (LSB) | tt | 0.065 | 0.066 | 0.069 | at most 0.5 | yes |
| `core_interp`, extracted | DNL (LSB) | ss_cold | 0.058 | 0.059 | 0.068 | at most 0.5 | yes |
| `core_interp`, extracted | DNL (LSB) | ff_hot | 0.124 | 0.102 | 0.081 | at most 0.5 | yes |
| `core_interp`, extracted | rise ratio | tt | 8.89 | 7.59 | 6.75 | at least 1.6 | yes |
| `core_interp`, extracted | rise ratio | ss_cold | 5.09 | 4.51 | 4.24 | at least 1.6 | yes |
| `core_interp`, extracted | rise ratio | ff_hot | 13.26 | 11.20 | 9.85 | at least 1.6 | yes |
| `core_range` | rise ratio, fine / wide | tt | 4.97 / 5.43 | 4.30 / 4.89 | 3.84 / 4.73 | at least 1.6 | yes |
| `core_range` | rise ratio, fine / wide | ss_cold | 2.68 / 2.88 | 2.36 / 2.61 | 2.16 / 2.51 | at least 1.6 | yes |
| `core_range` | rise ratio, fine / wide | ff_hot | 7.60 / 8.18 | 6.52 / 7.31 | 5.80 / 7.03 | at least 1.6 | yes |
| `core_range` | first edge after a range change, fine / wide (LSB) | tt | -0.034 / 0.002 | 0.040 / 0.016 | -0.055 / 0.006 | within 1 | yes |
| `core_range` | first edge after a range change, fine / wide (LSB) | ss_cold | 0.055 / -0.011 | 0.034 / 0.018 | -0.050 / -0.016 | within 1 | yes |
| `core_range` | first edge after a range change, fine / wide (LSB) | ff_hot | 0.003 / -0.016 | -0.001 / 0.001 | 0.000 / -0.002 | within 1 | yes |
| `slope_headroom` | source margin, nominal / 3 sigma (mV) | tt | 165.8 / 118.4 | 176.1 / 132.2 | 163.9 / 126.4 | above 0 | yes |
| `slope_headroom` | source margin, nominal / 3 sigma (mV) | ss_cold | 93.4 / 47.2 | 96.9 / 54.8 | 84.0 / 47.3 | above 0 | yes |
| `slope_headroom` | source margin, nominal / 3 sigma (mV) | ff_hot | 236.0 / 187.4 | 253.5 / 207.5 | 247.5 / 208.3 | above 0 | yes |
| `slope_headroom` | cascode margin, nominal / 3 sigma (mV) | tt | 235.6 / 266.1 | 171.2 / 198.8 | 134.5 / 156.1 | above 0 | yes |
| `slope_headroom` | cascode margin, nominal / 3 sigma (mV) | ss_cold | 291.4 / 320.4 | 245.2 / 270.6 | 221.1 / 241.5 | above 0 | yes |
| `slope_headroom` | cascode margin, nominal / 3 sigma (mV) | ff_hot | 191.2 / 223.0 | 109.7 / 139.7 | 57.6 / 81.3 | above 0 | yes |
| `slope_headroom` | ramp current, nominal (uA) | tt | 1366 | 1764 | 2153 | diagnostic | - |
| `slope_headroom` | ramp current, nominal (uA) | ss_cold | 1361 | 1710 | 2085 | diagnostic | - |
| `slope_headroom` | ramp current, nominal (uA) | ff_hot | 1371 | 1773 | 2148 | diagnostic | - |
| `slope_kick`, 2.5 ps step | early / late shift (ps) | ss_cold | -0.002 / -0.028 | -0.001 / -0.022 | -0.001 / -0.018 | within 0.1 LSB (0.38 ps) | yes |
| `slope_kick`, 2.5 ps step | early / late shift (ps) | ff_hot | -0.012 / 0.035 | -0.010 / 0.012 | -0.004 / 0.002 | within 0.1 LSB (0.22 ps) | yes |
| `slope_history` | ramp a / b shift (ps) | ss_cold | -0.022 / -0.018 | -0.015 / -0.010 | -0.011 / -0.010 | within 0.25 LSB (0.95 ps) | yes |
| `slope_history` | ramp a / b shift (ps) | ff_hot | 0.040 / 0.050 | 0.039 / 0.032 | 0.036 / 0.062 | within 0.25 LSB (0.55 ps) | yes |
| `slope_match`, seed 4 | a-to-b offset (ps) | tt | 3.37 | 3.15 | 3.08 | diagnostic, one seed | - |
| `slope_match`, seed 4 | a-to-b offset (ps) | ss_cold | 6.42 | 6.36 | 6.25 | diagnostic, one seed | - |
| `slope_match`, seed 4 | a-to-b offset (ps) | ff_hot | 2.15 | 2.12 | 2.01 | diagnostic, one seed | - |

Nothing breaks with the bias current. The least stack margin is 47.2 mV (the source at
ss_cold with 0.8 times the bias and the shifted draw), against -17.4 mV for the cascode on
5a64d24 (see History). At ff_hot with 1.2 times the bias the cascode margin is 57.6 mV,
and with 0.8 times the bias the late shift of `slope_kick` is 0.035 ps. The DNL of the
extracted core moves by at most 0.022 LSB with the bias, and the rise ratio stays above
2.1 in every case.

The a-to-b offset of seed 4 barely follows the bias. At ss_cold it reads 6.4 ps against
3.2 ps at tt, and 4.4 ps of it is the offset of the two stand-in driver chains
(`chain_offset_ps`), which are not the macro's chains.

## History

The crossings were first run on the schematic of commit 5a64d24, before the tap select,
mux, chains, reference buffers, decoupling and interpolator dummies were redesigned and
before the core was drawn. Nothing broke at `ff_low` or at the swapped passive corners.
Two cases broke with the bias current, and both were mended at block level.

| Finding on 5a64d24 | Mend | Figure on aa606eb |
|---|---|---|
| Finger cascode 17.4 mV into triode at ff_hot with 1.2 times the bias (`slope_headroom`), because the cascode diodes of `mirror` (0.42/10 um) raise the cascode line steeply with current | cascode diodes at 0.42/8 um | cascode margin 57.6 / 81.3 mV (nominal / 3 sigma) |
| Late ramp moved 0.22 ps by the early one at ff_hot with 0.8 times the bias (`slope_kick` at a 2.5 ps maximum step), against 0.21 ps for 0.1 LSB | fingers of twice the current (10.4/0.7 um sources, note on the ramp speed) | late shift 0.035 ps |

Two results of that work still apply. The late shift of `slope_kick` must be read at a
maximum step of 2.5 ps or less, because at 5 ps it read 0.301 ps where 2.5 ps and 1.25 ps
agreed on 0.22 ps. A shared reference capacitor of twice the area (`XCiref` at 20/20 um)
left the late shift at 0.227 ps, so the shift does not come through the shared node, and
that change was not taken.

## Runs not made

- `core_interp` and, at `ff_low` and ff_hot, `core_range` are the only benches that ran
  on the extracted core. `core_range` at the bias crossings ran on the schematic.
- `slope_kick` and `slope_history` were not run at tt at any bias. tt lies between the two
  corners that ran at all three bias levels.
- `coarse_path`, `core_nobias`, `decoder`, `decoder_cosim` and `tap_offset` without a seed
  ran at `ff_low` and ff_hot only, and `tap_offset` at seed 2 also at tt and ss_cold.
- `slope_match` without a seed was not run. Its offset is 0 by symmetry, so seed 4 stands
  in for it.
- Benches other than `line_steps`, `slope_headroom` and `core_interp` were not run at the
  swapped passive corners, because the swap changes no model and no extracted capacitor.
- The crossings were not combined (for example `ff_low` with 1.2 times the bias).
- The project's own benches (`function`, `interp`, `history`, `tap_inl`) were not run at
  any crossing.

## What breaks

Nothing breaks at any of the three crossings on aa606eb. Every figure with a limit passes
at `ff_low`, at both swapped passive corners and at 0.8 and 1.2 times the bias current,
and both cases that broke on 5a64d24 now pass (see History).
