* ============================================================================
* int2.spice : second integrator with zero, OTA-RC
* ============================================================================

.subckt int2 v1p v1n v2p v2n vcmo nbias avdd avss
Xcore  v1p v1n v2p v2n v2p v2n vcmo nbias avdd avss int2_core
.ends int2

* ----------------------------------------------------------------------------
* Core with the OTA outputs apart from the integrator outputs
* ----------------------------------------------------------------------------

* int2 joins outp to v2p and outn to v2n. The loop bench instantiates the
* core alone to insert its injection sources between them. Input v1p feeds
* the OTA's inp and returns from v2n, so v2 = +(1 + s*Rz*C2)/(s*R2*C2) * v1.
.subckt int2_core v1p v1n outp outn v2p v2n vcmo nbias avdd avss

Xota   g2p g2n outp outn vcmo nbias avdd avss ota

* R2, 125 kOhm. Larger resistors put the pole of R2||Rz with the OTA input
* capacitance too close to the loop crossing.
XR2p   v1p   g2p  avss rppd w=1u l=485u
XR2n   v1n   g2n  avss rppd w=1u l=485u

* C2, four 5 pF plates per side, in series with Rz, 75 kOhm
XC2p1  g2p   nzp  cap_cmim w=57.7u l=57.7u
XC2p2  g2p   nzp  cap_cmim w=57.7u l=57.7u
XC2p3  g2p   nzp  cap_cmim w=57.7u l=57.7u
XC2p4  g2p   nzp  cap_cmim w=57.7u l=57.7u
XRzp   nzp   v2n  avss rppd w=1u l=291u
XC2n1  g2n   nzn  cap_cmim w=57.7u l=57.7u
XC2n2  g2n   nzn  cap_cmim w=57.7u l=57.7u
XC2n3  g2n   nzn  cap_cmim w=57.7u l=57.7u
XC2n4  g2n   nzn  cap_cmim w=57.7u l=57.7u
XRzn   nzn   v2p  avss rppd w=1u l=291u

* wire load
XCw1   g2p   avss cparasitic c=20f
XCw2   g2n   avss cparasitic c=20f
XCw3   nzp   avss cparasitic c=10f
XCw4   nzn   avss cparasitic c=10f

.ends int2_core
