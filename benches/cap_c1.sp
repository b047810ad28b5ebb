* cap_c1.sp : first-integrator capacitance at the corner

* ---------------------------------------------------------------------------
* One side of C1
* ---------------------------------------------------------------------------
* Four plates as in levels/int1.spice, biased at the 0.5 V that C1 holds
* between the virtual ground and the integrator output.
Vc   top 0 DC 0.5 AC 1
XC1  top 0 cap_cmim w=57.7u l=57.7u
XC2  top 0 cap_cmim w=57.7u l=57.7u
XC3  top 0 cap_cmim w=57.7u l=57.7u
XC4  top 0 cap_cmim w=57.7u l=57.7u

.control
set num_threads=1
ac lin 1 1e6 1e6
let c1_pf = abs(imag(i(Vc)))/(2*pi*1e6)*1e12
echo "c1_pf = $&c1_pf"
.endc
.end
