* startup.sp : supply ramp, loop settling and running power of the modulator
*
* The product is held at +0.5 FS, so that a live loop gives a bitstream mean
* near +0.35 and a dead one does not. benches/startup.py takes the settling
* figures from the record that this deck writes.

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice
.include $ROOT/levels/dapwatt.spice

* ---------------------------------------------------------------------------
* Supplies, reference and clock
* ---------------------------------------------------------------------------
.param tramp=10u tclk=30u
* The DC values serve the operating point, the ramps the transient.
Vavdd avdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vdvdd dvdd 0 DC {dvdd} PWL(0 0 {tramp} {dvdd})
Vrefp refp_s 0 2.55
Vrefn refn_s 0 1.35
Rrefp refp_s refp 100
Rrefn refn_s refn 100
Vclk  clk_s 0 PULSE(0 {dvdd} {tclk+0.5u} 5n 5n 495n 1u)
Rclk  clk_s clk 50

* ---------------------------------------------------------------------------
* Inputs at +0.5 FS through 10 kOhm
* ---------------------------------------------------------------------------
Vxp xp_s 0 1.80
Vxn xn_s 0 1.30
Vyp yp_s 0 2.425
Vyn yn_s 0 2.175
Rxp xp_s xp 10k
Rxn xn_s xn 10k
Ryp yp_s yp 10k
Ryn yn_s yn 10k

* ---------------------------------------------------------------------------
* Device under test and the unit-current probe
* ---------------------------------------------------------------------------
* The probe is one more nbias unit, a gate load like every consumer, read
* through its own ammeter.
Xdut avdd 0 dvdd xp xn yp yn refp refn clk 0 bit dapwatt
Xload_bit bit 0 cparasitic c=10f
Vprobe avdd probe_d 0
Xprobe probe_d xdut.nbias 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1

* unit current at the operating point, full supplies
op
let unit_current_ua = i(Vprobe) * 1e6
echo "unit_current_ua = $&unit_current_ua"

save v(xdut.vgp) v(xdut.vgn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+    v(xdut.vcmi) v(xdut.vcmo) v(bit) i(Vavdd) i(Vdvdd) i(Vprobe) v(avdd) v(dvdd)
tran 5n 150u 0 20n

* record for the settling figures
let vgcm = (v(xdut.vgp) + v(xdut.vgn)) / 2
let v1cm = (v(xdut.v1p) + v(xdut.v1n)) / 2
let v2cm = (v(xdut.v2p) + v(xdut.v2n)) / 2
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
let iunit = i(Vprobe)
wrdata startup.dat v(avdd) v(dvdd) vgcm v1cm v2cm v1d v2d v(xdut.vcmi) v(xdut.vcmo) iunit v(bit)

* power over the last 20 whole clocks
meas tran iavdd avg i(Vavdd) from=129.5u to=149.5u
meas tran idvdd avg i(Vdvdd) from=129.5u to=149.5u
meas tran vdd_end avg v(avdd) from=129.5u to=149.5u
meas tran dvdd_end avg v(dvdd) from=129.5u to=149.5u
let power_mw = -(iavdd * vdd_end + idvdd * dvdd_end) * 1e3
let iavdd_ua = -iavdd * 1e6
let idvdd_ua = -idvdd * 1e6
echo "power_mw = $&power_mw"
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
.endc
.end
