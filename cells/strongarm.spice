* =============================================================================
* strongarm.spice : StrongARM latch, NMOS input pair
* =============================================================================

* sb falls when inp > inn during clk high, rb when inp < inn. Both sit at avdd
* while clk is low.
.subckt strongarm inp inn clk sb rb avdd avss

* tail, wide for a fast first integration
XMT  tail clk  avss avss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, 2 um2 each for about 5 mV sigma offset, which the loop shapes
XM1  x    inp  tail avss sg13_hv_nmos w=4u l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2  y    inn  tail avss sg13_hv_nmos w=4u l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled pair, half the input width to keep sb and rb light
XM3  sb   rb   x    avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4  rb   sb   y    avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5  sb   rb   avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6  rb   sb   avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset switches, small since the whole low phase is available
* Precharge x and y as well, so no charge from the last decision is left there.
XM7  sb   clk  avdd avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8  rb   clk  avdd avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9  x    clk  avdd avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 y    clk  avdd avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
XCtail tail avss cparasitic c=2f
XCx    x    avss cparasitic c=2f
XCy    y    avss cparasitic c=2f
XCsb   sb   avss cparasitic c=2f
XCrb   rb   avss cparasitic c=2f

.ends strongarm
