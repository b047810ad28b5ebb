* =============================================================================
* shift_up.spice : clock level shifter, dvdd to avdd
* =============================================================================

.subckt shift_up in out avdd dvdd avss

* input buffer on dvdd
* Thick oxide in place of the thin-oxide inverters of the first cut: with
* thin-oxide devices here, long transients of the whole modulator stalled
* with a timestep too small 1.5 ns into a clock edge. PMOS twice the NMOS
* keeps the threshold near dvdd/2.
XNI1 inb   in    avss avss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPI1 inb   in    dvdd dvdd sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNI2 inbuf inb   avss avss sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPI2 inbuf inb   dvdd dvdd sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* differential pull-downs, wide because dvdd gives them little overdrive
XN1  a     inbuf avss avss sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2  b     inb   avss avss sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled loads, long so the pull-downs win at slow and cold
XP1  a     b     avdd avdd sg13_hv_pmos w=0.5u l=2u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2  b     a     avdd avdd sg13_hv_pmos w=0.5u l=2u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverter, sized for the StrongARM clock load
* It is taken from a, whose falling edge is driven by the strong pull-down.
XNO  out   a     avss avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO  out   a     avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same load on b keeps the two latch edges alike
XND  outd  b     avss avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD  outd  b     avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load
XCinb   inb   avss cparasitic c=2f
XCinbuf inbuf avss cparasitic c=2f
XCa     a     avss cparasitic c=2f
XCb     b     avss cparasitic c=2f
XCoutd  outd  avss cparasitic c=1f

.ends shift_up
