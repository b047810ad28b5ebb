chop_edge
* =============================================================================
* chop_edge.sp : gate drive overlap, delay and charge of the chop edges
* =============================================================================

* ---------------------------------------------------------------------------
* Supplies and chop
* ---------------------------------------------------------------------------
* chop rises at 0.2 us and falls at 1.2 us, with 1 ns edges on the dvdd level.
Vavdd  avdd 0 {vdd}
Vdvdd  dvdd 0 {dvdd}
Vchop  chop 0 PULSE(0 {dvdd} 0.2u 1n 1n 1u 10u)
Xdrive chop ga gb avdd dvdd 0 chop_drive

* ---------------------------------------------------------------------------
* Input chopper
* ---------------------------------------------------------------------------
* y at +0.5 V through the 10 kOhm sensor sources, each core-side node loaded
* with the 7 pF of the core's y gates. These capacitors, and the sinks and
* 2.0 V sources below, stand in for mult_core and int1, so that the edge
* charge is the switches' own; the whole-loop bench chopped holds the real
* blocks on both sides of the choppers.
Vsyp   syp  0 2.55
Vsyn   syn  0 2.05
Rsyp   syp  yp  10k
Rsyn   syn  yn  10k
Xin    yp yn cyp cyn ga gb avdd chop_in
Ccyp   cyp  0 7p
Ccyn   cyn  0 7p

* ---------------------------------------------------------------------------
* Output chopper
* ---------------------------------------------------------------------------
* Sources at 2.0 V stand in for the virtual grounds. The core side sinks
* 10 uA on each side through 1 pF, its drain capacitance and wiring. Equal
* sinks keep the signal out of the edge charge, which is the switches' own.
* dapwatt/chopper.py adds the same 10 uA back to the charge it reads.
.param icore = 10u
Vvgp   vgp  0 2.0
Vvgn   vgn  0 2.0
Xout   outp outn vgp vgn ga gb avdd chop_out
Ioutp  outp 0 {icore}
Ioutn  outn 0 {icore}
Coutp  outp 0 1p
Coutn  outn 0 1p

.control
set num_threads=1
save v(dvdd) v(chop) v(ga) v(gb) i(vvgp) i(vvgn)
* The 10 ns step limit gives the figures of a 0.1 ns limit within 0.01 ns
* and 0.01 fC with a fortieth of the time points.
tran 0.1n 1.8u 0 10n
set wr_vecnames
wrdata chop_edge.dat v(dvdd) v(chop) v(ga) v(gb) i(vvgp) i(vvgn)
.endc
.end
