* int1_loop.sp : loop gains of the first integrator, Middlebrook double injection

* Each loop is broken in place and measured twice, once with a series voltage
* and once with a shunt current, both at the same point. The differential loop
* is broken between the OTA outputs and the C1 plates (antiphase sources), the
* icmfb loop at vcmc before the compensator gates, and the OTA's own CMFB loop
* across the series resistor XRst into the sense gate inside the OTA. The last
* one has no port, so its voltage injection is a floating current across XRst
* (the Norton form of a series source), scaled by a copy of that resistor.
* benches/loop_post.py combines the ratios and prints the margins.

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

* bias cell and its replica core, from the reference
Vavdd  avdd   0 {vdd}
Vdvdd  dvdd   0 {dvdd}
Vrefp  refp_s 0 2.55
Vrefn  refn_s 0 1.35
Rrefp  refp_s refp 100
Rrefn  refn_s refn 100
Xbias  refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_replica

* ---------------------------------------------------------------------------
* Device under test and its breaks
* ---------------------------------------------------------------------------

* own supply source to read the int1 current
Vaint  avdd_int 0 {vdd}
Xdut   vgp vgn oap oan v1p v1n vcmi vcmo vcmc_drv nbias avdd_int 0 int1_core

* differential break, plus side on the load
Vzp    v1p oap      dc 0 ac 0
Vzn    v1n oan      dc 0 ac 0 180
Izp    0   v1p      dc 0 ac 0
Izn    0   v1n      dc 0 ac 0 180

* icmfb break
Vzc    vcmc vcmc_drv dc 0 ac 0
Izc    0    vcmc     dc 0 ac 0

* OTA CMFB break across XRst
Iqv    xdut.xota.cms xdut.xota.cmg dc 0 ac 0
Iqi    0             xdut.xota.cmg dc 0 ac 0
Vrst   nrst 0 1
XRref  nrst 0 0 rppd w=1u l=7.8u

* ---------------------------------------------------------------------------
* Multiplier and DAC on the virtual grounds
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

* DAC stand-in, its drain capacitance only. The cell at a fixed bit would put
* 10 uA of differential current on C1, which nothing here returns.
XCdp   vgp 0 cparasitic c=0.5p
XCdn   vgn 0 cparasitic c=0.5p

* ---------------------------------------------------------------------------
* Next stages on v1
* ---------------------------------------------------------------------------

* int2 with its comparator, clock held low
Xint2  v1p v1n v2p v2n vcmo nbias avdd 0 int2
Vclk   clk_s 0 0
Rclk   clk_s clk 50
Xcomp  v2n v2p clk q qb bit avdd dvdd 0 comp
XCbit  bit 0 cparasitic c=10f

* With the clock low, the operating point leaves the SR latch at its balance
* point (q and qb near 2.8 V at tt), since a nodeset is lost in gmin stepping.
* The latch sits behind the StrongARM reset switches, so v2 does not see it.

* The DAC that q and qb drive has its outputs held at the virtual-ground
* level by a source, for the reason above. It loads q and qb with its gates.
Xdac   q qb dacp dacn ndac pdac avdd 0 dac
Vdacp  dacp 0 2.0
Vdacn  dacn 0 2.0

* The modulator sets the DC state of v1 and v2 through the DAC. Here 1 MOhm
* in series with 1 MH across each C1, and 10 MOhm across each C2 branch, do
* it. The inductor opens the C1 path above 1 Hz, so the int1 loops barely see
* it, while the operating point gets the 1 MOhm that the extracted core needs
* to converge. A 0.5 V source, the step from vcmo to vcmi, keeps common-mode
* current out of the virtual grounds (1.5 nA at tt).
Vdcp   xdcp v1n  0.5
Rdcp   xdcp ldcp 1meg
Ldcp   ldcp vgp  1meg
Vdcn   xdcn v1p  0.5
Rdcn   xdcn ldcn 1meg
Ldcn   ldcn vgn  1meg
Rdc2p  v2n xint2.xcore.g2p 10meg
Rdc2n  v2p xint2.xcore.g2n 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let rstop = 1 / abs(i(Vrst))
let vgcm = (v(vgp) + v(vgn)) / 2
let v1cm = (v(v1p) + v(v1n)) / 2
let v1dm = v(v1p) - v(v1n)
let v2cm = (v(v2p) + v(v2n)) / 2
let vcmc_op = v(vcmc)
let iint1 = -i(Vaint)
let vq = v(q)
echo "op: virtual grounds $&vgcm V, v1 $&v1cm V (differential $&v1dm V), v2 $&v2cm V, vcmc $&vcmc_op V, int1 supply $&iint1 A, q $&vq V"

* ---------------------------------------------------------------------------
* Six injections
* ---------------------------------------------------------------------------

alter @Vzp[acmag] = 0.5
alter @Vzn[acmag] = 0.5
ac dec 40 10 1g
alter @Vzp[acmag] = 0
alter @Vzn[acmag] = 0
alter @Izp[acmag] = 0.5
alter @Izn[acmag] = 0.5
ac dec 40 10 1g
alter @Izp[acmag] = 0
alter @Izn[acmag] = 0

alter @Vzc[acmag] = 1
ac dec 40 10 1g
alter @Vzc[acmag] = 0
alter @Izc[acmag] = 1
ac dec 40 10 1g
alter @Izc[acmag] = 0

let iq = 1 / op1.rstop
alter @Iqv[acmag] = iq
ac dec 40 10 1g
alter @Iqv[acmag] = 0
alter @Iqi[acmag] = 1
ac dec 40 10 1g

* ---------------------------------------------------------------------------
* Ratios
* ---------------------------------------------------------------------------

let tv = -(ac1.v(oap) - ac1.v(oan)) / (ac1.v(v1p) - ac1.v(v1n))
let ia = ac2.i(Vzn) - ac2.i(Vzp)
let ti = -ia / (ia + 1)
wrdata dm.dat tv ti

let tv = -ac3.v(vcmc_drv) / ac3.v(vcmc)
let ia = -ac4.i(Vzc)
let ti = -ia / (ia + 1)
wrdata cm_icmfb.dat tv ti

let tv = -(ac5.v(xdut.xota.cmg) - 1) / ac5.v(xdut.xota.cmg)
let ia = (ac6.v(xdut.xota.cms) - ac6.v(xdut.xota.cmg)) / op1.rstop
let ti = -ia / (ia + 1)
wrdata cm_ota.dat tv ti
.endc

.end
