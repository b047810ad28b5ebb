* =============================================================================
* dac.spice : 1-bit complementary current-steering DAC
* =============================================================================

* The unit source and sink repeat the degenerated ndac and pdac diodes of bias
* device for device, so the DAC current follows the master copy over corners.
* q and qb from comp cross near avdd, so the NMOS switches make before they
* break, and srcp rises about 0.3 V in the short gap of the PMOS switches.
* Both sources stay saturated through it.
.subckt dac q qb outp outn ndac pdac avdd avss

* PMOS half, sources I_U into outp when q is high
* unit source as XMPD in bias, switches small and at minimum length for low charge
XRP  avdd sp    avss rppd w=2u l=308u
XMP  srcp pdac  sp   avdd sg13_hv_pmos w=120u l=10u ng=8 as=27.3p ad=22.8p ps=153.64u pd=123.04u
XSP1 outp qb    srcp avdd sg13_hv_pmos w=1u   l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XSP2 outn q     srcp avdd sg13_hv_pmos w=1u   l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* NMOS half, sinks I_U from outn when q is high
* unit sink as XMND in bias, switches wider since their gates see only about
* 1.3 V of drive above a 2 V source
XMN  srcn ndac  sn   avss sg13_hv_nmos w=22u  l=10u  ng=1 as=7.48p ad=7.48p ps=44.68u pd=44.68u
XRN1 sn   rn    avss rppd w=2u l=384u
XRN2 rn   avss  avss rppd w=2u l=384u
XSN1 outn q     srcn avss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN2 outp qb    srcn avss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends dac
