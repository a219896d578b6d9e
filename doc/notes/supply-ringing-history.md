# Supply ringing moved the edge after a wide code

## Symptom

The `history` row read 0.34 LSB at ff_hot in the sign-off run of the present slope controls,
all of it at code 4 taken right after code 255 in the wide range (+0.73 ps against the same
code two periods later). The other codes moved by 0.04 to 0.10 LSB, and tt and ss_cold read
0.03 and 0.04 LSB.

## Cause

A probe of the history bench at ff_hot (same deck, tran 20p, nodes from the line edges to
`out` saved) showed every node up to the summing node within 0.1 ps of the settled period,
and `out` 0.73 ps late. The slope lines and the reference moved by less than 0.1 mV. The
core alone (`core_range` with code 255 wide followed by code 4 fine, ideal supply) moved by
0.05 ps. The supply behind the bench's package (0.5 ohm, 0.5 nH) still rang by about 10 mV
when the next edge came, because the long wide ramp resets late in its period, and the
output stage crossed its threshold at a different phase of that ringing. With the package
taken out of the probe, the shift fell to 0.03 ps.

The decoupling capacitor's channel sets how fast the ringing dies. At 8 um the channel
resistance was too high to damp it, and at 2 um too low.

| Decoupling (19 pF of gate) | Code 0 shift at ff_hot (ps) | Code 4 shift at ff_hot (ps) |
|---|---|---|
| 30 devices of 7/8 um | -0.21 | +0.73 |
| 60 devices of 7/4 um | -0.07 | -0.06 |
| 120 devices of 7/2 um | +0.13 | -0.74 |
| no package (probe only) | -0.03 | -0.03 |

## Fix

The decoupling capacitor now uses 60 devices of 7/4 um, the same gate area. The probe with
it read -0.03 and -0.07 ps at tt and -0.06 and -0.02 ps at ss_cold for codes 0 and 4. The
row itself is judged in the sign-off run.
