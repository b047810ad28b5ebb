# Chopper drive: cross-coupled NOR pair left the modulator without an operating point

The first chopper drive made ga and gb with two cross-coupled NOR gates, the usual non-overlap stage, so that one gate could rise only after the other had fallen. Alone it settled at once. In the whole modulator, with the integrators started at 1.5 V, the transient's operating point failed at tt: dynamic and true gmin stepping and source stepping all gave up, with NaN on every node and "trouble with node refp". The same deck with ga and gb taken from ideal sources at the rails solved at once, and the drive alone solved as well. The latch is the one loop that the drive adds, so it was taken as the cause; the iterations were not traced further.

Fix: a feed-forward drive. Each gate is the AND of the shifted chop, or its inverse, and a copy delayed by two slow inverters, so a gate falls with its input and rises only after the delay. The falling gate closes its pair first, which keeps make-before-break without a loop. With it the operating point of the chopped deck solves as the plain one does.
