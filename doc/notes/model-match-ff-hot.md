# The model misses the transistors by up to 1.6 LSB at ff_hot

## Symptom

`codes_fine` compares the model's delay, referred to code 0, with the transistors' over
its 64 sampled codes (`model_match`, at most 1 LSB). In the clean-clone CI run of d57d6c7
(2026-12-22) it read 0.77 to 1.43 LSB over the three corners, 1.43 at ff_hot; the run of
4a3b2e8, on the decoder with registered outputs, read 0.83, 0.91 and 1.57 LSB at tt,
ss_cold and ff_hot. Both are schematic runs with the extracted core. The error at ff_hot
is a bow of about 1 LSB across the 16 intervals with a sawtooth of about 0.2 LSB over every
four codes of an interval on top; at tt and ss_cold it stays under 1 LSB.

## Attempts

1. Block runs with an ideal supply (the first cut of the `model` bench): 0.90 LSB at tt
   (`signoff sim` of `codes_fine`). The whole macro runs through the benches' package, so
   its line and core run on a supply that droops with their own current.
2. Every block run fed through the benches' package (0.5 ohm, 0.5 nH) and the macro's
   decoupling: 0.83, 0.91 and 1.57 LSB at tt, ss_cold and ff_hot (CI run of 4a3b2e8), and
   1.43 LSB at ff_hot in the CI run of d57d6c7. This is the present bench.
3. Each route's weights referred to the other route's code 0 with the idle route late, as
   the macro runs code 16 (two steps later, not early): 1.12, 0.73 and 1.71 LSB
   (`signoff sim` of `codes_fine` at each corner, 2026-12-22). The idle route moved the
   code-16 edge by +1.66 and +1.97 ps at tt, -1.24 and -0.34 ps at ss_cold and +0.57 and
   +0.85 ps at ff_hot (route a, route b), so the way the idle route is driven matters, but
   this choice made tt and ff_hot worse and was not kept.

## Cause, as far as it was found

The sawtooth has the period of the interpolator's pairs and matches the interval-boundary
effect of finding F10: the route that carries no weight at code 16 moves the output, and
the core run that gives the weights drives it from kit buffers, not from the macro's line.
The bow across the intervals is not explained. The element delays come from one period
of the line in each range, while the macro runs the same line every period with the
chains and slope controls drawing current as the edge passes, so a droop that the line run
does not see would stretch every interval alike. No run has yet split the bow between the
line and the core.

## Status

The logic rows of the drawn core were later drawn as mirror images (note on the core's
route offset), and the clean-clone CI run of ba98a2f read 0.73, 0.55 and 1.16 LSB at tt,
ss_cold and ff_hot. `model_match` stands on the pending list at 1.16 LSB (ff_hot). The next
step is a run at ff_hot that gives the model the element delays measured inside the whole
macro (from the code sweep's own tap edges) and compares again, which splits the bow
between the line parameters and the core weights. The interval-boundary fix of finding F10
should remove the sawtooth.
