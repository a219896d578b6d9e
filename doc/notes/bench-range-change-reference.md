# Range-change check compared against an old period

## Symptom

The first sign-off run counted one error in `function` at ff_hot and one in `duty` at
ss_cold with 45 % duty. In both the first edge after a range change was 1.6 LSB and
1.0 LSB away from the settled edge of the same code.

## Cause

The check took as the settled edge the first period of that code and range in the run,
which lay eleven and five periods earlier. The same code repeated in the period right
after the range change landed within 0.4 LSB of the first edge, so the range change itself
moved the edge by less than half an LSB. What the check saw was a slow drift of the same
code over many periods (2.5 ps at ff_hot, 3.3 ps at ss_cold), which follows the code
history of the run while the bias lines settle.

## Fix

The check now compares the first edge after a range change with the next period that
repeats the same code in the same range, which every sequence places right after it. The
drift itself is recorded in the datasheet's limitations and left for the work on the
slope reference.

## Second fix

Comparing with the very next period hid any recovery longer than one period, because both
periods then move together. The check now compares the first edge after a range change
with the last of `SETTLE` periods that repeat the same code and range (two, set in
`tools/sequences.py`), and fails plainly where a sequence holds the code for fewer. The
benches warm up for three periods at their first code before any measured period, as the
bias lines of the first-cut slope controls settle with a time constant of about one
period after the operating point. With one warm-up period, `core_path` at tt read a DNL
of 0.93 LSB in the step from code 0 to code 1, which was 0.17 ps against a mean of
2.44 ps, while code 0 ran in its third period (`signoff sim`, tt, schematic).
