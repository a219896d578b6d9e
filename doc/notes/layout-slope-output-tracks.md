# Slope control tracks unequal between a and b

## Symptom

The first drawing of the slope controls placed all sixteen fingers, with their gate dummies,
in one row about 230 um long, and ran every net above it on a met2 track in name order. In
`core_interp` at tt on the extracted core (nominal devices), the ramp on `sb` took 620 to
630 ps from 90 to 10 % against 556 to 563 ps on `sa`. With input b early, the sixteen codes of
the interval spanned -0.08 ps and the DNL read 4.45 LSB. The schematic of the same circuits
read 334 ps on both ramps and 0.066 LSB.

A later drawing with equal tracks still read an LSB of 1.81 ps with input a early and 1.61 ps
with input b early in `core_interp` at ff_hot (extracted, nominal), where the schematic read
1.87 ps both ways. A difference in the interval span between the two routes alternates the
LSB of even and odd intervals.

## Cause (not isolated)

The twins lay in different surroundings. In the first drawing Magic's capacitance extraction
gave 111.8 fF of wiring on `ina` against 117.5 fF on `inb`, and 30.5 fF between `sa` and `sb`,
which lay on neighbouring tracks. In the later drawing the tracks matched, but the met1
columns that join the channels of the two rows did not: the internal node of the `a` hold
driver carried 37.4 fF and that of the `b` driver 39.7 fF, and `icas_a` 131.8 fF against
`icas_b` 135.9 fF. Which difference moved the ramps was not separated by further runs.

## Fix

Each `a` net and its `b` twin (`sa` and `sb`, `ina` and `inb`, the bias lines and the internal
nodes) now run on tracks of equal length, each between two vss shields, and every stub of the
lower twin runs on to the upper twin's track, so both cross the same tracks. The columns that
join the channels stand in twin pairs between vss shield columns. The gate dummies of the
fingers, while the schematic had them, stood in a row of their own. In the present drawing no
twin differs by more than 0.92 fF, and `sa` and `sb` couple by 4.7 fF.

| Run (`core_interp`, extracted, nominal) | LSB, a early (ps) | LSB, b early (ps) | Ramp 90 to 10 % (ps) |
|---|---|---|---|
| tt, first drawing | 3.85 | -0.08 | 556 to 630 |
| ff_hot, equal tracks | 1.81 | 1.61 | 539 to 545 |
| tt, present drawing | 1.67 | 1.66 | 513 to 516 |
| ff_hot, present drawing | 1.04 | 1.01 | 595 to 596 |

The slope control changed between these runs, so compare the two columns of one row, not
the rows.
