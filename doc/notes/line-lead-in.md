# Delay line lead-in

## Design

Near the line input the pre-skew inputs have no node three or five inverters back. Each
missing input is tied to the earliest node of the same polarity, which is the line input
for odd inverters and the first inverter output (`n1`) for even ones. Tying an even
inverter's pre-skew input to the line input itself would drive it with the wrong
polarity. The wavefront therefore starts with an error that dies out over the lead-in,
and the first tap step (e1 - e0) must lie within 0.1 LSB of the mean step at ss_cold.

## Problem

With 10 lead-in elements the first step at ss_cold was 0.12 LSB short of the mean
(57.26 ps against 57.69 ps). The same figure at a 25 ps time step (-0.12 LSB) showed that
it was not a time-step artefact.

## Fix

The lead-in was lengthened to 11 elements, so the line has 46 elements in all. Every
lead-in and lead-out element output carries a dummy tap buffer with the same drop, routes
and off gates as a tapped one.

## Results

`benches/blocks/line_steps.sp` at ss_cold, fine range, with `tran 50p` and `tran 25p`:

| Lead-in elements | Mean step (ps) | e1 - e0 against mean (LSB) | Last step against mean (LSB) |
|---|---|---|---|
| 10 | 57.69 | -0.118 (-0.123 at 25 ps) | 0.023 |
| 11 | 57.70 | 0.028 (0.029 at 25 ps) | 0.019 |
| 12 | 57.70 | 0.043 (0.044 at 25 ps) | 0.022 |

At ff_hot the 11-element lead-in gives 0.011 LSB.


## Shorter lead-in

The lead-in only has to let the start-up error die out before e0. Finding F11 of the
design review sets a looser rule for its length than the 0.1 LSB above: the fewest
elements that hold e1 - e0 within 0.25 LSB of the mean step at tt, ss_cold and ff_hot.
Every element cut shortens code 255 wide and saves power in every period. The figures
below support that change, and `circuit/line.spice` still has 11 lead-in elements.

### Runs

Every figure in this section is from the schematic with nominal devices (no seed) in the
fine range, run with ngspice-45 on 2026-12-22 at commit c7d58e1. The decks are copies of
`benches/blocks/line_steps.sp` and `circuit/line.spice` under `build/`, which are not part
of the project. In a copy with N lead-in elements, elements 1 to N keep the pre-skew ties of
the drawn line (`in` and `n1`), e0 is the output of element N, and the 32 timed elements and
the 3 lead-out elements follow unchanged. Elements 1 to N - 1 each carry a `tap_load`. With
N = 11 the copy is the drawn line. Each copy ran as `tools/simulate DECK CORNER` at tt,
ss_cold and ff_hot, at `tran 50p` and again at `tran 25p` in the same run. The tables give
the 50 ps figures, and the 25 ps ones differ from them by at most 0.011 LSB.

The LSB is the mean of the 32 steps over 16. With 11 elements the mean step is 43.35 ps at
tt, 60.82 ps at ss_cold and 35.01 ps at ff_hot, and it moves by less than 0.5 ps down to 3
elements. The last step (e32 - e31) is 43.41 to 43.43 ps, 60.93 to 60.94 ps and 35.10 to
35.12 ps at every length.

### Steps

Step errors are against the mean step, in LSB. The largest step error is taken over all 32
steps.

| Lead-in elements | e1 - e0, tt | e1 - e0, ss_cold | e1 - e0, ff_hot | Largest step error, tt / ss_cold / ff_hot | Last step, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| 11 | +0.030 | +0.036 | +0.024 | +0.057 / -0.072 / -0.065 (e3 - e2 at ss_cold) | +0.031 / +0.028 / +0.046 |
| 10 | -0.009 | -0.122 | +0.019 | +0.057 / -0.122 / +0.051 (e1 - e0 at ss_cold) | +0.028 / +0.033 / +0.046 |
| 9 | +0.055 | +0.236 | +0.043 | +0.056 / +0.236 / -0.060 (e1 - e0 at ss_cold) | +0.023 / +0.026 / +0.046 |
| 8 | +0.055 | +0.033 | +0.043 | -0.076 / +0.231 / -0.060 (e2 - e1 at ss_cold) | +0.026 / +0.025 / +0.045 |
| 7 | -0.196 | -0.663 | -0.083 | -0.196 / -0.663 / -0.083 (e1 - e0 at ss_cold) | +0.036 / +0.047 / +0.044 |
| 6 | +0.373 | +1.258 | +0.208 | +0.373 / +1.258 / +0.208 (e1 - e0 at ss_cold) | +0.025 / +0.008 / +0.043 |
| 5 | +0.140 | -0.230 | +0.157 | +0.357 / +1.263 / +0.198 (e2 - e1 at ss_cold) | +0.017 / +0.018 / +0.039 |
| 4 | -1.664 | -3.074 | -1.236 | -1.664 / -3.074 / -1.236 (e1 - e0 at ss_cold) | +0.072 / +0.114 / +0.083 |
| 3 | +3.440 | +6.493 | +2.484 | +3.440 / +6.493 / +2.484 (e1 - e0 at ss_cold) | -0.041 / -0.093 / +0.004 |

