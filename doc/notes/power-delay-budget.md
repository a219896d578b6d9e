# Power and delay by block

## Symptom

The `power` row reads 2.10 mW at tt against its limit of 1.8 mW, and code 255 in the wide
range takes 4.56 ns at ss_cold against 4.0 ns. The plan's power budget (Sumskew
architecture, Budgets) had never been set against the circuit block by block, and code 0
takes 2.45 ns at ss_cold against the plan's 1.5 ns (Review of the second landing, F11 and
F12). Neither figure said where the charge or the time goes.

## Measurement

The power benches run the whole macro as `benches/power.sp` does, with the decoder as
transistors, the 16 codes of the power stimulus at 100 MHz and the average taken over the
16 swept periods (42 to 202 ns). Every block draws from `vdd` through its own 0 V source.
The decoupling stays on `vdd` itself and carries no net charge over whole periods, so the
meters add up to the supply current within 0.001 mW. The line, tap select and top are
copies of their circuit files with only the supply pins split (`budget_macro.spice`), and
with the supplies joined again they match those files line by line. A kit buffer of the
bench's own holds the range pin low or high.

The core is simulated in two ways:

- Extracted. The core is the capacitance-only extraction written by
  `signoff extract signoff/sumskew_core.toml sumskew_core`, as CI simulates it. The
  extraction has one `vdd` net, so the core is metered as a whole.
- Schematic. The mirror, each slope control, the interpolator with its output stage and
  the pull-ups that park each slope control's finger source nodes at `vdd` (`XMu`) have
  meters of their own. The slope control here is a copy of `circuit/slope.spice` with only
  that pull-up's supply renamed.

The delay bench runs the whole macro at ss_cold with the extracted core. It takes code 0
in the fine range in the period at 42 ns (after the reset and three warm-up periods), then
code 255 in the wide range from 52 ns, and saves only the nodes of the timed edge. Each
node is timed at half the supply, except the slope outputs, which are timed at the
unloaded cell threshold of 0.74 V (note on the interpolator cell threshold).

Every run was made on 2026-12-22 on commit ca58b5f, whose circuit is that of d57d6c7, as
one single-threaded ngspice process with KLU under `nice -n 10` on a machine shared with
CI runs. P1 and D1 were started shortly before that commit from the same netlists, and the
commit adds only a comment to one of their files. To repeat a run, write the extraction
first, then run `tools/simulate DECK CORNER` as listed.

| Run | Deck | Corner | Core | Wall time (min) |
|---|---|---|---|---|
| P1 | `benches/blocks/power_budget.sp`, fine range | tt | extracted | 7.3 |
| P2 | `benches/blocks/power_budget_wide.sp`, wide range | tt | extracted | 7.5 |
| P3 | `benches/blocks/power_budget_schematic.sp`, fine range | tt | schematic | 7.1 |
| P4 | `benches/blocks/power_budget_schematic_wide.sp`, wide range | tt | schematic | 7.3 |
| D1 | `benches/blocks/delay_stages.sp` | ss_cold | extracted | 3.3 |

## Result

### Power

Figures are in mW at tt and 100 MHz. Bold rows are the groups of the plan's table, with
its budget. The dummy tap cells are counted with the tap cells, although the line's
dummies sit in the line's file.

| Block | Budget | P1 fine, extracted | P2 wide, extracted | P3 fine, schematic | P4 wide, schematic |
|---|---|---|---|---|---|
| Lead-in, 11 elements | | 0.172 | 0.172 | 0.172 | 0.172 |
| Line, 32 elements | | 0.470 | 0.470 | 0.470 | 0.470 |
| Lead-out, 3 elements | | 0.032 | 0.032 | 0.032 | 0.032 |
| **Delay line** | 1.00 | 0.673 | 0.673 | 0.673 | 0.673 |
| Tap cells with their select gates (25) | | 0.168 | 0.168 | 0.168 | 0.169 |
| Dummy tap cells on lead-in and lead-out nodes (13) | | 0.050 | 0.050 | 0.050 | 0.050 |
| Dummy tap cells on odd nodes above e16 (8) | | 0.031 | 0.031 | 0.031 | 0.031 |
| Mux with restoring stages | | 0.093 | 0.093 | 0.093 | 0.093 |
| **Tap cells, tap select, mux** | 0.20 | 0.342 | 0.342 | 0.342 | 0.342 |
| **Buffer chains, a and b** | 0.10 | 0.188 | 0.188 | 0.076 | 0.076 |
| Mirror | | | | 0.062 | 0.062 |
| Slope controls a and b, finger pull-ups apart | | | | 0.243 | 0.245 |
| Finger source pull-ups of both slope controls | | | | 0.104 | 0.106 |
| **Slope controls and mirror** | 0.15 | | | 0.408 | 0.413 |
| **Interpolator and output stage** | 0.10 | | | 0.100 | 0.100 |
| Core (slope controls, mirror, interpolator) | 0.25 | 0.740 | 0.745 | 0.508 | 0.513 |
| Reference buffers | | 0.038 | 0.038 | 0.038 | 0.038 |
| Decoder | | 0.125 | 0.125 | 0.110 | 0.110 |
| **Decoder and reference buffers** | 0.15 | 0.162 | 0.162 | 0.147 | 0.147 |
| **Total at the supply source** | 1.70 | 2.105 | 2.109 | 1.747 | 1.752 |

