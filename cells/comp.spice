* =============================================================================
* comp.spice : clocked comparator with DAC drivers and shifters
* =============================================================================

.subckt comp inp inn clk q qb bit avdd dvdd avss

* clock up to avdd
Xup   clk clk_hv avdd dvdd avss shift_up

* decision and hold
Xsa   inp inn clk_hv sb rb avdd avss strongarm
Xsr   sb rb q_hold qb_hold avdd avss sr_latch

* DAC drivers, about 0.1 ns edges into the DAC switch gates and shift_down
XNQ   q   qb_hold avss avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPQ   q   qb_hold avdd avdd sg13_hv_pmos w=4u l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNQB  qb  q_hold  avss avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPQB  qb  q_hold  avdd avdd sg13_hv_pmos w=4u l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bitstream out on dvdd
Xdown q  bit  dvdd avss shift_down
* Give qb the same load as q so that both DAC edges keep the same delay.
Xdumb qb bitb dvdd avss shift_down

* wire load
* The clock wire from the pin is estimated at 50 fF. Left out, the pin is a
* node of a few fF behind its driver, and the top-level transient stalls at
* the clock edges with a timestep too small.
XCclkw  clk     avss cparasitic c=50f
XCclk   clk_hv  avss cparasitic c=3f
XCq     q_hold  avss cparasitic c=2f
XCqb    qb_hold avss cparasitic c=2f
XCbitb  bitb    avss cparasitic c=2f

.ends comp
