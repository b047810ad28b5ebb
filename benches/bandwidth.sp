bandwidth
* =============================================================================
* bandwidth.sp : product response and input capacitance of the multiplier
* =============================================================================

.include $ROOT/levels/int1.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
Vavdd avdd 0 {vdd}
Vrefp refp 0 2.55
Vrefn refn 0 1.35

* -----------------------------------------------------------------------------
* Blocks as mult_dc has them
* -----------------------------------------------------------------------------
* Vmp and Vmn read the current that the core takes from each virtual ground.
Xbias refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep  rxp rxn ryp ryn routp routn rvs 0 mult_replica
Xcin  yp yn cyp cyn 0 avdd avdd chop_in
Xdut  xp xn cyp cyn cop con vs vcmc avdd 0 mult_core
Xcout cop con outp outn 0 avdd avdd chop_out
Xtail vs ntail 0 mult_tail
Vmp   vgp outp 0
Vmn   vgn outn 0
Xint1 vgp vgn v1p v1n vcmi vcmo vcmc nbias avdd 0 int1

* -----------------------------------------------------------------------------
* Inputs through 10 kOhm
* -----------------------------------------------------------------------------
* Both inputs sit at +0.25 V, so each path has a gain. The control block
* drives one input differentially at a time.
.param xcm=1.55 ycm=2.30
Vx   xdiff 0 dc 0.25 ac 0
Vy   ydiff 0 dc 0.25 ac 0
Exp  xsp 0 vol='xcm+v(xdiff)/2'
Exn  xsn 0 vol='xcm-v(xdiff)/2'
Eyp  ysp 0 vol='ycm+v(ydiff)/2'
Eyn  ysn 0 vol='ycm-v(ydiff)/2'
Rxp  xsp xp 10k
Rxn  xsn xn 10k
Ryp  ysp yp 10k
Ryn  ysn yn 10k

* -----------------------------------------------------------------------------
* DC feedback across C1
* -----------------------------------------------------------------------------
* About 100 kOhm a side, as on the grid of mult_dc, holds v1 near its level
* at this product.
XRp1 v1n fp1 0 rppd w=1u l=192.3u
XRp2 fp1 vgp 0 rppd w=1u l=192.3u
XRn1 v1p fn1 0 rppd w=1u l=192.3u
XRn2 fn1 vgn 0 rppd w=1u l=192.3u

* -----------------------------------------------------------------------------
* DAC on its bias, outputs held at the virtual-ground level
* -----------------------------------------------------------------------------
Vq   q  0 0
Vqb  qb 0 {vdd}
Vdp  dacp 0 2.0
Vdn  dacn 0 2.0
Xdac q qb dacp dacn ndac pdac avdd 0 dac

.control
set num_threads=1

* The operating point needs the transient start of mult_dc.
optran 1 1 1 1u 500u 0

* Each path's gain is the core's differential current per volt of its input
* at the sources; dapwatt/bandwidth.py takes it over its value at 1 Hz, its
* DC gain, and reads each pin's capacitance from the current through its
* 10 kOhm source at 100 kHz under the differential drive.
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* x path
* ---------------------------------------------------------------------------
alter @Vx[acmag] = 1
ac dec 20 1 10meg
let idiff  = i(Vmp) - i(Vmn)
let ipin_p = (v(xsp) - v(xp)) / 10k
let vpin_p = v(xp)
let ipin_n = (v(xsn) - v(xn)) / 10k
let vpin_n = v(xn)
wrdata bandwidth_x.dat idiff ipin_p vpin_p ipin_n vpin_n

* ---------------------------------------------------------------------------
* y path
* ---------------------------------------------------------------------------
alter @Vx[acmag] = 0
alter @Vy[acmag] = 1
ac dec 20 1 10meg
let idiff  = i(Vmp) - i(Vmn)
let ipin_p = (v(ysp) - v(yp)) / 10k
let vpin_p = v(yp)
let ipin_n = (v(ysn) - v(yn)) / 10k
let vpin_n = v(yn)
wrdata bandwidth_y.dat idiff ipin_p vpin_p ipin_n vpin_n
.endc
.end
