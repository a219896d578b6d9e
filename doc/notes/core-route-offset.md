# Route offset of the drawn core

## Symptom

The core takes route a on input `ina` and route b on `inb`, and each interval is
interpolated from one route early and the other a coarse step later. In the macro, route a
is early in the even intervals and route b in the odd ones. Finding F9 of the design review
("Review of the second landing") reads half the difference of the even and the odd interval
span in `interp` as 1.9 ps at tt and 3.5 ps at ss_cold on the extracted core, route b later,
and 0.3 and 0.1 ps on the schematic core. The `core_dnl` row does not report that offset. By
finding F10, its code-16 period also keeps the idle input early, while the macro's mux moves
that route two coarse steps later at code 16.

## Measurement

The `core_dnl` bench (`benches/blocks/core_interp.sp`) drives the core from two stand-in
chains whose edges are exactly one coarse step apart (40, 65 and 30 ps at tt, ss_cold and
ff_hot). It runs the 17 codes of one interval twice, once with input a early and once with
input b early, and prints the 16 steps of each pass. With a early, code 0 runs on route a
and code 16 on route b, so the span is the step plus the delay of route b over route a. With
b early it is the step less that delay. The route offset is half the difference of the two
spans, positive when route b is later. The spans were summed from the printed steps by a
short script kept in each run folder, and agree with 16 times the printed `lsb_ps`. The ramp
is the 90 to 10 % fall of `sa` and `sb` in the code-8 period (`fall_a` and `fall_b`).

For the boundary, a copy of the bench was run in which, in the code-16 period only, the idle
input (`ina` when a is early) fires two coarse steps after its usual edge, as the mux moves
that route two taps on (from t(2k) to t(2k+2) in an even interval). The other input and
every earlier period are unchanged. In the copy each input follows its usual pulse until 210
ns and then a second pulse, two coarse steps later for the idle input, so the hand-over
falls where both sources sit high. The copy stays outside the tree, because CI runs the
bench itself.

Every run is a `signoff sim` of one corner on the worktree at commit c7d58e1, on 2026-12-22,
with nominal devices, seed 1 and one thread. To let two runs share the machine, each ran
from a copy of `signoff/sumskew_core.toml` that differs only in its name (and, for the
boundary, in the deck). A run of the configuration itself at tt, `signoff sim
signoff/sumskew_core.toml core_dnl --corner tt`, printed the same figures as its copy, so
you can repeat any run of the committed bench with the command in the table.

| Run | Command | Corners | Core |
|---|---|---|---|
| committed bench | `signoff sim signoff/sumskew_core.toml core_dnl --corner C` | tt, ss_cold, ff_hot | extracted |
| committed bench | same, with `--schematic` | tt, ss_cold, ff_hot | schematic |
| macro boundary | same as the first, with the copy of the bench as its deck | tt, ss_cold, ff_hot | extracted |

The boundary copy was not run on the schematic core, and no run used mismatch samples or a
finer time step.

## Result

On the schematic core the two passes agree in every printed digit, because the bench and the
schematic are the same for both routes. The whole offset of the extracted runs therefore
comes from the drawing. Route b is later at every corner, as in F9, but by 4 to 9 ps, about
2.5 times what F9 reports from `interp` in the macro (revision a9b6661).

| Corner | Core | Span, a early (ps) | Span, b early (ps) | Route offset (ps) | \|DNL\|, a early / b early (LSB) |
|---|---|---|---|---|---|
| tt | extracted | 44.39 | 34.91 | +4.74 | 0.068 / 0.059 |
| tt | schematic | 39.83 | 39.83 | 0.00 | 0.070 / 0.070 |
| ss_cold | extracted | 73.84 | 56.75 | +8.55 | 0.046 / 0.052 |
| ss_cold | schematic | 64.99 | 64.99 | 0.00 | 0.078 / 0.078 |
| ff_hot | extracted | 33.76 | 25.88 | +3.94 | 0.104 / 0.074 |
| ff_hot | schematic | 30.07 | 30.07 | 0.00 | 0.039 / 0.039 |

