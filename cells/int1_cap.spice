* ============================================================================
* int1_cap.spice : C1 plates of the first integrator
* ============================================================================

.subckt int1_cap vgp vgn v1p v1n avss

* four 5 pF plates per side; avss only ties the substrate under them
XC1p1  vgp   v1n  cap_cmim w=57.7u l=57.7u
XC1p2  vgp   v1n  cap_cmim w=57.7u l=57.7u
XC1p3  vgp   v1n  cap_cmim w=57.7u l=57.7u
XC1p4  vgp   v1n  cap_cmim w=57.7u l=57.7u
XC1n1  vgn   v1p  cap_cmim w=57.7u l=57.7u
XC1n2  vgn   v1p  cap_cmim w=57.7u l=57.7u
XC1n3  vgn   v1p  cap_cmim w=57.7u l=57.7u
XC1n4  vgn   v1p  cap_cmim w=57.7u l=57.7u

.ends int1_cap
