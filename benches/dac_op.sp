* dac_op.sp : DAC half currents at both bit states

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------
* The bias cell and its replica core make nbias and pbias as in the loop, so
* the DAC current is the one the modulator sees at this corner and sample.
Vavdd  avdd  0 {vdd}
Vrefp  refp  0 2.55
Vrefn  refn  0 1.35
Xbias  refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_replica

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
* Sources at 2.0 V stand in for the first-integrator virtual grounds. The
* current each one takes is the current the DAC delivers into that node.
.param vout=2.0
Voutp  outp  0 {vout}
Voutn  outn  0 {vout}
.param bit=1
Vq     q     0 {vdd*bit}
Vqb    qb    0 {vdd*(1-bit)}
Xdut   q qb outp outn ndac pdac avdd 0 dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Analysis check
* ---------------------------------------------------------------------------
* A failed operating point leaves the previous plot current, and its currents
* would be written again as the new state's. Each op is followed by a
* comparison of the plot name, and one whose plot did not change stops.
set plotname = "$curplot"

* ---------------------------------------------------------------------------
* Output currents per state
* ---------------------------------------------------------------------------
* The figures come from benches/dac_post.py.

* bit = 1
op
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "dac_op: operating point at bit 1 failed"
  quit 1
end
set plotname = "$curplot"
let ioutp = i(voutp)
let ioutn = i(voutn)
wrdata dac_op_bit1.dat ioutp ioutn

* bit = 0
alterparam bit = 0
reset
op
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "dac_op: operating point at bit 0 failed"
  quit 1
end
set plotname = "$curplot"
let ioutp = i(voutp)
let ioutn = i(voutn)
wrdata dac_op_bit0.dat ioutp ioutn

* Both outputs 0.3 V high, as srcp is in the gap of the PMOS switches. A
* source that stays saturated loses well under 1% of its current.
alterparam vout = 2.3
reset
op
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "dac_op: operating point with the outputs high failed"
  quit 1
end
set plotname = "$curplot"
let ioutp = i(voutp)
let ioutn = i(voutn)
wrdata dac_op_high.dat ioutp ioutn
.endc
.end