| Corner | Core | Ramp of `sa` / `sb`, a early (ps) | Ramp of `sa` / `sb`, b early (ps) |
|---|---|---|---|
| tt | extracted | 307.9 / 310.1 | 308.9 / 309.0 |
| tt | schematic | 172.1 / 172.3 | 172.3 / 172.1 |
| ss_cold | extracted | 303.7 / 307.6 | 305.7 / 305.1 |
| ss_cold | schematic | 153.4 / 153.9 | 153.9 / 153.4 |
| ff_hot | extracted | 339.2 / 340.5 | 339.5 / 340.2 |
| ff_hot | schematic | 195.5 / 195.9 | 195.9 / 195.5 |

The two ramps differ by at most 3.9 ps on the extracted core. The loads of the two sides are
also close in the extraction (160.1 and 161.4 fF on `ina` and `inb`, 104.1 and 104.5 fF on
`sa` and `sb`). Neither difference looks large enough to move an edge by several
picoseconds, and these runs do not show where the offset arises. A copy of the slope-kick
bench with one input idle would separate each route's own delay from the coupling between
the ramps.

Moving the idle input as the macro does changed the step into the next interval by 0.04 to
0.21 ps on the extracted core.

| Corner | Early route | Step 15 to 16, idle input early (ps, LSB) | Step 15 to 16, idle input late (ps, LSB) | Largest change of steps 0 to 14 between the two runs (ps) |
|---|---|---|---|---|
| tt | a | 2.765, -0.003 | 2.901, +0.042 | 0.20 |
| tt | b | 2.241, +0.027 | 2.359, +0.071 | 0.12 |
| ss_cold | a | 4.720, +0.023 | 4.514, -0.019 | 0.13 |
| ss_cold | b | 3.662, +0.033 | 3.529, -0.002 | 0.12 |
| ff_hot | a | 1.890, -0.104 | 1.804, -0.143 | 0.12 |
| ff_hot | b | 1.498, -0.074 | 1.539, -0.053 | 0.10 |

The two runs share every source until the code-16 period, yet their steps inside the
interval differ by up to 0.20 ps, which is the scatter of the solver at the bench's 10 ps
step. The changes at the boundary are of the same size as that scatter. With the idle input
late, the worst \|DNL\| reads 0.078, 0.059 and 0.143 LSB at tt, ss_cold and ff_hot, against
0.068, 0.052 and 0.104 LSB with it early.

In the core driven from stand-in chains, the idle route's timing therefore moves the
boundary step by no more than about the solver's scatter. The short step that `interp` reads
at ff_hot on the extracted core (-0.55 LSB, F10) is not reproduced here. It should be sought
in what this bench leaves out: the tap path, the macro's own chains and the macro's supply
network. Note that the step into the next interval at ff_hot is already 0.07 to 0.10 LSB
short with the idle input early.

At tt the copy's operating points failed gmin stepping and were found by source stepping,
and that of its threshold sweep only by the transient fallback. It found the same threshold
as the other runs (0.882 V), and its steps before code 16 agree with theirs within the
scatter above.

## Cause

The offset comes from the wiring capacitance alone. The devices of the two sides match in
the extraction, in size and in junction areas, and a copy of the extraction in which every
wiring capacitor is moved to the twin nets gives exactly the opposite offset. Most of it is
carried by the slope inputs `ina` and `inb`, and a smaller part by the stubs of the bias and
cascode lines. The slope outputs, whose wiring splits so differently between `vdd` and
`vss`, carry a small share of the other sign.

### Trials

Each trial is a scratch copy of the Magic extraction in which one group of wiring
capacitors is moved to the twin nets, so that side a carries side b's wiring in that group
and b carries a's. The twins are `sa` and `sb`, `ina` and `inb`, each net of control a and
the same net of control b, finger k of a and finger k of b, cell a k and cell b k, and
`pair_a` j and `pair_a_n` j. The groups are the slope outputs, the slope inputs, the bias
and cascode lines, the line-joining logic (`join`, `apart`, `out_n`), and the finger
nodes, cells and pair enables. A capacitor between two groups belongs to the first in that
list. The share of a group is half the change that its swap makes, which is the part of the
offset that its difference between the sides carries. One more copy deletes the
capacitors between a net of one side and a net of the other, and its share is the change
itself. Another reverses the order of the capacitor lines and changes no value.

