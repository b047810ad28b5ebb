* int_swing.sp : DC gain of both integrator OTAs against their output swing
*
* Both integrators sit as in the modulator, int1 on the multiplier and the
* DAC, int2 on int1. A DC path across each integrating capacitor sets the
* differential output, and a DC sweep steps it. The path carries only the
* constant DAC or R2 current, so the slope of each OTA's output against its
* own input along the sweep is its DC gain with the real load.
* benches/swing_post.py takes the slopes and finds the linear range.

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
Vavdd  avdd   0 {vdd}
Vrefp  refp_s 0 2.55
Vrefn  refn_s 0 1.35
Rrefp  refp_s refp 100
Rrefn  refn_s refn 100
Xbias  refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_replica

* ---------------------------------------------------------------------------
* Multiplier and DAC on the virtual grounds
* ---------------------------------------------------------------------------
* zero inputs through 10 kOhm; DAC held at bit 1
Vxp    xp_s 0 1.55
Vxn    xn_s 0 1.55
Vyp    yp_s 0 2.30
Vyn    yn_s 0 2.30
Rxp    xp_s xp 10k
Rxn    xn_s xn 10k
Ryp    yp_s yp 10k
Ryn    yn_s yn 10k
Xcin   yp yn cyp cyn 0 avdd avdd chop_in
Xcore  xp xn cyp cyn cop con vs vcmc avdd 0 mult_core
Xcout  cop con vgp vgn 0 avdd avdd chop_out
Xtail  vs ntail 0 mult_tail
Vq     q  0 {vdd}
Vqb    qb 0 0
Xdac   q qb vgp vgn ndac pdac avdd 0 dac

* ---------------------------------------------------------------------------
* Integrators
* ---------------------------------------------------------------------------
Xint1  vgp vgn v1p v1n vcmi vcmo vcmc nbias avdd 0 int1
Xint2  v1p v1n v2p v2n vcmo nbias avdd 0 int2

* The comparator is left out. Its inputs are the gates of the StrongARM
* pair, which load v2 with a few tens of fF and no DC current, nothing at
* 10 Hz, and with v2 near zero its latch keeps the operating point from
* converging.

* ---------------------------------------------------------------------------
* DC paths
* ---------------------------------------------------------------------------
* Each path is a source and 1 kOhm across one integrating capacitor. The
* sources stand Vtarget apart, about 0.5 V in int1 (the step from vcmi to
* vcmo) and about zero in int2, so both differential outputs sit near
* -Vtarget. An AC run through these paths would load each OTA with 1 kOhm
* into its virtual ground and read a gain near 90, so only the sweep is used.
Vtarget tgt  0    0
Vs1p   xs1p ms1p 0.5
Es1p   ms1p v1n  tgt 0 -0.5
Rs1p   xs1p vgp 1k
Vs1n   xs1n ms1n 0.5
Es1n   ms1n v1p  tgt 0 0.5
Rs1n   xs1n vgn 1k
Es2p   xs2p v2n  tgt 0 -0.5
Rs2p   xs2p xint2.xcore.g2p 1k
Es2n   xs2n v2p  tgt 0 0.5
Rs2n   xs2n xint2.xcore.g2n 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* as in model_int1: the master loop needs a transient operating point
optran 0 1 1 1u 500u 0

* Each sweep starts at zero output and walks outwards, so that every point
* starts from its neighbour's solution.
dc Vtarget 0 2.6 0.02
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let e1 = v(vgp) - v(vgn)
let e2 = v(xint2.xcore.g2p) - v(xint2.xcore.g2n)
wrdata int_swing_up.dat v1 e1 v2 e2
dc Vtarget 0 -2.6 -0.02
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let e1 = v(vgp) - v(vgn)
let e2 = v(xint2.xcore.g2p) - v(xint2.xcore.g2n)
wrdata int_swing_down.dat v1 e1 v2 e2
.endc
.end
