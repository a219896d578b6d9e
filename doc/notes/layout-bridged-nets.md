# Output inverter left off its channel

## Symptom

With DRC clean, LVS found 255 nets in the layout against 253 in the schematic
(`signoff run signoff/sumskew_core.toml --only drc,lvs`). The nets `out_n` of both slope
controls were unmatched, each split into the inverter's drains in the finger row and the
gates of the join logic in the logic rows.

## Cause

Neighbours in a row that share a node are joined in li, and a net whose only two nodes are
joined that way gets no track. The inverter's two drains were the only uses of `out_n` in
the finger row, so the row took it as finished, although the logic rows use it too.

## Fix

A bridged net gets a stub to its row's channel whenever any other row uses it, and the
channels of different rows are joined at the side.