Every trial was run at tt on 2026-12-22 in the worktree at commit 97d93fb, with nominal
devices, seed 1 and one thread, as `signoff sim build/scratch/NAME-tt.toml core_dnl
--corner tt`. The configuration there is a copy of `signoff/sumskew_core.toml` that differs
only in its name and in `extracted`, which names the scratch-edited copy of the extraction
of that commit's drawing. The spans are summed from the printed steps as above.

| Trial | Capacitors moved | Span, a early (ps) | Span, b early (ps) | Route offset (ps) | Share (ps) |
|---|---|---|---|---|---|
| base | none | 44.39 | 34.91 | +4.74 | |
| order | none, lines reversed | 44.39 | 34.91 | +4.74 | 0 |
| all | all (1846) | 34.91 | 44.39 | -4.74 | +4.74 |
| slope outputs | of `sa` and `sb` (329) | 45.48 | 33.79 | +5.84 | -0.55 |
| slope inputs | of `ina` and `inb` (116) | 36.36 | 42.95 | -3.29 | +4.02 |
| bias lines | of each control's line and cascode line (210) | 41.40 | 37.80 | +1.80 | +1.47 |
| line-joining logic | of `join`, `apart`, `out_n` and `join_p` (87) | 44.46 | 34.80 | +4.83 | -0.05 |
| fingers, cells, enables | the rest (1016) | 44.91 | 34.65 | +5.13 | -0.20 |
| inputs to logic | from each input to `join`, `apart`, `out_n` and `join_p` (11) | 37.91 | 41.39 | -1.74 | +3.24 |
| inputs to `join` | from each input to `join` (4) | 41.42 | 37.84 | +1.79 | +1.47 |
| inputs to `out_n` | from each input to `out_n` (4) | 41.72 | 37.55 | +2.09 | +1.33 |
| inputs to bias | from each input to the lines, `iref`, `icas`, `pg` and `ibias` (15) | 47.37 | 32.04 | +7.67 | -1.47 |
| inputs to supplies | from each input to `vdd` and `vss` (4) | 45.27 | 34.06 | +5.61 | -0.44 |
| sides apart | all between the sides, deleted (478, 40.8 fF) | 43.95 | 35.34 | +4.31 | +0.43 |

The shares of the five groups add up to 4.69 ps of the 4.74 ps. The inputs' logic trial was
also run at ss_cold (`signoff sim build/scratch/t8_swap_in_logic-ss_cold.toml core_dnl
--corner ss_cold`, same date and commit). Its spans read 59.85 and 70.76 ps and its offset
-5.46 ps, against +8.55 ps for the committed bench in the section Result, so that group
carries 7.0 of the 8.55 ps there. The differences behind the large shares are small. The figures are from the extraction, side a against side b.

| Capacitance, within one control | Side a (fF) | Side b (fF) |
|---|---|---|
| slope input, all its wiring | 160.13 | 161.42 |
| slope input to `join` | 0.38 | 1.31 |
| slope input to `out_n` | 1.43 | 2.22 |
| slope input to `apart` | 0.13 | 0.37 |
| slope input to `iref`, `icas` and `pg` | 0.72 | 0.01 |
| finger nodes to the line | 14.69 | 18.17 |
| finger nodes to the cascode line | 4.36 | 7.54 |
| `join`, all its wiring | 57.24 | 65.12 |

Both come from the channels. Over the logic rows, which are mirror images, the tracks ran
from `join_a`, `apart_a` and `out_n_a` at the bottom to `out_n_b`, `apart_b` and `join_b`
just under the inputs. The stubs of `join_b` and `out_n_b` therefore ran beside those of
`inb` for about 15 tracks, where those of `join_a` and `out_n_a` stopped after one to three.
In the finger rows the line and cascode tracks of b lay seven tracks above those of a, so
their stubs ran much further beside the stubs of the finger nodes.

### Where the time goes