The start-up error does not shrink steadily with the length. It rings along the line with
a period of about three elements. At ss_cold it falls by a factor of about five in each
period, and faster at tt. Note that e1 - e0 is the step of element N + 1, so a length that
puts e1 - e0 on a zero of the ringing meets the rule while the next step does not. Five
elements meet 0.25 LSB for e1 - e0 at every corner and six and seven do not, so 5 is the
fewest by the rule as written. With five, however, the second step (e2 - e1) is 1.26 LSB
long at ss_cold (65.7 ps against 60.9 ps) and 0.36 LSB long at tt.

Held to every step, the fewest is 8 elements. Its largest step error is +0.231 LSB (e2 -
e1 at ss_cold), so the margin is small. Ten elements keep every step within 0.13 LSB.
Use 8 elements. Note that the `interp` bench times the intervals t0 to t1 and t1 to t2,
where the rest of the ringing is largest.

### Delay

The delay is from the line input (`ref` after its kit buffer) to the rising edge at e0.

| Lead-in elements | ref to e0, tt (ps) | ref to e0, ss_cold (ps) | ref to e0, ff_hot (ps) | Saved against 11, tt / ss_cold / ff_hot (ps) |
|---|---|---|---|---|
| 11 | 537.4 | 756.3 | 434.7 | 0.0 / 0.0 / 0.0 |
| 10 | 494.1 | 696.0 | 399.7 | 43.3 / 60.3 / 35.0 |
| 9 | 450.6 | 634.2 | 364.6 | 86.8 / 122.1 / 70.1 |
| 8 | 407.1 | 573.3 | 329.5 | 130.3 / 183.0 / 105.2 |
| 7 | 364.3 | 515.1 | 294.7 | 173.1 / 241.2 / 140.1 |
| 6 | 319.9 | 449.4 | 259.2 | 217.5 / 306.9 / 175.5 |
| 5 | 276.2 | 389.4 | 223.8 | 261.2 / 366.9 / 210.9 |
| 4 | 237.5 | 340.5 | 191.6 | 300.0 / 415.8 / 243.1 |
| 3 | 184.6 | 254.4 | 151.0 | 352.8 / 501.9 / 283.7 |

With 8 elements code 255 wide would be about 0.18 ns earlier at ss_cold, about 4.38 ns
against the 4.56 ns of the present macro, and with 5 about 4.19 ns. Either way it stays
above 4.0 ns, so the faster path from the chain to `out` is still needed. These two delays
are estimated from the line alone, and the whole macro was not run.

### Dummy tap buffers

Each lead-in and lead-out element output except e0 carries a `tap_load`, whose buffer
drives two gates held off and 6.4 fF of padded route in every period. The charge was
measured at tt in a copy of the 11-element line whose elements 2, 6, 10 and 45 and their
dummies each had their own supply source. The charge is the integral of each source's
current over the second period, from 10.5 ns to 20.5 ns, and the power is that charge at
1.8 V and 100 MHz. The first period and the 25 ps run agree within 0.0001 mW. Three other
dummy cells were tried, each keeping the buffer's input.

| Dummy cell | Contents |
|---|---|
| `tap_load` as drawn | tap buffer, two gates held off, 2 x 3.2 fF route, 0.3 fF drop |
| buffer, output unloaded | tap buffer and 0.3 fF drop, no gates or routes |
| buffer gates only | buffer nfet with drain and source on `vss`, pfet with drain and source on `vdd`, 0.3 fF drop |
| buffer gates only, 0.3 fF added | the same, with 0.6 fF of drop (6 um of met1 in place of 3 um) |

| Dummy cell | Element 6 (fC / mW) | Its dummy (fC / mW) | Element 6 with its dummy (mW) |
|---|---|---|---|
| `tap_load` as drawn | 82.0 / 0.0148 | 21.2 / 0.0038 | 0.0186 |
| buffer, output unloaded | 81.9 / 0.0147 | 4.2 / 0.0008 | 0.0155 |
| buffer gates only | 81.0 / 0.0146 | below 0.1 / below 0.00001 | 0.0146 |
| buffer gates only, 0.3 fF added | 81.7 / 0.0147 | below 0.1 / below 0.00001 | 0.0147 |

The dummies on elements 2, 10 and 45 read the same as that on element 6. Element 2 reads
0.0187 mW, element 10 0.0147 mW and lead-out element 45 0.0106 mW with the drawn dummy.

