# Tap path speed and matching

## Design

A coarse tap reaches the slope control through six stages. The tap cell buffers the
element output and drives the two 32 um routes to its pre-selects, the pre-select gate
passes it to t(k), the isolation buffer of its mux slice drives the route to the gate
row, the mux gate puts it on the bus of its route, the restoring buffer restores the
swing and the buffer chain drives the slope-control input. Even taps travel on a and odd
taps on b. The first four stages belong to one tap, so their mismatch spreads the taps of
a route. The restoring buffer and the chain belong to one route, so their mismatch puts an
offset between even and odd taps. The tap path's share of the coarse-tap INL budget is
0.9 LSB, worst of ten samples at tt.

The delays below are read at mid-rail on every node by `benches/blocks/tap_path.sp`,
which times all 17 taps in the fine range, each on its own route, from e(k) to the chain
output. The chain is loaded with 30 fF like the slope-control input. The INL is the
endpoint INL of the tap path delays alone, in LSB of the line step in the same run.

## Problem

In the first cut every stage was a 0.84/1.26 um inverter or transmission gate, and the
nine gates of a route hung on one 114 um bus. The tap path took 460 ps at tt (schematic,
nominal devices), and its edges were slow where the mismatch counts. The isolation
buffer's output rose over 330 ps (10 to 90 %) because it saw the whole bus through its
gate, and the bus itself over 430 ps. Over such an edge the kit's threshold sigma of a
0.84 um nfet (24 mV) is worth several picoseconds. In one sample (seed 4) the tap path
alone gave 8.75 LSB of INL. Odd taps came 14.3 ps later than even taps, 13.5 ps of it in
the restoring buffers, and the taps of one route spread by 9 to 12 ps, mostly in the mux
gates and isolation buffers.

## Fix

Every stage is now sized on the timed edge and is light on the reset edge, which has half
a period to finish.

- The tap cell has two inverters. The input pair keeps the 2.1 um of gate width with which
  the line step was set, but gives 1.26 um of it to the nfet that switches on the timed
  edge. A 5.04 um pfet then drives the two routes. The extra inversion turns the bus edge
  to a falling one, so the mux gates pass it through their nfets.
- The isolation buffer sits at its pre-select and drives a route padded to 40 um to a
  compact row of 20 gates at the middle of the tap select. Each bus is then 50 um long
  instead of 114 um and is driven through a 3.36 um nfet.
- The restoring buffer (6.72 um pfet, 13 mV of threshold sigma) and the chain (5.04 um nfet
  and 10.08 um pfet) were sized with the kit's mismatch expressions. The chain has two
  stages instead of three, which keeps an even number of inversions from the line to the
  slope control.
- The pre-select gate passes the rising edge through a 3.36 um pfet.

The wire estimates were moved to 0.1 fF/um on every layer at the same time.

## Results

Stage split of seed 4 at tt (schematic), before and after, from `tap_path.sp`. The run
before used the first-cut circuit with its wire estimates at 0.08 fF/um and a 15 fF chain
load. The two netlists draw their mismatch for different device lists, so the same seed
is one sample of each design, not the same devices. The even to odd column is the mean of
the even taps less that of the odd taps, and the spread is the largest less the smallest
delay among the taps of one route.

| Stage | Mean before (ps) | Even to odd before (ps) | Spread a / b before (ps) | Mean after (ps) | Even to odd after (ps) | Spread a / b after (ps) |
|---|---|---|---|---|---|---|
| tap buffer | 55.3 | -1.07 | 4.36 / 3.44 | 73.1 | -0.79 | 2.64 / 4.22 |
| pre-select gate | 27.4 | -0.72 | 2.05 / 2.55 | 27.6 | 0.22 | 1.40 / 1.42 |
| isolation buffer | 92.2 | 1.03 | 6.12 / 5.56 | 26.6 | -0.01 | 1.27 / 0.98 |
| mux gate | 98.3 | 0.21 | 8.48 / 4.53 | 47.0 | 0.09 | 0.96 / 0.84 |
| restoring buffer | 46.6 | -13.45 | 0.23 / 0.54 | 34.2 | 0.01 | 0.33 / 0.23 |
| chain | 126.7 | -0.28 | 0.30 / 0.49 | 49.0 | 0.28 | 0.05 / 0.04 |
| whole path | 446.5 | -14.29 | 9.15 / 12.00 | 257.5 | -0.19 | 3.82 / 2.75 |

The tap path INL of this sample fell from 8.75 to 1.24 LSB. With nominal devices the path
takes 257.7 ps at tt, against 459.7 ps for the first cut with its own estimates and load.
At ss_cold it takes 395.1 ps (`tap_path.sp` with nominal devices and a 6 ns window).
The first cut was not run at ss_cold with this bench.

Seeds 1 to 10 at tt (schematic), one `tap_path.sp` run each, with the circuit as it is
now. The line step in these runs is 42.09 ps on average, so an LSB is 2.63 ps.

| Seed (tt) | Tap path INL (LSB) | Spread of all taps (ps) | Even to odd (ps) | Spread a / b (ps) |
|---|---|---|---|---|
| 1 | 1.09 | 5.43 | -0.03 | 3.85 / 5.43 |
| 2 | 1.52 | 4.67 | 0.62 | 3.96 / 4.54 |
| 3 | 1.13 | 3.22 | -0.34 | 3.22 / 1.89 |
| 4 | 1.24 | 3.83 | -0.19 | 3.82 / 2.75 |
| 5 | 1.31 | 5.48 | 0.84 | 3.84 / 5.48 |
| 6 | 2.30 | 6.86 | 1.11 | 6.25 / 4.25 |
| 7 | 1.27 | 6.21 | 0.40 | 6.21 / 4.22 |
| 8 | 1.09 | 5.19 | -0.67 | 4.10 / 3.66 |
| 9 | 1.47 | 5.24 | -0.66 | 4.54 / 4.35 |
| 10 | 1.44 | 5.70 | 0.80 | 4.18 / 5.70 |

The worst sample reads 2.30 LSB against the 0.9 LSB share of the budget, so the tap path
still misses its share. The even-to-odd offset has a sigma of 0.62 ps over the ten
samples (worst 1.11 ps), against 14.3 ps in the first-cut sample above, so the routes now
match well. The spread within a route comes mostly from the tap cell (2.2 to 5.3 ps over
the ten samples), then the pre-select gate (0.8 to 3.8 ps), the isolation buffer (0.7 to
2.2 ps) and the mux gate (0.4 to 1.7 ps). The restoring buffers and chains put between
-0.6 and 0.6 ps each into the offset.

What remains is mostly the tap cell. Its input nfet switches on the line's own edge, so its
threshold moves the tap in time whatever it drives, and it cannot grow without loading the
element and lengthening the coarse step.
