# The decoder's gates bent the coarse taps through the mux selects

## Design

Each mux slice passes its tap's timed rising edge onto its route's bus through a
transmission gate, a 5.04 um pfet and a 1.26 um nfet. The decoder's outputs `sel` and
`sel_n` of the slice sit about 60 um away.

## Symptom

The whole macro with its decoder as transistors (`macro_inl`, `signoff sim` at tt, core
extracted, nominal devices) put code 64 1.12 LSB early and code 192 1.99 LSB late against the
line through codes 0 and 255, and read 3.14 LSB of endpoint INL over codes 16 k and 255 in
its first mismatch sample, against the specification's 3 LSB. The benches that gave INL
drove the selects from sources through 500 ohm and did not show it. With the selects from a
copy of the decoder's own select gates, `tap_inl` on nominal devices read 2.28 LSB, against
0.64 LSB from sources, with tap 12 5.2 ps and tap 15 4.5 ps late.

## Cause

The pass gates' gates were the select lines themselves, so the channel charge of the timed
edge kicked the decoder's outputs. The mapped gates hold their outputs unequally. A nand4_1
holds its low through four 0.65 um nfets in series, a nor3_1 its high through three 1 um hvt
pfets, and a clkinv_1 through one device. `benches/blocks/mux_select_drive.sp` puts tap 4
on route a with its selects from a nor3_1 and a nand4_1, beside a copy with its selects from
sources through 500 ohm, and times the chain output. On the mux of db9c711, `sel_n` rose by
130 mV against 38 mV from the sources, and the chain edge came 2.52 ps later at tt, 7.78 ps
at ss_cold and 0.70 ps at ff_hot. Each tap's delay therefore depended on the gate that
drove its select.

## Fix

Each slice drives its own pass gates from a pair of inverters, `sel` feeding the one on
the pfet's gate and `sel_n` the one on the nfet's gate. The inverters' holding devices are
1.68 um wide. The same bench then reads -0.02, -0.04 and -0.01 ps at tt, ss_cold and
ff_hot, and -0.03, -0.04 and -0.01 ps at the crossings `ff_low` (ff, 1.62 V, 85 C),
`ss_hot` (ss, 1.62 V, 85 C) and `ff_cold` (ff, 1.98 V, -40 C) of `tools/simulate`. The bench
holds no passive device and no bias current, so the other crossings do not apply to it.
The decoder's line rises by 6 to 9 mV, and the slice's own pfet gate line by 37, 21 and
52 mV at tt, ss_cold and ff_hot, in every slice alike. Nothing of the decoder's function
changed, and its outputs carry one inverter input where they carried a pass gate.

After the fix, with `signoff sim` at tt on the extracted core, the whole macro on nominal
devices reads codes 64 and 192 at -0.37 and +0.19 LSB and 0.82 LSB of endpoint INL at code
176. `tap_inl` reads 1.18 to 2.54 LSB over its ten samples, against 1.16 to 3.39 LSB before
the fix on the same bench, and `model_match` 0.92 LSB at tt against 1.40.

The inverters and the copied select gates change the order in which the devices draw
their mismatch, so a seed gives another sample after the fix. Compare nominal runs, or the
spread over the samples. The two `macro_inl` samples read 2.88 and 3.38 LSB after the fix.
The second carries its odd taps 1.3 LSB early on average, the random offset between the
routes of the note on the tap path offset.

The `model` row lost its margin the same way. Its three seeds read up to 2.94 LSB at
ss_cold on db9c711 and up to 3.46 LSB in the clean-clone CI run of 1121d6f. Over 20 samples
at ss_cold (`signoff sim` of the `model` bench), the model's INL read 1.83 to 4.82 LSB on
db9c711 (mean 3.20, 11 samples over 3 LSB) and 1.86 to 4.71 LSB at 1121d6f (mean 3.00, 10
over 3 LSB). The fix therefore leaves the spread as it was, and the three seeds met the row
before by their draw alone.

The pair enables still drive the interpolator cells' switches straight from the decoder's
gates.
