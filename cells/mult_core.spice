* =============================================================================
* mult_core.spice : four-quadrant multiplier core of four VCCS cells
* =============================================================================

.subckt mult_core xp xn yp yn outp outn vs avss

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

.ends mult_core
