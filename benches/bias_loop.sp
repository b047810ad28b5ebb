* bias_loop.sp : return ratio of the bias master loop, double injection

* The replica tail in bias drives rvs, the replica core takes rvs as its
* source node, and its outputs return through the subtractor and the master
* diode to ntail. The loop is broken at rvs between the two cells, which are
* apart at the top level, with a series voltage and then a shunt current.
* benches/loop_post.py combines the two ratios and prints the figures.

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

Vavdd  avdd   0 {vdd}
Vdvdd  dvdd   0 {dvdd}
Vrefp  refp_s 0 2.55
Vrefn  refn_s 0 1.35
Rrefp  refp_s refp 100
Rrefn  refn_s refn 100

* ---------------------------------------------------------------------------
* Loop under test and its break
* ---------------------------------------------------------------------------

Xbias  refp refn rxp rxn ryp ryn routp routn rvs_tail nbias pbias ndac pdac ntail vcmi vcmo
+      avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs_core 0 mult_replica

* tail side drives, core side loads
Vz     rvs_core rvs_tail dc 0 ac 0
Iz     0        rvs_core dc 0 ac 0

* ---------------------------------------------------------------------------
* Loads on ntail, nbias, ndac and pdac as the modulator has them
* ---------------------------------------------------------------------------

* multiplier at zero inputs through 10 kOhm, with its tail and compensators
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

* integrators and comparator, clock held low
Xint1  vgp vgn v1p v1n vcmi vcmo vcmc nbias avdd 0 int1

* An rppd pair of about 1 MOhm across each C1, as in mult_dc, sets the DC
* state of int1. With only the 100 MOhm below, the operating point was not
* found once the multiplier block was simulated extracted.
XRfp1  v1n fp1 0 rppd w=1u l=1923u
XRfp2  fp1 vgp 0 rppd w=1u l=1923u
XRfn1  v1p fn1 0 rppd w=1u l=1923u
XRfn2  fn1 vgn 0 rppd w=1u l=1923u

Xint2  v1p v1n v2p v2n vcmo nbias avdd 0 int2
Vclk   clk_s 0 0
Rclk   clk_s clk 50
Xcomp  v2n v2p clk q qb bit avdd dvdd 0 comp
XCbit  bit 0 cparasitic c=10f

* With the clock low, the operating point leaves the SR latch at its balance
* point (q and qb near 2.8 V at tt), since a nodeset is lost in gmin stepping.
* Only the DAC switch gates follow it, and ndac and pdac see the gates of the
* DAC unit devices alone.

* The DAC outputs are held at the virtual-ground level by a source. With a
* fixed bit the cell would put 10 uA of differential current on C1, which
* nothing here returns. Its bias gates and its switch gates load ndac, pdac,
* q and qb as in the modulator.
Xdac   q qb dacp dacn ndac pdac avdd 0 dac
Vdacp  dacp 0 2.0
Vdacn  dacn 0 2.0

* The modulator sets the DC state of both integrators through the DAC. Here
* 100 MOhm across each C1 and 10 MOhm across each C2 branch do it.
Rdc1p  v1n vgp 100meg
Rdc1n  v1p vgn 100meg
Rdc2p  v2n xint2.xcore.g2p 10meg
Rdc2n  v2p xint2.xcore.g2n 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let itail = i(Vz)
let vrvs = v(rvs_core)
let vrp = v(routp)
let vrn = v(routn)
echo "op: replica tail $&itail A, rvs $&vrvs V, routp $&vrp V, routn $&vrn V"

* ---------------------------------------------------------------------------
* Two injections
* ---------------------------------------------------------------------------

alter @Vz[acmag] = 1
ac dec 40 10 1g
alter @Vz[acmag] = 0
alter @Iz[acmag] = 1
ac dec 40 10 1g

* ---------------------------------------------------------------------------
* Ratios
* ---------------------------------------------------------------------------

let tv = -ac1.v(rvs_tail) / ac1.v(rvs_core)
let ia = -ac2.i(Vz)
let ti = -ia / (ia + 1)
wrdata master.dat tv ti
.endc

.end
