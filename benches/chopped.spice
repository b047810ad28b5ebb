* =============================================================================
* chopped.spice : whole modulator in chopped mode, for the chopped decks
* =============================================================================
* The deck that includes this after the levels sets x and y (differential
* volts) and the clock of the first chop edge, first_chop.

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
Vavdd  avdd  0  {vdd}
Vdvdd  dvdd  0  {dvdd}
Vrefp  refp_s 0 2.55
Vrefn  refn_s 0 1.35
Rrefp  refp_s refp 100
Rrefn  refn_s refn 100

* -----------------------------------------------------------------------------
* Clock, 1 MHz, rising edges at 0.5 us + n*1 us
* -----------------------------------------------------------------------------
Vclk   clk_s 0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rclk   clk_s clk 50

* -----------------------------------------------------------------------------
* Chop, as the decimator drives it
* -----------------------------------------------------------------------------
* Low until the edge of clock first_chop, then high and low for 128 clocks
* each. The decimator's register changes it 3 ns into the clock edge.
Vchop  chop_s 0 PULSE(0 {dvdd} {0.5u + first_chop*1u + 3n} 1n 1n {128u - 1n} 256u)
Rchop  chop_s chop 50

* -----------------------------------------------------------------------------
* Inputs through 10 kOhm
* -----------------------------------------------------------------------------
Vxp xp_s 0 {1.55 + x/2}
Vxn xn_s 0 {1.55 - x/2}
Vyp yp_s 0 {2.30 + y/2}
Vyn yn_s 0 {2.30 - y/2}
Rxp xp_s xp 10k
Rxn xn_s xn 10k
Ryp yp_s yp 10k
Ryn yn_s yn 10k

* -----------------------------------------------------------------------------
* Device under test, bit loaded by a decimator input
* -----------------------------------------------------------------------------
Xdut avdd 0 dvdd xp xn yp yn refp refn clk chop bit dapwatt
Xload_bit bit 0 cparasitic c=10f
XCload_chop chop 0 cparasitic c=10f

* same start as the modulator bench
.ic v(xdut.v1p)=1.5 v(xdut.v1n)=1.5 v(xdut.v2p)=1.5 v(xdut.v2n)=1.5
