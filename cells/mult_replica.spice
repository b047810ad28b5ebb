* =============================================================================
* mult_replica.spice : replica multiplier core of the bias loop
* =============================================================================

* The replica carries the master loop's current in bias, and its outputs sit on
* the subtractor's diodes, never on the integrator's virtual grounds. It needs
* no compensators, so it holds only the four VCCS cells of mult_core, drawn in
* the same common centroid.

.subckt mult_replica xp xn yp yn outp outn vs avss

* -----------------------------------------------------------------------------
* Cell 1, product: vin xp, vc yp, into outp
* -----------------------------------------------------------------------------
* core pair, W/L 0.256 for k near 28 uA/V2, 1560 um2 each as eight 9.75 um
* segments, since their VT mismatch sets most of the offset
XMA1_1 da1    xp a1_1   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA1_2 a1_1   xp a1_2   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA1_3 a1_2   xp a1_3   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA1_4 a1_3   xp a1_4   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA1_5 a1_4   xp a1_5   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA1_6 a1_5   xp a1_6   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA1_7 a1_6   xp a1_7   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA1_8 a1_7   xp vs     avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB1_1 db1    yp b1_1   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB1_2 b1_1   yp b1_2   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB1_3 b1_2   yp b1_3   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB1_4 b1_3   yp b1_4   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB1_5 b1_4   yp b1_5   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB1_6 b1_5   yp b1_6   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB1_7 b1_6   yp b1_7   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB1_8 b1_7   yp vs     avss sg13_hv_nmos w=20u l=9.75u ng=1
* M_AS W/L 72 sits near gm/ID 22, and its VGS of 0.87 V with body effect
* keeps M_A saturated with the input common modes 50 mV closer together
XMAS1 outp yp da1 avss sg13_hv_nmos w=144u l=2u ng=12
* M_BS W/L 34 is 125 K on 3400 um2, its VT sets the VDS of M_B
XMBS1 outp xp db1 avss sg13_hv_nmos w=340u l=10u ng=20

* -----------------------------------------------------------------------------
* Cell 2, product: vin xn, vc yn, into outp
* -----------------------------------------------------------------------------
XMA2_1 da2    xn a2_1   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA2_2 a2_1   xn a2_2   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA2_3 a2_2   xn a2_3   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA2_4 a2_3   xn a2_4   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA2_5 a2_4   xn a2_5   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA2_6 a2_5   xn a2_6   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA2_7 a2_6   xn a2_7   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA2_8 a2_7   xn vs     avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB2_1 db2    yn b2_1   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB2_2 b2_1   yn b2_2   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB2_3 b2_2   yn b2_3   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB2_4 b2_3   yn b2_4   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB2_5 b2_4   yn b2_5   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB2_6 b2_5   yn b2_6   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB2_7 b2_6   yn b2_7   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB2_8 b2_7   yn vs     avss sg13_hv_nmos w=20u l=9.75u ng=1
XMAS2 outp yn da2 avss sg13_hv_nmos w=144u l=2u ng=12
XMBS2 outp xn db2 avss sg13_hv_nmos w=340u l=10u ng=20

* -----------------------------------------------------------------------------
* Cell 3, cross: vin xn, vc yp, into outn
* -----------------------------------------------------------------------------
XMA3_1 da3    xn a3_1   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA3_2 a3_1   xn a3_2   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA3_3 a3_2   xn a3_3   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA3_4 a3_3   xn a3_4   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA3_5 a3_4   xn a3_5   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA3_6 a3_5   xn a3_6   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA3_7 a3_6   xn a3_7   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA3_8 a3_7   xn vs     avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB3_1 db3    yp b3_1   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB3_2 b3_1   yp b3_2   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB3_3 b3_2   yp b3_3   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB3_4 b3_3   yp b3_4   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB3_5 b3_4   yp b3_5   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB3_6 b3_5   yp b3_6   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB3_7 b3_6   yp b3_7   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB3_8 b3_7   yp vs     avss sg13_hv_nmos w=20u l=9.75u ng=1
XMAS3 outn yp da3 avss sg13_hv_nmos w=144u l=2u ng=12
XMBS3 outn xn db3 avss sg13_hv_nmos w=340u l=10u ng=20

* -----------------------------------------------------------------------------
* Cell 4, cross: vin xp, vc yn, into outn
* -----------------------------------------------------------------------------
XMA4_1 da4    xp a4_1   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA4_2 a4_1   xp a4_2   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA4_3 a4_2   xp a4_3   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA4_4 a4_3   xp a4_4   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA4_5 a4_4   xp a4_5   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA4_6 a4_5   xp a4_6   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA4_7 a4_6   xp a4_7   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMA4_8 a4_7   xp vs     avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB4_1 db4    yn b4_1   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB4_2 b4_1   yn b4_2   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB4_3 b4_2   yn b4_3   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB4_4 b4_3   yn b4_4   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB4_5 b4_4   yn b4_5   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB4_6 b4_5   yn b4_6   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB4_7 b4_6   yn b4_7   avss sg13_hv_nmos w=20u l=9.75u ng=1
XMB4_8 b4_7   yn vs     avss sg13_hv_nmos w=20u l=9.75u ng=1
XMAS4 outn yn da4 avss sg13_hv_nmos w=144u l=2u ng=12
XMBS4 outn xp db4 avss sg13_hv_nmos w=340u l=10u ng=20

.ends mult_replica
