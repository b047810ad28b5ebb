* modulator_tran.sp : whole modulator, product held at two test points
*
* benches/modulator.py puts the corner header, the cells and the inputs of the
* two phases (xa ya xb yb, differential volts) ahead of this text.

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice
.include $ROOT/levels/dapwatt.spice

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
Vavdd  avdd  0  {vdd}
Vdvdd  dvdd  0  {dvdd}
Vrefp  refp_s 0 2.55
Vrefn  refn_s 0 1.35
Rrefp  refp_s refp 100
Rrefn  refn_s refn 100

* ---------------------------------------------------------------------------
* Clock, 1 MHz, rising edges at 0.5 us + n*1 us
* ---------------------------------------------------------------------------
Vclk   clk_s 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rclk   clk_s clk 50

* ---------------------------------------------------------------------------
* Inputs through 10 kOhm, 5 ns edges, phase change ending 10 ns before the
* edge of clock 220, the first of the second phase
* ---------------------------------------------------------------------------
.param tsw=220.485u tedge=5n
Vxp xp_s 0 PWL(0 {1.55+xa/2} {tsw} {1.55+xa/2} {tsw+tedge} {1.55+xb/2})
Vxn xn_s 0 PWL(0 {1.55-xa/2} {tsw} {1.55-xa/2} {tsw+tedge} {1.55-xb/2})
Vyp yp_s 0 PWL(0 {2.30+ya/2} {tsw} {2.30+ya/2} {tsw+tedge} {2.30+yb/2})
Vyn yn_s 0 PWL(0 {2.30-ya/2} {tsw} {2.30-ya/2} {tsw+tedge} {2.30-yb/2})
Rxp xp_s xp 10k
Rxn xn_s xn 10k
Ryp yp_s yp 10k
Ryn yn_s yn 10k

* ---------------------------------------------------------------------------
* Device under test in plain mode (chop low), bit loaded by a decimator input
* ---------------------------------------------------------------------------
Xdut avdd 0 dvdd xp xn yp yn refp refn clk 0 bit dapwatt
Xload_bit bit 0 cparasitic c=10f

* Both integrators start at their output common mode. They have no DC path,
* so a plain operating point rails them, and the loop then spends some 28
* clocks recovering from overload; the startup bench covers that case.
.ic v(xdut.v1p)=1.5 v(xdut.v1n)=1.5 v(xdut.v2p)=1.5 v(xdut.v2n)=1.5

.control
set num_threads=1
set wr_vecnames
save v(bit) v(xdut.v1p) v(xdut.v1n) v(xdut.vgp) v(xdut.vgn) i(Vavdd) i(Vdvdd)
* C1 is read up to 0.9 us after edge 440, the end of the second window
tran 2n 441.5u 0 10n
wrdata modulator_tran.dat v(bit) v(xdut.v1p) v(xdut.v1n) v(xdut.vgp) v(xdut.vgn) i(Vavdd) i(Vdvdd)
.endc
.end
