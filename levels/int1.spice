* ============================================================================
* int1.spice : first integrator, OTA-RC on 20 pF per side
* ============================================================================

.subckt int1 vgp vgn v1p v1n vcmi vcmo vcmc nbias avdd avss
Xcore  vgp vgn v1p v1n v1p v1n vcmi vcmo vcmc nbias avdd avss int1_core
.ends int1

* ----------------------------------------------------------------------------
* Core with the OTA outputs apart from the integrator outputs
* ----------------------------------------------------------------------------

* int1 joins outp to v1p and outn to v1n. The loop bench instantiates the
* core alone to insert its injection sources between them.
.subckt int1_core vgp vgn outp outn v1p v1n vcmi vcmo vcmc nbias avdd avss

Xota   vgp vgn outp outn vcmo nbias avdd avss ota
Xcmfb  vgp vgn vcmi vcmc nbias avdd avss icmfb

* C1, four 5 pF plates per side, interleaved in their own leaf
Xcap   vgp vgn v1p v1n avss int1_cap

* wire load
XCw1   vgp   avss cparasitic c=20f
XCw2   vgn   avss cparasitic c=20f

.ends int1_core
