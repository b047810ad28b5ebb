* int2_loop.sp : loop gains of the second integrator, Middlebrook double injection

* Each loop is broken in place and measured twice, once with a series voltage
* and once with a shunt current, both at the same point. The differential loop
* is broken between the OTA outputs and the feedback network (antiphase
* sources), and the OTA's own CMFB loop across the series resistor XRst into
* the sense gate inside the OTA. That one has no port, so its voltage injection
* is a floating current across XRst (the Norton form of a series source),
* scaled by a copy of it. Both loops are measured with the comparator clock
* held low and held high. benches/loop_post.py combines the ratios and keeps
* the worse margin of each loop.

.include $ROOT/levels/int2.spice

* ---------------------------------------------------------------------------
* Supply, bias and input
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

* int1 stands as a source at its output common mode. Its closed-loop output
* impedance is a few kOhm at the int2 crossing, against 125 kOhm of R2, and
* the real int1 would need the whole modulator to set its DC state. The 5 mV
* difference puts v2 near 0.4 V, inside its swing in the modulator, so that
* the comparator has a side to decide.
V1p    v1p 0 1.5025
V1n    v1n 0 1.4975

* ---------------------------------------------------------------------------
* Device under test and its breaks
* ---------------------------------------------------------------------------

Xdut   v1p v1n oap oan v2p v2n vcmo nbias avdd 0 int2_core

* differential break, plus side on the load
Vzp    v2p oap      dc 0 ac 0
Vzn    v2n oan      dc 0 ac 0 180
Izp    0   v2p      dc 0 ac 0
Izn    0   v2n      dc 0 ac 0 180

* OTA CMFB break across XRst
Iqv    xdut.xota.cms xdut.xota.cmg dc 0 ac 0
Iqi    0             xdut.xota.cmg dc 0 ac 0
Vrst   nrst 0 1
XRref  nrst 0 0 rppd w=1u l=7.8u

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------

* comparator as the modulator connects it, clock through 50 Ohm
Vclk   clk_s 0 {dvdd}
Rclk   clk_s clk 50
Xcomp  v2n v2p clk q qb bit avdd dvdd 0 comp
XCbit  bit 0 cparasitic c=10f

* The clock is held high first, then low. Gmin stepping drops a nodeset, so
* the operating point decides where the StrongARM and the SR latch rest. It
* found both decided at tt and fast, and both near their balance points at
* slow. The run log shows the states. The two clock levels moved no margin
* by more than 0.1 degree at any corner.

* The DAC that q and qb drive has its outputs held at the virtual-ground level
* by a source. With a fixed bit the cell would put 10 uA of differential
* current on C1, which nothing here returns. It loads q and qb with its gates.
Xdac   q qb dacp dacn ndac pdac avdd 0 dac
Vdacp  dacp 0 2.0
Vdacn  dacn 0 2.0

* The modulator sets the DC state of v2 through the loop. Here 10 MOhm across
* each feedback branch does it, and affects the loop only below about 2 kHz.
Rdcp   v2n xdut.g2p 10meg
Rdcn   v2p xdut.g2n 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let rstop = 1 / abs(i(Vrst))
let vgcm = (v(xdut.g2p) + v(xdut.g2n)) / 2
let v2cm = (v(v2p) + v(v2n)) / 2
let v2d = v(v2p) - v(v2n)
let vsb = v(xcomp.sb)
let vrb = v(xcomp.rb)
let vq = v(q)
echo "op, clock high: virtual grounds $&vgcm V, outputs $&v2cm V, v2 $&v2d V, sb $&vsb V, rb $&vrb V, q $&vq V"

* ---------------------------------------------------------------------------
* Four injections, clock high, then clock low
* ---------------------------------------------------------------------------

let iq = 1 / rstop
alter @Iqv[acmag] = iq
ac dec 40 10 1g
alter @Iqv[acmag] = 0
alter @Iqi[acmag] = 1
ac dec 40 10 1g
alter @Iqi[acmag] = 0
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

alter @Vclk[dc] = 0
op
let vsb = v(xcomp.sb)
let vrb = v(xcomp.rb)
let vq = v(q)
let vqb = v(qb)
echo "op, clock low: sb $&vsb V, rb $&vrb V, q $&vq V, qb $&vqb V"
alter @Iqv[acmag] = op1.iq
ac dec 40 10 1g
alter @Iqv[acmag] = 0
alter @Iqi[acmag] = 1
ac dec 40 10 1g
alter @Iqi[acmag] = 0
alter @Vzp[acmag] = 0.5
alter @Vzn[acmag] = 0.5
ac dec 40 10 1g
alter @Vzp[acmag] = 0
alter @Vzn[acmag] = 0
alter @Izp[acmag] = 0.5
alter @Izn[acmag] = 0.5
ac dec 40 10 1g

* ---------------------------------------------------------------------------
* Ratios
* ---------------------------------------------------------------------------

let tv = -(ac1.v(xdut.xota.cmg) - 1) / ac1.v(xdut.xota.cmg)
let ia = (ac2.v(xdut.xota.cms) - ac2.v(xdut.xota.cmg)) / op1.rstop
let ti = -ia / (ia + 1)
wrdata cm_clock_high.dat tv ti

let tv = -(ac3.v(oap) - ac3.v(oan)) / (ac3.v(v2p) - ac3.v(v2n))
let ia = ac4.i(Vzn) - ac4.i(Vzp)
let ti = -ia / (ia + 1)
wrdata dm_clock_high.dat tv ti

let tv = -(ac5.v(xdut.xota.cmg) - 1) / ac5.v(xdut.xota.cmg)
let ia = (ac6.v(xdut.xota.cms) - ac6.v(xdut.xota.cmg)) / op1.rstop
let ti = -ia / (ia + 1)
wrdata cm_clock_low.dat tv ti

let tv = -(ac7.v(oap) - ac7.v(oan)) / (ac7.v(v2p) - ac7.v(v2n))
let ia = ac8.i(Vzn) - ac8.i(Vzp)
let ti = -ia / (ia + 1)
wrdata dm_clock_low.dat tv ti
.endc

.end
