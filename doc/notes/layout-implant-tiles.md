# Implant spacing between row elements

## Symptom

The first drawing of the slope-control rows failed KLayout's deck with 18 `nsdm.1` and 24
`psdm.1` errors (implant spacing under 0.38 um), all in the finger rows and the mirror rows
(`signoff run signoff/sumskew_core.toml --only drc,lvs`). After a first fix, 26 `psdm.1`
errors remained at the bottom edge of every n-well island in the finger rows.

## Cause

Each element had its own implant box, 0.125 um around its diffusion. Neighbours of unequal
height left notches and slots between boxes of the same implant, and the gap of 0.62 um
around an island left two slivers of n-implant. The island's p-implant then started 0.02 um
above the p-implant of the row's p-tap rail.

## Fix

The implants tile each row. Every element's box reaches half way to its neighbours and runs
from just above the rail to the top of the tallest element, so boxes of one kind merge and
boxes of the two kinds abut. A p-implant box in an nfet row starts inside the rail's own
p-implant, so that the two merge.
