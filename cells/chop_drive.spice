* =============================================================================
* chop_drive.spice : chopper gate drive, make-before-break
* =============================================================================

* The NOR pair lets a gate rise only after the other gate has fallen, so both
* switch pairs conduct for a NOR delay at each edge and no node floats. chop
* low holds ga low, phase A.
.subckt chop_drive chop ga gb avdd dvdd avss

Xshift chop hi avdd dvdd avss shift_up

* inverse of the shifted chop
XNI  hib   hi    avss avss sg13_hv_nmos w=1u   l=0.45u ng=1
XPI  hib   hi    avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1

* ga = NOR(hib, gb), series PMOS twice as wide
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
