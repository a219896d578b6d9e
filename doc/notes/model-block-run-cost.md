# The model's first line run cost too much for CI

## Symptom

The first cut of the `model` bench ran the line, tap select, mux and chains together for
nineteen periods, one for each pair of taps in each range, so that every tap reached its
route through the real mux. At tt it had not finished after 5.5 minutes of one core, and
the bench runs at three corners with three mismatch samples each, beside the code sweep's
own characterisation.

## Cause

Every period sends the rising and the falling wavefront down all 46 elements of the line,
but only the mux needs a period for each pair of taps. The line itself gives every element
delay and every tap's arrival at the mux in one period.

## Fix

The bench now makes four short runs. The line run takes the line, tap select and mux for
one period in each range and one more period with the supply 20 mV up (56 s at tt). The mux
run drives all 17 mux inputs from kit buffers and times each tap to its route in nine
periods (14 s). The core run drives the chains and the extracted core from kit buffers a
coarse step apart, for codes 0, 4, 8, 12 and 16 with each route early, in both ranges
(24 periods, about 3.5 minutes). A tap's time to the output is its arrival at the mux, plus
its own trip through the mux, plus its route's core delay, each measured at the node where
the next run starts, so the kit buffers' own mismatch stays out. Each run feeds its supply
through the benches' package (0.5 ohm and 0.5 nH) and the macro's decoupling. A whole model
run took 5.8 minutes at tt with three samples side by side (`signoff sim`, 2026-12-22, before
the package was added).
