# Mux pass gate without its wide pfet

## Design

In the mux, each slice's isolating inverter drives the timed rising edge through the
slice's transmission gate onto its route's bus. The restoring stage after the bus has a
5.04 um nfet and a pfet of a quarter of that width or less, so it trips low on the rising bus.

## Symptom

With a low restoring threshold the rising bus seemed to need only the pass nfet, so a
trial cut the pass pfet to 0.42 um and kept a 2.52 um nfet. It made the tap path worse
than with a wide pfet. A nominal run at tt shifted the threshold of each device on one
tap's path by 10 mV and read the change of the chain output edge. Scaled by each device's
threshold sigma from the kit's mismatch expression, the path sigma came to 3.4 ps, against
1.6 to 1.8 ps for the trials that kept a wide pfet. The pass nfet alone gave 2.3 ps and the
restoring nfet 2.1 ps.

## Cause

The pass nfet loses its overdrive as the bus rises, so it carries the edge slowly and
with a strong dependence on its own threshold. The pfet's source is the isolated node,
which is already high when the bus starts to move, so the pfet conducts with its full
gate drive through the whole edge. A slow bus also makes the restoring stage's threshold
offset count for more.

## Fix

The pass pfet carries the timed edge (5.04 um) and the nfet is 1.26 um, enough to start
the edge and pass the untimed falling one. A wider nfet added more junction to the bus
than drive.