A scratch copy of the bench that also times each input's edge and each control's `join`
(`build/scratch/core_probe.sp`, outside the tree) was run at tt on 2026-12-22 with
`signoff sim` as above. It ran on the base extraction and on the copy with the inputs'
logic capacitors swapped, both of commit 97d93fb's drawing, and on the extraction of the
new drawing below (commit c84cd82).
The input edge is timed from the stand-in chain's source edge to the input's mid-rail, the
ramp from there to the slope output's mid-rail, and `join` from the input to the mid-rail
of `join`, all in the code-8 period. Each figure is the mean of the two passes, because the
differences between the routes hardly depend on which route is early.

| Extraction | Input edge, a / b (ps) | Ramp, a / b (ps) | `join`, a / b (ps) | b later by, edge + ramp (ps) |
|---|---|---|---|---|
| base | 463.01 / 465.72 | 292.74 / 294.72 | 546.3 / 568.0 | 2.71 + 1.98 |
| inputs' logic swapped | 466.11 / 462.61 | 292.84 / 294.65 | 562.0 / 553.3 | -3.50 + 1.81 |
| new drawing (commit c84cd82) | 412.99 / 413.56 | 291.37 / 292.53 | 399.4 / 399.7 | 0.57 + 1.16 |

Most of the offset was the arrival of the input edge itself, and it followed the input's
capacitance to the line-joining logic. The stand-in chain ends in an inverter of four times
minimum width, and the input's edge is slow and sensitive to its load. With 29.6 fF less
wiring on each input in the new drawing, the edge arrives 50 ps sooner, about 1.7 ps for
each femtofarad. A difference of 1.3 fF between the inputs, most of it in the stubs beside
`inb`, is therefore worth a few picoseconds. The rest of the offset lies in the ramp.
Swapping the inputs' logic capacitors leaves that part as it was, and it is close to the
bias lines' share in the trials (1.5 ps).

Note also that `join` crossed mid-rail 0.55 ns after the input, long after the ramp had
crossed mid-rail (0.29 ns), so each line stayed joined to the shared reference through the
part of the ramp that the interpolator uses. The note on one ramp's start moving the other
assumes that each line is a closed node during its ramp. The 57 to 65 fF of wiring on
`join`, which a minimum nfet pulls down, made it that slow. The new drawing brings it to
0.40 ns, which is still later than the ramp.

The split of a slope output's wiring between `vdd` and `vss` does not make the offset. With
the bench's ideal supplies a capacitor to `vdd` loads a node just as one to `vss` does,
and only the sum and the coupling to nets that move can count. The swap of the capacitors
of `sa` and `sb` moved 19.6 fF from `vdd` to `vss` on `sa` and changed its sum by 0.7 fF,
and its share was -0.55 ps. In the macro, whose supply network has an impedance of its own,
the split can still matter, and that is not measured here. The share of the inputs'
capacitance to the supplies (-0.44 ps from a 0.23 fF difference in their sums) is of the
size that the input's load sensitivity predicts.

The copy with reversed capacitor lines reproduced the base to the last printed digit, so the
trials differ only by their capacitors. It does not bound the solver's scatter for a real
change, which the section Result puts at up to 0.2 ps in a step.

## Drawing

The channels over the logic rows are now drawn as mirror images (commit c84cd82). In each
logic row's channel every net of control a shares its level with its twin of b (`join`,
`apart`, `out_n`, the line, the cascode line and the slope input), the a track running from
a's side columns on the left to a's pins and the b track from the right to b's. Every stub
of one control then has the length and the neighbours of its twin's. The channel over the
capacitor row puts both lines on one level in the same way. In the finger rows, where the
fingers of a and b alternate and twins cannot share a level, the lower line and cascode
stubs (those of a) run on to the highest vss shield below their twins' tracks, as the
slope inputs and outputs already did. Each logic channel loses nine tracks and the
capacitor row's channel two, and the core is 125.3 by 131.9 um (16,535 um2, the LVS figure, against 17,588 um2).

