* full_scale_tran.sp : whole modulator at +-FS, an overload and its recovery
*
* benches/full_scale.py puts the corner header, the cells and the inputs of
* the four phases (x and y of each, differential volts) ahead of this text.
* The phases change 10 ns before the clock edges that start them, at clocks
* 120, 240 and 270 (dapwatt/overload.py).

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
* Inputs through 10 kOhm, 5 ns edges
* ---------------------------------------------------------------------------
.param tb=120.485u tc=240.485u td=270.485u tedge=5n
Vxp xp_s 0 PWL(0 {1.55+xa/2} {tb} {1.55+xa/2} {tb+tedge} {1.55+xb/2}
+              {tc} {1.55+xb/2} {tc+tedge} {1.55+xc/2} {td} {1.55+xc/2} {td+tedge} {1.55+xd/2})
Vxn xn_s 0 PWL(0 {1.55-xa/2} {tb} {1.55-xa/2} {tb+tedge} {1.55-xb/2}
+              {tc} {1.55-xb/2} {tc+tedge} {1.55-xc/2} {td} {1.55-xc/2} {td+tedge} {1.55-xd/2})
Vyp yp_s 0 PWL(0 {2.30+ya/2} {tb} {2.30+ya/2} {tb+tedge} {2.30+yb/2}
+              {tc} {2.30+yb/2} {tc+tedge} {2.30+yc/2} {td} {2.30+yc/2} {td+tedge} {2.30+yd/2})
Vyn yn_s 0 PWL(0 {2.30-ya/2} {tb} {2.30-ya/2} {tb+tedge} {2.30-yb/2}
+              {tc} {2.30-yb/2} {tc+tedge} {2.30-yc/2} {td} {2.30-yc/2} {td+tedge} {2.30-yd/2})
Rxp xp_s xp 10k
Rxn xn_s xn 10k
Ryp yp_s yp 10k
Ryn yn_s yn 10k

* ---------------------------------------------------------------------------
* Device under test in plain mode (chop low), bit loaded by a decimator input
* ---------------------------------------------------------------------------
Xdut avdd 0 dvdd xp xn yp yn refp refn clk 0 bit dapwatt
Xload_bit bit 0 cparasitic c=10f

* integrators start at their output common mode, as in modulator_tran.sp
.ic v(xdut.v1p)=1.5 v(xdut.v1n)=1.5 v(xdut.v2p)=1.5 v(xdut.v2n)=1.5

.control
set num_threads=1
set wr_vecnames
save v(bit) v(xdut.v1p) v(xdut.v1n) v(xdut.vgp) v(xdut.vgn) v(xdut.v2p) v(xdut.v2n)
* C1 is read up to 0.9 us after edge 400, the end of the last window
tran 2n 401.5u 0 10n
wrdata full_scale_tran.dat v(bit) v(xdut.v1p) v(xdut.v1n) v(xdut.vgp) v(xdut.vgn) v(xdut.v2p) v(xdut.v2n)
.endc
.end
