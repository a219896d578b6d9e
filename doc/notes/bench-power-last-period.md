# The power bench's last period read low

## Symptom

With the `power` bench sweeping sixteen codes in the fine range and then the same codes in
the wide range, the first run (`signoff sim signoff/sumskew.toml power --corner tt`,
2026-12-22, core extracted) read 2.1119 mW in the wide range against 2.1185 mW in the fine
range, so the bench picked the fine range. The last period, code 255 wide, drew 1.996 mW
against about 2.2 mW for its neighbours.

## Cause

The stimulus changed code and range in every measured period except the last. The
decoder then switched no select on the last falling `ref` edge, and that period carried
less charge than the others. The fine-range bench before it had the same flaw in its own
last period.

## Fix

The inputs wrap to the first step (code 0 fine) after the last measured period
(`WRAP` in `tools/sequences.py`), so every measured period loads a new code and range. A
second run read 2.1185 mW (fine) and 2.1253 mW (wide), with 2.211 mW in the last period.
The wrap costs no simulated time.
