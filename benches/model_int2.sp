model_int2
* =============================================================================
* model_int2.sp : second integrator response from v1 to v2
* =============================================================================

.include $ROOT/levels/int2.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
Vavdd  avdd   0 {vdd}
Vdvdd  dvdd   0 {dvdd}
Vrefp  refp_s 0 2.55
Vrefn  refn_s 0 1.35
Rrefp  refp_s refp 100
Rrefn  refn_s refn 100
Xbias  refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_replica

* -----------------------------------------------------------------------------
* Input and device under test
* -----------------------------------------------------------------------------
* int1 stands as a source at its output common mode, as in int2_loop. The
* 5 mV difference puts v2 near 0.4 V through the DC path below.
V1p    v1p 0 dc 1.5025 ac 0.5
V1n    v1n 0 dc 1.4975 ac 0.5 180
Xdut   v1p v1n v2p v2n vcmo nbias avdd 0 int2

* 10 MOhm in series with 1 GH across each feedback branch sets the DC state
* of v2 and opens above 0.01 Hz, so the response above 1 kHz is the
* integrator's own.
Rdcp   v2n ldcp 10meg noisy=0
Ldcp   ldcp xdut.xcore.g2p 1g
Rdcn   v2p ldcn 10meg noisy=0
Ldcn   ldcn xdut.xcore.g2n 1g

* -----------------------------------------------------------------------------
* Load
* -----------------------------------------------------------------------------
* comparator with its clock held low, and the DAC on q and qb with its
* outputs held at the virtual-ground level
Vclk   clk_s 0 0
Rclk   clk_s clk 50
Xcomp  v2n v2p clk q qb bit avdd dvdd 0 comp
XCbit  bit 0 cparasitic c=10f
Xdac   q qb dacp dacn ndac pdac avdd 0 dac
Vdacp  dacp 0 2.0
Vdacn  dacn 0 2.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let v2_dc_v = v(v2p) - v(v2n)
print v2_dc_v

* The response is fitted by dapwatt/model_fit.py.
ac dec 10 1k 300k
let h = (v(v2p) - v(v2n))/(v(v1p) - v(v1n))
wrdata model_int2.dat h
.endc
.end
