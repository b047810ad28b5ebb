* =============================================================================
* dac.spice : 1-bit complementary current-steering DAC
* =============================================================================

* Copy the bias units exactly and leave out rppd degeneration, because the
* units in bias carry none and a degenerated copy would not mirror them.
* q and qb from comp cross near avdd, so the NMOS switches make before they
* break, and srcp rises about 0.3 V in the short gap of the PMOS switches.
* Both sources stay saturated through it.
.subckt dac q qb outp outn ndac pdac avdd avss

* PMOS half, sources I_U into outp when q is high
* unit device copied, switches small and at minimum length for low charge
XMP  srcp pdac  avdd avdd sg13_hv_pmos w=8u l=8u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSP1 outp qb    srcp avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XSP2 outn q     srcp avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* NMOS half, sinks I_U from outn when q is high
* unit device copied, switches wider since their gates see only about
* 1.3 V of drive above a 2 V source
XMN  srcn ndac  avss avss sg13_hv_nmos w=2u l=8u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XSN1 outn q     srcn avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN2 outp qb    srcn avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load
XCps srcp avss cparasitic c=3f
XCns srcn avss cparasitic c=3f

.ends dac
