* =============================================================================
* mult_replica.spice : replica multiplier core of the bias loop
* =============================================================================

* The replica carries the master loop's current in bias, and its outputs sit on
* the subtractor's diodes, never on the integrator's virtual grounds. It needs
* no compensators, so it stays the plain four-cell core of the schematic.

.subckt mult_replica xp xn yp yn outp outn vs avss

* product cells
X1 xp yp outp vs avss vccs
X2 xn yn outp vs avss vccs

* cross cells
X3 xn yp outn vs avss vccs
X4 xp yn outn vs avss vccs

* wire load
XCop outp avss cparasitic c=10f
XCon outn avss cparasitic c=10f
XCvs vs   avss cparasitic c=10f

.ends mult_replica