P1 reproduces the `power` row of the CI run (2.10 mW), and the wide range costs 0.004 mW
more, so the row reads the same in both ranges. The delay line is well inside its budget.
The excess is in the tap path (0.34 against 0.20 mW), the chains (0.19 against 0.10 mW) and
above all the core (0.74 against 0.25 mW).

The drawing accounts for 0.358 mW of the total (P1 against P3). The extracted core draws
0.232 mW more than the schematic, the chains 0.111 mW more because they drive the core's
input wiring, and the decoder 0.015 mW more for the wiring of the pair enables. On the
schematic core the mirror draws 0.062 mW, against the plan's static 0.07 mW. The rest
of each slope control, about 0.12 mW a side, holds the reset of its output and the
line-joining logic, which these meters do not separate.

### Delay

Figures are in ps from D1 (ss_cold, extracted core). Code 255 wide takes its late tap e32
on route a, which carries pairs 0 to 14, and its early tap e30 on route b, which carries
pair 15. Its delay was 4559.6, 4559.2, 4558.7 and 4558.9 ps in its first four periods, so
the split below (the fourth) is settled within 1 ps.

| Stage | Nodes | Code 0 fine | Code 255 wide, route a | Code 255 wide, route b |
|---|---|---|---|---|
| Reference buffers | `ref` pin to `line_in` | 195 | 195 | 195 |
| Lead-in, 11 elements | `line_in` to `e0` | 741 | 740 | 740 |
| Line to the tap | `e0` to `e32` or `e30` | | 1952 | 1830 |
| Tap cell | `e(k)` to its buffer output | 58 | 59 | 58 |
| Tap select gate | buffer output to `t(k)` | 41 | 45 | 45 |
| Mux isolation buffer | `t(k)` to the slice's buffer output | 73 | 76 | 75 |
| Mux gate and bus | buffer output to `bus_a` or `bus_b` | 130 | 130 | 138 |
| Restoring stage | bus to `a` or `b` | 53 | 53 | 53 |
| Buffer chain | `a` to `ina`, `b` to `inb` | 279 | 277 | 277 |
| Slope control | `ina` to `sa` at 0.74 V, `inb` to `sb` | 310 | 395 | 401 |
| Interpolator cells | `sa` at 0.74 V to the summing node | 255 | 315 | |
| Detector, blanking gate, output driver | summing node to `out` | 315 | 323 | |
| Total | `ref` pin to `out` | 2451 | 4559 | |

The reference buffers and the lead-in take 0.94 ns of code 0's 2.45 ns. A lead-in element
takes 67 ps, against 61 ps for a tapped element (e0 to e32 in the wide range). The tap path
from `e0` to `a` takes 356 ps, and the path from the chain output to `out` takes 0.88 ns in
the fine range and 1.03 ns in the wide range, where half the fingers are off and the slope
control and the cells each take 60 to 85 ps longer. The review gives about 0.65 ns for the
lead-in and 1.27 ns from the chain output to `out` (Review of the second landing, F11).
D1 measures 0.74 and 0.88 ns.

## What the figures support

None of these removals is made here.

- Lead-in length. Each lead-in element costs about 67 ps on every code at ss_cold (D1)
  and 16 uW at tt (P1), and each of the ten dummy tap cells on its even nodes a further
  3.8 uW (P1). The note on the lead-in found e1 - e0 within 0.118 LSB at ss_cold with 10
  elements, inside the 0.25 LSB that the plan now allows (Sumskew architecture, Blocks),
  so one element can go on that evidence. Shorter lead-ins were not run. The full-scale
  row needs 0.56 ns, which is nine elements, so it also needs a faster path after the
  chain.
- Dummy tap outputs. The 21 dummy tap cells draw 0.081 mW in either range (P1, P2). Each
  output charges the same two 32 um route stubs and two off gates as a tapped one. The
  input must stay to load its element like a tap, and the meters do not split a dummy's
  buffer from its load, so removing the outputs saves less than 0.081 mW.
- Slope finger source nodes. The pull-ups that park the finger source nodes at `vdd` move
  0.104 mW in the fine range and 0.106 mW in the wide range on the schematic core (P3,
  P4), about 52 uW a slope control. The figure is the same in the wide range, where half
  the fingers are held off, so a held-off finger's source node swings as well. The share
  on the extracted core was not measured, because the extraction has one supply net.

Taken together, with one lead-in element, these are worth less than 0.21 mW. By
arithmetic on these figures (no run was made) that brings P1's 2.105 mW to no better than
about 1.90 mW, still over 1.8 mW. The largest single excess is the drawn core's wiring
(0.358 mW), which none of them touches.
