* =============================================================================
* vccs.spice : Suzuki VCCS cell, saturated and linear pair
* =============================================================================

.subckt vccs vin vc out vs avss

* core pair, W/L 0.256 for k near 28 uA/V2, 1560 um2 each as eight 9.75 um
* segments, since their VT mismatch sets most of the offset
XMA1 da   vin a1   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMA2 a1   vin a2   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMA3 a2   vin a3   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMA4 a3   vin a4   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMA5 a4   vin a5   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMA6 a5   vin a6   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMA7 a6   vin a7   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMA8 a7   vin vs   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

XMB1 db   vc  b1   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMB2 b1   vc  b2   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMB3 b2   vc  b3   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMB4 b3   vc  b4   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMB5 b4   vc  b5   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMB6 b5   vc  b6   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMB7 b6   vc  b7   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMB8 b7   vc  vs   avss sg13_hv_nmos w=20u l=9.75u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* followers
* M_AS W/L 72 sits near gm/ID 22, and its VGS of 0.87 V with body effect
* keeps M_A saturated with the input common modes 50 mV closer together
XMAS out  vc  da   avss sg13_hv_nmos w=144u l=2u ng=12 as=30.96p ad=27.36p ps=173.16u pd=148.56u
* M_BS W/L 34 is 125 K on 3400 um2, its VT sets the VDS of M_B
XMBS out  vin db   avss sg13_hv_nmos w=340u l=10u ng=20 as=69.7p ad=64.6p ps=382.2u pd=347.6u

* wire load
XCda da   avss cparasitic c=4f
XCdb db   avss cparasitic c=4f

.ends vccs
