# Bias lines settle over several periods

## Symptom

The first `core_interp` run measured code 0 in the second period after the operating point.
Its first step read -4 LSB, and the slope outputs crossed 0.5 V about 6 ps later in that period
than three periods on.

## Cause

Each ramp start draws channel charge from the source gate line, and the line returns through
the reference diode with a time constant of about 9 ns (500 fF against the diode at 10 uA).
The lines therefore settle to their periodic level over roughly five periods after the bias
current appears. In steady operation every period sees the same charge, so the edges repeat.

## Fix

The core benches run four periods at a fixed code before they measure. With that the 16
interpolated steps at tt read within 0.25 LSB. Note that the first few edges after `ibias` is
turned on land a few picoseconds early or late, and whole-circuit benches should allow for the
same settling before they measure.
