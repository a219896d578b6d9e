# Bench ground left floating

## Symptom

The first whole-circuit run showed every node of the macro, `out` included, at about 2 V
in the initial operating point, and `ibias` at 3.2 V.

## Cause

The benches connected the macro's `vss` port to a node named `vss`, which nothing in the
bench tied to ground, so the whole macro floated on its supply.

## Fix

Every bench connects the macro's ground port to node 0.
