* =============================================================================
* chop_drive.spice : chopper gate drive, make-before-break
* =============================================================================

* A gate falls with its own input and rises only when the delayed copy has
* followed, so at each edge the falling gate closes its pair a delay before
* the other pair opens, and no node floats. Feed-forward only, without the
* cross-coupled latch of a classic non-overlap stage, which left the
* operating point of the whole modulator unsolved. chop low holds ga low,
* phase A.
.subckt chop_drive chop ga gb avdd dvdd avss

Xshift chop hi avdd dvdd avss shift_up

* inverse of the shifted chop
XNI  hib   hi    avss avss sg13_hv_nmos w=1u   l=0.45u ng=1
XPI  hib   hi    avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1

* delayed copies, two long inverters each; about 1.2 ns of overlap at every
* corner on the 60 um switches
XND1 hd1   hi    avss avss sg13_hv_nmos w=0.5u l=2u    ng=1
XPD1 hd1   hi    avdd avdd sg13_hv_pmos w=0.5u l=2u    ng=1
XND2 hid   hd1   avss avss sg13_hv_nmos w=0.5u l=2u    ng=1
XPD2 hid   hd1   avdd avdd sg13_hv_pmos w=0.5u l=2u    ng=1
XNE1 he1   hib   avss avss sg13_hv_nmos w=0.5u l=2u    ng=1
XPE1 he1   hib   avdd avdd sg13_hv_pmos w=0.5u l=2u    ng=1
XNE2 hibd  he1   avss avss sg13_hv_nmos w=0.5u l=2u    ng=1
XPE2 hibd  he1   avdd avdd sg13_hv_pmos w=0.5u l=2u    ng=1

* ga = AND(hi, hid), gb = AND(hib, hibd), each a NAND and an inverter; the
* inverter drives the gates of four 60 um switches, about 0.5 pF, within 5 ns
XNA1 na    hi    sa   avss sg13_hv_nmos w=2u   l=0.45u ng=1
XNA2 sa    hid   avss avss sg13_hv_nmos w=2u   l=0.45u ng=1
XPA1 na    hi    avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1
XPA2 na    hid   avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1
XNAO ga    na    avss avss sg13_hv_nmos w=2u   l=0.45u ng=1
XPAO ga    na    avdd avdd sg13_hv_pmos w=4u   l=0.4u  ng=1
XNB1 nb    hib   sb   avss sg13_hv_nmos w=2u   l=0.45u ng=1
XNB2 sb    hibd  avss avss sg13_hv_nmos w=2u   l=0.45u ng=1
XPB1 nb    hib   avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1
XPB2 nb    hibd  avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1
XNBO gb    nb    avss avss sg13_hv_nmos w=2u   l=0.45u ng=1
XPBO gb    nb    avdd avdd sg13_hv_pmos w=4u   l=0.4u  ng=1

.ends chop_drive
