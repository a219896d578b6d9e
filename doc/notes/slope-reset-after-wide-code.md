# Slope reset after a wide code

## Symptom

With the redesigned tap path and the core simulated from its extraction, a probe of the
whole circuit holding code 255 in the wide range at ss_cold (`tran 20p`, 50 % duty) showed
two output pulses a period: the timed edge, and a second pulse starting 0.38 ns after each
rising reference edge. The `duty` bench at ss_cold counted 4 errors at 45 % duty and 9 at
55 %.

## Cause

After the reference falls, the falling wavefront reaches the late taps of code 255 wide
about 3.1 ns later at ss_cold, and the tap path's falling edge then resets the slope
controls. Their outputs must be back high before the next rising reference edge, or the
output stage, blanked by the reference alone, passes the summed edge that is still high.
Two changes had eaten the margin, measured as the time from the falling reference edge to
the later mid-rail crossing of the two slope outputs' reset:

| Circuit (probe, ss_cold, code 255 wide) | Falling `ref` to reset (ns) | Margin to the next rising `ref` at 50 % duty (ns) |
|---|---|---|
| first-cut tap path, schematic core | 4.34 | 0.66 |
| first-cut tap path, extracted core | 4.68 | 0.32 |
| redesigned tap path, minimum untimed devices, extracted core | 6.39 | -1.39 |
| redesigned tap path, untimed devices as now, extracted core | 4.97 | 0.03 |

The redesigned tap path had made every untimed device minimum, so the falling edge crossed
the loaded buses and chains slowly. The extraction adds about 100 fF of wiring on each
slope output and 136 fF on each slope input, which slows the reset pfet too.

## Fix

The untimed devices of the tap path are back to half to two thirds of the timed width
(the table in the note on the tap path offset). The reference buffer now releases the
output blanking late: `ref_blank` is a NOR of the inverted reference and a copy delayed by
four long inverters, so it falls with `ref` and rises 1.32 ns after it at ss_cold and 0.67 ns
after it at ff_hot (probe runs). The code-0 edge comes later than that at every corner, so
the timed edge never meets the blanking. In the probe at ss_cold the reset of code 255 wide
now ends 1.0 ns before the blanking is released at 55 % duty, and the extra pulse is gone.

The full-scale delay of the wide range stays above the 4.5 ns high time of a 45 % duty
reference at ss_cold (4.77 ns in the probe), so `function_duty` still misses at 45 %.
Shorter slope-output and slope-input wiring in the drawn core is the remaining lever.
