# Tap path mismatch at ss_cold

## Symptom

At ss_cold the 256-code INL missed 3 LSB in about half of the mismatch samples. The model's
`model_inl` read 3.46 LSB at sample 1 in the CI run of 1121d6f, and over 20 samples at
ss_cold (`signoff sim signoff/sumskew.toml model --corner ss_cold --samples 20` at 9fa4984)
it read 1.86 to 4.71 LSB, mean 3.00, with 10 samples over 3 LSB. The row had met on
db9c711 only by the draw of its three seeds (note on the mux select drive). `tap_inl` at
tt read 1.18 to 2.54 LSB against 2.5, and `macro_inl` 3.38 LSB at tt sample 2.

## What the benches missed

`tap_inl` runs at tt alone, and no bench ran the whole macro with mismatch at ss_cold,
where the LSB is smallest against the mismatch (3.8 ps against 2.9 ps at tt). `macro_inl`
now runs its two fixed-seed samples at tt and ss_cold.

## Cause

Two splits were run at ss_cold, both on the circuits of 9fa4984.

The block bench `benches/blocks/tap_offset.sp` (`tools/simulate ... ss_cold SEED`, seeds 1
to 8, ideal supply) splits the tap path by stage. The table gives the rms over the seeds
of each stage's per-tap scatter and of its odd-tap offset (ps).

| Figure | line | buffer | select | isolate | pass | restore | chain | total |
|---|---|---|---|---|---|---|---|---|
| Per-tap scatter | 1.58 | 1.28 | 0.80 | 1.56 | 2.48 | 0.26 | 0.15 | 3.97 |
| Odd-tap offset | 0.51 | 0.69 | 0.42 | 0.84 | 1.62 | 1.75 | 0.83 to 0.31 a stage | 2.45 |

The tap path alone read 3.03 to 4.12 LSB of endpoint INL. The pass stage and the isolating
inverter, which drive the loaded bus through the pass gate, set most of the scatter. At
ss_cold the pass gate's overdrive is small, so its threshold moves the bus edge by more
than at tt, where the line and tap buffer had set as much.