| Wiring (fF) | Side a before | Side b before | Side a now | Side b now |
|---|---|---|---|---|
| slope input | 160.13 | 161.42 | 130.55 | 130.46 |
| `join` | 57.24 | 65.12 | 28.34 | 28.25 |
| `out_n` | 87.04 | 89.02 | 57.34 | 57.50 |
| line | 205.53 | 219.22 | 177.74 | 178.30 |
| cascode line | 131.32 | 140.55 | 112.09 | 114.82 |
| slope output | 104.10 | 104.46 | 104.10 | 104.47 |

The whole core carries 1897 fF of wiring against 2179 fF, and the two sides couple by
11 fF against 14 fF.

`signoff run signoff/sumskew_core.toml --only drc,lvs,pex,faults` on commit c84cd82
passed. The layout is clean in KLayout and in Magic, LVS matches 362 devices and 41 ports,
and both planted faults still fail LVS. The `core_dnl` row was not run through `signoff
run`. Each corner was run instead, two at a time, as
`signoff sim build/scratch/d2_all-C.toml core_dnl --corner C` on 2026-12-22, from a copy of
the configuration whose `extracted` names a copy of the extraction of this drawing. That
copy is byte for byte the extraction that `signoff extract` writes at commit c84cd82 (the
runs were started from the same `layout/core.py` before it was committed). A run of the
configuration itself at tt, `signoff sim signoff/sumskew_core.toml core_dnl --corner tt`
at commit c84cd82, printed the same figures as its copy. The figures before the change are
the committed bench's runs in the section Result.

| Corner | Span, a early (ps) | Span, b early (ps) | Route offset now (ps) | Route offset before (ps) | \|DNL\| now / before (LSB) |
|---|---|---|---|---|---|
| tt | 41.39 | 38.11 | +1.64 | +4.74 | 0.066 / 0.068 |
| ss_cold | 67.67 | 62.56 | +2.56 | +8.55 | 0.059 / 0.052 |
| ff_hot | 31.50 | 28.68 | +1.41 | +3.94 | 0.102 / 0.104 |

The ramps of `sa` and `sb` now take 303.5 to 305.1 ps at tt (307.9 to 310.1 before), and
the core's supply in the bench fell from 737 to 690 uW at tt, with less wiring to charge.

Route b is still later. Two scratch trials on the new extraction (tt, as in the trials
above) put +2.00 ps of the remaining 1.64 ps on the slope inputs (offset -2.37 ps when
swapped) and +0.21 ps on the bias lines (+1.22 ps when swapped). The inputs' sums now agree within 0.1 fF,
and the timed run above puts 0.6 ps of the remainder in the input edge and 1.2 ps in the
ramp. What is left is then likely to come from the inputs' coupling to the nets of the
controls rather than from their load, and these runs do not single out the net. Two further orders
of the channels were drawn as uncommitted edits of commit c84cd82 and run at tt only, and
neither was kept.

| Order tried | Route offset at tt (ps) | What it removed |
|---|---|---|
| inputs below the bias lines in the finger rows | +1.56 | the crossings of each input with the other control's lines |
| the same, and inputs below `iref`, `icas` and `pg` in the logic rows | +2.05 | the crossings of `ina` with `pg` |

Both passed DRC and LVS, and neither lowered the offset. What is left to draw follows the
layout rule of the architecture (section Layout):

- The columns of `iref`, `icas` and `pg` stand on the left only, beside a's columns, so
  only `ina` and a's lines cross their tracks. A copy of them on the right, or a place
  between the two sides, would give b the same crossings.
- `sa` and `sb` still run on different layers with different shields in the interpolator
  (met2 between vdd-tied shields over the pfets, met3 between vss shields over the nfets).
  Their share is -0.55 ps here, so drawing them as mirror images is needed for the macro
  more than for this bench.
- The finger rows interleave a and b under one channel, so no twin pair can share a level.
  One row of a's fingers and one of b's, mirrored about a shared channel, would give each
  stub its twin's length and neighbours.

The macro's benches (`interp`, `tap_inl`, `power` and the rest) were not run on the new
drawing, so the datasheet's figures other than the core area, the figures of findings F9
and F13, and the model's parameters still describe the previous drawing.
