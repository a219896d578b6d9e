# Bypassed selects moved while the edge was in flight

## Symptom

The first `interp` run at tt read a DNL of 12.5 LSB. Codes 96 to 127 stepped evenly by
about 2.6 ps, but code 128 landed 214 ps late, and the wide coarse step read 13 ps
instead of about 83 ps.

## Cause

The `interp` and `tap_inl` benches drive the selects, the range and the pair enables
from sources instead of the decoder. Those sources changed 1.5 ns after the rising
reference edge, which is when the code inputs change in the decoder-driven benches. At
tt the timed edge reaches the interpolator about 2 ns after the reference, so each
period's edge was still in the mux and slope controls when the next period's selects
arrived.

## Fix

The bypassed lines now change 6 ns after the rising edge, 1 ns after the falling one, as
the decoder's outputs do. The code inputs of the decoder-driven benches still change
while the reference is high, because the decoder samples them on the falling edge.
