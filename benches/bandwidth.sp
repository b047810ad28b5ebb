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
Xdut  xp xn yp yn outp outn vs vcmc avdd 0 mult_core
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
* at the sources, taken over its value at 1 Hz, which is its DC gain. The pin
* capacitance is read at 100 kHz under the differential drive.

* ---------------------------------------------------------------------------
* x path
* ---------------------------------------------------------------------------
alter @Vx[acmag] = 1
ac dec 20 1 10meg
let hxc   = (i(Vmp) - i(Vmn)) / (i(Vmp)[0] - i(Vmn)[0])
let hx    = mag(hxc)
let cxp   = imag((v(xsp) - v(xp)) / 10k / v(xp)) / (2 * pi * frequency)
let cxn   = imag((v(xsn) - v(xn)) / 10k / v(xn)) / (2 * pi * frequency)
let x_dc_ua_per_v = mag(i(Vmp)[0] - i(Vmn)[0]) * 1e6
meas ac hx_100k  find hx  at=100k
meas ac hx_500k  find hx  at=500k
meas ac hx_1meg  find hx  at=1meg
meas ac c_xp     find cxp at=100k
meas ac c_xn     find cxn at=100k

* ---------------------------------------------------------------------------
* y path
* ---------------------------------------------------------------------------
alter @Vx[acmag] = 0
alter @Vy[acmag] = 1
ac dec 20 1 10meg
let hyc   = (i(Vmp) - i(Vmn)) / (i(Vmp)[0] - i(Vmn)[0])
let hy    = mag(hyc)
let cyp   = imag((v(ysp) - v(yp)) / 10k / v(yp)) / (2 * pi * frequency)
let cyn   = imag((v(ysn) - v(yn)) / 10k / v(yn)) / (2 * pi * frequency)
let y_dc_ua_per_v = mag(i(Vmp)[0] - i(Vmn)[0]) * 1e6
let product = hy * ac1.hx

* Ripple in phase on x and y at f adds a mean of |Hx*Hy|*cos(phase of Hx less
* that of Hy) times its power.
let ripple  = product * cos(ph(ac1.hxc) - ph(hyc))
meas ac hy_100k  find hy  at=100k
meas ac hy_500k  find hy  at=500k
meas ac hy_1meg  find hy  at=1meg
meas ac c_yp     find cyp at=100k
meas ac c_yn     find cyn at=100k
meas ac product_3db_hz when product=0.70711 fall=1
meas ac ripple_100k find ripple at=100k
meas ac ripple_500k find ripple at=500k
meas ac ripple_1meg find ripple at=1meg

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let product_100k = ac1.hx_100k * hy_100k
let product_500k = ac1.hx_500k * hy_500k
let product_1meg = ac1.hx_1meg * hy_1meg
let loss_100k_pct = (1 - product_100k) * 100
let c_xp_pf = ac1.c_xp * 1e12
let c_xn_pf = ac1.c_xn * 1e12
let c_yp_pf = c_yp * 1e12
let c_yn_pf = c_yn * 1e12
let product_3db_khz = product_3db_hz / 1e3
let x_gain_ua_per_v = ac1.x_dc_ua_per_v
echo "c_xp_pf = $&c_xp_pf"
echo "c_xn_pf = $&c_xn_pf"
echo "c_yp_pf = $&c_yp_pf"
echo "c_yn_pf = $&c_yn_pf"
echo "x_gain_ua_per_v = $&x_gain_ua_per_v"
echo "y_gain_ua_per_v = $&y_dc_ua_per_v"
echo "product_100k = $&product_100k"
echo "product_500k = $&product_500k"
echo "product_1meg = $&product_1meg"
echo "product_3db_khz = $&product_3db_khz"
echo "ripple_power_100k = $&ripple_100k"
echo "ripple_power_500k = $&ripple_500k"
echo "ripple_power_1meg = $&ripple_1meg"
echo "loss_100k_pct = $&loss_100k_pct"
.endc
.end
