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