The dummy's input load must stay as it is, because it sets the timing of the lead-in and
lead-out nodes against the tapped ones. The buffer with its output unloaded switches faster,
probably putting more of its Miller charge inside the input edge, and e1 - e0 moves up by
0.07 to 0.13 LSB. The bare gates lack that Miller charge, and e1 - e0 moves down by 0.06
to 0.12 LSB. The bare gates with 0.3 fF added hold e1 - e0 within 0.03 LSB and the last
step within 0.01 LSB of the drawn cell at every corner and length tried, with e0 0.5 to
2.0 ps later.

| Dummy cell | Lead-in elements | e1 - e0, tt / ss_cold / ff_hot | Largest step error, tt / ss_cold / ff_hot | Last step, tt / ss_cold / ff_hot | ref to e0, tt / ss_cold / ff_hot (ps) |
|---|---|---|---|---|---|
| `tap_load` as drawn | 11 | +0.030 / +0.036 / +0.024 | +0.057 / -0.072 / -0.065 | +0.031 / +0.028 / +0.046 | 537.4 / 756.3 / 434.7 |
| `tap_load` as drawn | 8 | +0.055 / +0.033 / +0.043 | -0.076 / +0.231 / -0.060 | +0.026 / +0.025 / +0.045 | 407.1 / 573.3 / 329.5 |
| `tap_load` as drawn | 5 | +0.140 / -0.230 / +0.157 | +0.357 / +1.263 / +0.198 | +0.017 / +0.018 / +0.039 | 276.2 / 389.4 / 223.8 |
| buffer, output unloaded | 11 | +0.146 / +0.167 / +0.128 | +0.146 / +0.167 / +0.128 | +0.025 / +0.025 / +0.048 | 540.0 / 760.5 / 436.8 |
| buffer, output unloaded | 8 | +0.171 / +0.153 / +0.148 | +0.171 / -0.245 / +0.148 | +0.023 / +0.022 / +0.048 | 408.8 / 576.0 / 330.9 |
| buffer, output unloaded | 5 | +0.273 / -0.156 / +0.284 | +0.322 / +1.361 / +0.284 | +0.011 / +0.014 / +0.036 | 276.9 / 390.7 / 224.5 |
| buffer gates only | 11 | -0.074 / -0.080 / -0.084 | -0.076 / -0.080 / -0.084 | +0.036 / +0.033 / +0.055 | 535.2 / 752.7 / 433.2 |
| buffer gates only | 8 | -0.052 / -0.087 / -0.069 | +0.056 / +0.150 / -0.069 | +0.034 / +0.032 / +0.050 | 405.7 / 570.9 / 328.5 |
| buffer gates only | 5 | +0.054 / -0.340 / +0.096 | +0.264 / +1.210 / -0.120 | +0.022 / +0.022 / +0.047 | 275.5 / 388.2 / 223.4 |
| buffer gates only, 0.3 fF added | 11 | +0.022 / +0.051 / -0.003 | +0.058 / +0.051 / +0.052 | +0.029 / +0.031 / +0.052 | 538.7 / 758.3 / 435.9 |
| buffer gates only, 0.3 fF added | 8 | +0.052 / +0.044 / +0.016 | +0.057 / +0.189 / +0.056 | +0.031 / +0.026 / +0.047 | 408.1 / 574.7 / 330.4 |
| buffer gates only, 0.3 fF added | 5 | +0.144 / -0.230 / +0.179 | +0.305 / +1.277 / +0.179 | +0.018 / +0.018 / +0.035 | 276.8 / 390.1 / 224.3 |

Use the bare gates with the drop wire lengthened to 6 um. Note that the buffer with its
output unloaded takes the largest step error at 8 elements to -0.245 LSB at ss_cold.

### Power

The supply of the whole copy of `line_steps.sp` (line, tap select, mux, chains and the
reference buffer) over the second period at tt:

| Lead-in elements | `tap_load` as drawn (mW) | Buffer, output unloaded (mW) | Buffer gates only, 0.3 fF added (mW) |
|---|---|---|---|
| 11 | 1.0710 | 1.0308 | 1.0205 |
| 8 | 1.0155 | 0.9848 | 0.9768 |
| 5 | 0.9599 | 0.9384 | 0.9327 |

Each lead-in element cut with its drawn dummy saves 0.0185 mW, and each dummy changed to
the bare gates with 0.3 fF saves 0.0039 mW. Eight lead-in elements with the new dummy on
the 7 lead-in and 3 lead-out outputs save 0.094 mW and 183 ps at ss_cold against the drawn
line, so the macro's 2.10 mW would come to about 2.01 mW at tt. The `power` bench was not
run on either change. The 8 `tap_load` cells of the tap select (e17 to e31, odd) are of the
same kind and would save about 0.031 mW more, but they sit on timed taps and were not
simulated.

When you shorten the line, change `benches/line_piece.spice` with it, because it holds its
own copy of the 11-element lead-in for the `interp` bench.
