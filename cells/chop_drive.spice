* =============================================================================
* chop_drive.spice : chopper gate drive, make-before-break
* =============================================================================

* The NOR pair lets a gate rise only after the other gate has fallen, so both
* switch pairs conduct for a NOR delay at each edge and no node floats. chop
* low holds ga low, phase A. Each gate carries four 60 um switches.
.subckt chop_drive chop ga gb avdd dvdd avss

Xshift chop hi avdd dvdd avss shift_up

* inverse of the shifted chop
XNI  hib   hi    avss avss sg13_hv_nmos w=1u   l=0.45u ng=1
XPI  hib   hi    avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1

* ga = NOR(hib, gb)
* The series pull-ups are as narrow as the NMOS, so the gate of the opening
* pair rises more slowly than the closing gate falls. That keeps both pairs
* on for 1.3 ns or more at each edge.
XNA1 ga    hib   avss avss sg13_hv_nmos w=2u   l=0.45u ng=1
XNA2 ga    gb    avss avss sg13_hv_nmos w=2u   l=0.45u ng=1
XPA1 pa    hib   avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1
XPA2 ga    gb    pa   avdd sg13_hv_pmos w=2u   l=0.4u  ng=1

* gb = NOR(hi, ga)
XNB1 gb    hi    avss avss sg13_hv_nmos w=2u   l=0.45u ng=1
XNB2 gb    ga    avss avss sg13_hv_nmos w=2u   l=0.45u ng=1
XPB1 pb    hi    avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1
XPB2 gb    ga    pb   avdd sg13_hv_pmos w=2u   l=0.4u  ng=1

.ends chop_drive
