# Interpolated DNL at ff_hot on the extracted core

## Symptom

`core_interp` at ff_hot on the extracted core (nominal devices) read 0.53 LSB with either
input early, against the 0.5 LSB limit. The steps grew from 0.47 ps at code 0 to 1.33 ps at
code 15, the LSB was 1.0 ps against the 30 ps coarse step of the bench, and each ramp took
595 ps from 90 to 10 %. The schematic of the same circuits, in the same bench and corner, read
0.19 LSB, an LSB of 1.42 ps and 369 ps ramps. At tt the extracted core read 0.34 LSB with
514 ps ramps.

## Cause

Magic's capacitance extraction puts 86 fF of wiring on each slope output and 71 fF on each
slope input, where the schematic of the slope control holds 8 fF on the output and none on
the input. The starved current then takes about 60 % longer to pull the heavier output down,
so both inputs move together through most of the interval and the summed edge no longer
divides the step evenly.

## Fix

None in the layout, whose tracks are already short and symmetric. The slope controls must be
sized against the extracted netlist rather than the wire estimates, and the `interp` row
stands open until a run on the extracted core meets it at every corner.
