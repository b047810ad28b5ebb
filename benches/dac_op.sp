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
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_core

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

* bit = 1
op
let ip1  = i(voutp)*1e6
let in1  = -i(voutn)*1e6
let id1  = ip1 + in1
echo "i_p_into_outp_bit1_ua = $&ip1"
echo "i_n_from_outn_bit1_ua = $&in1"
echo "i_dac_bit1_ua = $&id1"
set id1_text = "$&id1"

* bit = 0
alterparam bit = 0
reset
op
let ip0  = i(voutn)*1e6
let in0  = -i(voutp)*1e6
let id0  = i(voutp)*1e6 - i(voutn)*1e6
echo "i_p_into_outn_bit0_ua = $&ip0"
echo "i_n_from_outp_bit0_ua = $&in0"
echo "i_dac_bit0_ua = $&id0"

* differential DAC current, mean of both states
let idac = ($id1_text - id0)/2
echo "i_dac_ua = $&idac"
set id0_text = "$&id0"

* Both outputs 0.3 V high, as srcp is in the gap of the PMOS switches. A
* source that stays saturated loses well under 1% of its current.
alterparam vout = 2.3
reset
op
let id0_high = i(voutp)*1e6 - i(voutn)*1e6
let drop = abs(1 - id0_high/$id0_text)*100
echo "i_dac_high_drop_pct = $&drop"
.endc
.end