The 20 samples of the `model` bench were split by part. Each part of a sample's
parameters (element delays; tap buffer and select, from the line run; mux, from the mux
run; route, the chains and core; weights) was put alone on the nominal parameters and the
model run again in Icarus. The mean over the samples of the INL with that part alone was
1.21 LSB for the line, 1.37 for the tap buffer and select, 2.20 for the mux (0.81 of it
from the mux's offset between routes) and 0.79 for the route, against 0.40 on nominal
parameters. The route offset of the chains and core had 2.7 ps sigma.

## Attempts

Each attempt gives the spread of the model's INL over the same 20 samples at ss_cold
(`signoff sim signoff/sumskew.toml model --corner ss_cold --samples 20`) and the `tap_inl`
row at tt (`signoff sim ... tap_inl --corner tt --samples 10`), all run on 2026-12-23 in
worktrees of 9fa4984 with the changes named. Attempt 3 is commit 1c1cbd3.

| Attempt | Change | Model INL at ss_cold, 20 samples (LSB) | `tap_inl` at tt, 10 samples (LSB) |
|---|---|---|---|
| before | | 1.86 to 4.71, mean 3.00, 10 over 3 | 1.18 to 2.54 (CI run of 1121d6f) |
| 1 | isolating inverter, pass gate and restoring stage at four times their area, select gate nfet four times, tap buffer nfet twice, pass gate holders twice | 1.20 to 3.33, mean 2.03, 2 over 3 | 1.30 to 2.55, 1 over 2.5 |
| 2 | attempt 1 with the decoupling capacitor at 38 pF | 1.27 to 2.70, mean 1.89, none over 3 | 0.88 to 2.65, 1 over 2.5 |
| 3 | attempt 2 with each chain stage at twice its width, and the bus wire at 19 fF | 1.20 to 2.39, mean 1.85, none over 3, in the 14 samples that ran (six were stopped to free memory) | 1.01 to 2.49, none over 2.5 |

Attempt 1 cut the tap path's per-tap scatter at ss_cold from 3.95 to 2.71 ps rms and the
mux stages' from 2.46 to 0.99 ps (`tap_offset`, seeds 1 to 4), and the tap path alone
from 3.03 to 3.67 LSB to 1.63 to 2.61 LSB. Its first model run read 3.03 to 7.10 LSB,
because the mux run drove each tap from a kit buffer of one unit strength, which the
wider isolating inverter slowed, and whose own mismatch then moved each tap's edge. For
the attempts the mux run drove each tap through a tap cell like those of the tap select,
from a kit buffer standing in for the line node, and the figures above are from that run.
The spread before was not run again with that mux run.

Attempt 1 also raised the nominal errors. `tap_inl` on nominal devices read 1.81 LSB
against 0.68 before (`signoff sim ... tap_inl --corner tt --samples 0`), and the mean of its
ten samples had a bump of +1.6 LSB at tap 11. The line run of the model at ss_cold with the
package showed element delays from 63.9 to 66.1 ps along the line, and with the package
taken out (1 milliohm and 1 fH) 64.5 to 65.5 ps. The wider devices on each tap draw more
charge as the edge runs down the line, and the supply behind the package rings across the
taps. In that run the decoupling capacitor's channel length made no difference at the same
gate area (60 devices of 7/4 um and 30 of 7/8 um gave the same delays), so more capacitance
was tried. Nominal `tap_inl` read 0.88 LSB with 38 pF and 0.73 with 57 pF, and attempt 2
took 38 pF.

Attempt 2 left `tap_inl` at 2.65 LSB in sample 9, where the odd taps ran 3.98 ps late, the
offset between the routes. The split in the macro's path (note on the tap path offset)
puts most of what is left in the slope stage and the chain's last stage, so attempt 3
doubled each chain stage.

## Why no attempt was kept

Attempt 3 was run further by `signoff sim` at 1c1cbd3 on 2026-12-23.

| Row | Attempt 3 | Before (CI run of 1121d6f) | Limit |
|---|---|---|---|
| `model_inl`, 3 samples, tt / ss_cold / ff_hot (LSB) | 1.96 / 1.67 / 2.16 | 2.85 / 3.46 / 2.52 | 3 |
| `model_inl_typical`, nominal, tt / ss_cold / ff_hot (LSB) | 1.81 / 0.90 / 1.92 | 0.92 at tt | 3 |
| `tap_inl`, 10 samples at tt (LSB) | 2.49 | 2.54 | 2.5 |
| `macro_inl`, 2 samples, tt / ss_cold (LSB) | 2.29 / 3.57 | 3.38 at tt | 3 |
| `interp_dnl`, tt / ss_cold / ff_hot (LSB) | 0.25 / 0.71 / 0.11 | 0.34 / 0.30 / 0.48 | 0.5 |
| `coarse_step` at ss_cold (ps) | 67.5 | 61.8 | 70 |
| `model_match` at ss_cold (LSB) | 1.91 | 0.59 | 1 |

The model's INL met 3 LSB at every corner in the fixed seeds and the coarse-tap INL met
2.5 LSB at tt, but two rows that held before failed at ss_cold: the interpolated DNL and
the model's match to the code sweeps, whose coarse steps at ss_cold ran from 63.4 to
67.5 ps. The whole macro still missed at ss_cold. The specification's limits do not allow
a held row to be given up, so the circuits returned to those of 9fa4984 (commit 378aa66),
and the model's mux run with them.

The interpolated DNL was split by `signoff sim ... interp` (all three corners) on three
copies of 1c1cbd3 on 2026-12-23. With the chains at their earlier widths it read 0.23, 0.08
and 0.14 LSB at tt, ss_cold and ff_hot (coarse step 64.9 ps at ss_cold); with the tap buffer
nfet at 1.68 um and the wider chains 0.27, 0.76 and 0.14 LSB; with both returned 0.27, 0.04
and 0.13 LSB. So the wider chains, not the slower line, broke the DNL at ss_cold. Attempt 2
with the 19 fF bus wire therefore holds the DNL, but its `tap_inl` misses (2.65 LSB), and its
`model_match` at ss_cold was not run: the run was stopped for time.

The nominal model INL rose from 0.92 to 1.81 LSB at tt. In the fine range every tap's
error stood 1.2 to 2.9 ps above tap 0's. One candidate, which was not tested: tap 0's cell
drives `t0` through both its gates, so its wide gate, off in the fine range, couples the
cell's own falling node onto `t0`, where the off wide gate on every other tap's node is
driven by a later element. That coupling grows with the select gate's width.

## What is left

The model's INL at ss_cold stays at 1.86 to 4.71 LSB over the 20 samples, and the rows
stand on the pending list with their best figures. The whole macro with the circuits of
9fa4984 reads 5.20 and 4.79 LSB at ss_cold in its two samples (`signoff sim
signoff/sumskew.toml macro_inl --corner ss_cold` at 280e892, 2026-12-23). The splits above show where area pays
(the pass stage and isolating inverter, then the tap buffer and line), and what it costs:
a slower line, more charge drawn down the line, and with it supply ringing across the taps
that the 19 pF capacitor does not hold. The next mend to try is attempt 2 with the
model's match checked at every corner, and the route offset taken by other means than wider
chains, which move the slope control's input edge.
