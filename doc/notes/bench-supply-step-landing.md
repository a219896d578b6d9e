# Supply-step figure not resolved, and stepped at one point of the line

## Symptom

`supply_step` read a span change of 4.71 % at ss_cold against the 5 % limit with the step
landing as the edge passed e8. The same bench solved with KLU instead of Sparse read
4.31 %, so the figure moved by more than its margin with the solver alone.

## Cause

At a 50 ps maximum step each of the three spans carries a few picoseconds of solver
scatter, which is a large part of the 20 to 30 ps that a 20 mV step moves a 920 ps span.
The step also landed at one point of the line only, and an earlier landing leaves more of
the wavefront to run at the stepped supply.

## Fix

The maximum step was halved until halving it again moved the figure by less than a tenth
of its margin. These runs were made with `signoff sim` on copies of the bench at ss_cold,
on the schematic of the first cut with KLU, landing at e8:

| Maximum step | span_change_pct |
|---|---|
| 50 ps | 4.21 |
| 25 ps | 3.86 |
| 12 ps | 3.87 |
| 6 ps | 3.88 |

At 25 ps the bench was then run with the step landing as the edge passed e0, e8, e16 and
e24 (the probe run for e24 was lengthened to 16 ns, because the edge reaches e24 after the
14 ns that the others use):

| Landing | span_quiet_ps | span_rising_ps | span_falling_ps | span_change_pct |
|---|---|---|---|---|
| e0 | 922.05 | 892.04 | 961.15 | 4.24 |
| e8 | 922.05 | 894.60 | 957.63 | 3.86 |
| e16 | 922.05 | 901.39 | 949.07 | 2.93 |
| e24 | 922.05 | 910.10 | 940.82 | 2.04 |

The bench in CI steps at 25 ps and lands the step at e0, the worst landing. These figures
are from the circuit before the slope controls and the tap path were redesigned; the CI run
gives the figure of the present circuit.
