model_comp
* =============================================================================
* model_comp.sp : comparator thresholds on an input staircase
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, reference and clock
* -----------------------------------------------------------------------------
Vavdd  avdd   0 {vdd}
Vdvdd  dvdd   0 {dvdd}
Vrefp  refp_s 0 2.55
Vrefn  refn_s 0 1.35
Rrefp  refp_s refp 100
Rrefn  refn_s refn 100
Xbias  refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_replica
Vclk   clk_s  0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rclk   clk_s  clk 50

* -----------------------------------------------------------------------------
* Staircase input
* -----------------------------------------------------------------------------
* vd is the comparator input inp - inn, which is -v2 in the modulator. Each
* level is set 0.4 us ahead of its edge. A -100 mV clock clears the state,
* eight levels rise from -1.75 mV to +1.75 mV in 0.5 mV steps, a +100 mV
* clock follows and the eight levels fall again. No level sits at 0 V, where
* the balanced latch keeps its last decision. dapwatt/model_fit.py reads the
* levels from the record, not from this list.
* The staircase is the bench's stimulus from outside the comparator, in
* place of int2: two ideal sources about 1.5 V, the comparator's input common
* mode in the loop, set each level exactly to the 0.5 mV that the thresholds
* are read to, through 1 kOhm as from a driving stage.
Vd     vd 0 PWL(0 -0.1
+ 1.100u -0.1       1.105u -1.75m     2.100u -1.75m     2.105u -1.25m
+ 3.100u -1.25m     3.105u -0.75m     4.100u -0.75m     4.105u -0.25m
+ 5.100u -0.25m     5.105u 0.25m      6.100u 0.25m      6.105u 0.75m
+ 7.100u 0.75m      7.105u 1.25m      8.100u 1.25m      8.105u 1.75m
+ 9.100u 1.75m      9.105u 0.1        10.100u 0.1       10.105u 1.75m
+ 11.100u 1.75m     11.105u 1.25m     12.100u 1.25m     12.105u 0.75m
+ 13.100u 0.75m     13.105u 0.25m     14.100u 0.25m     14.105u -0.25m
+ 15.100u -0.25m    15.105u -0.75m    16.100u -0.75m    16.105u -1.25m
+ 17.100u -1.25m    17.105u -1.75m)
Einp   inp_s 0 vol='1.5 + v(vd)/2'
Einn   inn_s 0 vol='1.5 - v(vd)/2'
Rinp   inp_s inp 1k
Rinn   inn_s inn 1k

* -----------------------------------------------------------------------------
* Device under test and its loads
* -----------------------------------------------------------------------------
* the DAC as the q and qb load, outputs held at the virtual-ground level
Xdut   inp inn clk q qb bit avdd dvdd 0 comp
XCbit  bit    0 cparasitic c=10f
Voutp  outp   0 2.0
Voutn  outn   0 2.0
Xdac   q qb outp outn ndac pdac avdd 0 dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk bit inp inn dvdd
tran 0.1n 18.1u 0 2n

* The thresholds come from dapwatt/model_fit.py.
let vin = v(inp) - v(inn)
wrdata model_comp.dat clk bit vin dvdd
.endc
.end
