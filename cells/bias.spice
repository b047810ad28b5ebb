* =============================================================================
* bias.spice : reference taps and replica master current
* =============================================================================

.subckt bias refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd avss

* -----------------------------------------------------------------------------
* Reference string
* -----------------------------------------------------------------------------
* 80 kOhm draws 15 uA from the 1.20 V span. The replica sees x_r = 0.38 V and
* y_r = 0.4664 V. Their product is 0.7% below 0.25/1.40 V2 because the
* subtractor and the nbias copy add 0.7% to I_U, which then comes to
* k*0.25/1.40 at every corner. Lengths include both head resistances.
XS1  refn rxn   avss rppd w=2u l=4.875u
XS2  rxn  vcmo  avss rppd w=2u l=71.74u
XS3  vcmo rxp   avss rppd w=2u l=123.175u
XS4  rxp  vcmi  avss rppd w=2u l=133.465u
XS5  vcmi ryn   avss rppd w=2u l=34.075u
XS6  ryn  ryp   avss rppd w=2u l=239.65u
XS7  ryp  refp  avss rppd w=2u l=8.36u

* -----------------------------------------------------------------------------
* Replica tail
* -----------------------------------------------------------------------------
* same 14 tail units as the main core, so both sit at one vs
XMRT rvs  ntail avss avss sg13_hv_nmos w=336u l=2u ng=28 as=67.44p ad=63.84p ps=371.2u pd=346.6u

* -----------------------------------------------------------------------------
* Subtractor
* -----------------------------------------------------------------------------
* degenerated diode on routn and its copy into routp; a 0.05% mismatch
* here is 0.3% of I_U, so both get 6400 um2 of rppd and 1600 um2 of gate
XR1A avdd r1a   avss rppd w=16u l=200u
XR1B r1a  s1    avss rppd w=16u l=200u
XM1  routn routn s1 avdd sg13_hv_pmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XR2A avdd r2a   avss rppd w=16u l=200u
XR2B r2a  s2    avss rppd w=16u l=200u
XM2  routp routn s2 avdd sg13_hv_pmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* Master diode, carries i(routp) - i(routn) and holds routp near 2.0 V. It and
* its four copies are stacks of two 16/8 devices, W/L 1 as a single 8/8 but on
* 256 um2, because their VT mismatch passes straight into the DAC current.
XM3A m3   routp avdd avdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM3B routp routp m3   avdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* nbias unit diode
XM4A m4   routp avdd avdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM4B nbias routp m4   avdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMN  nbias nbias avss avss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pbias unit diode
XM6  pbias nbias avss avss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP  pbias pbias avdd avdd sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* -----------------------------------------------------------------------------
* DAC unit diodes
* -----------------------------------------------------------------------------
* Only the DAC copies ndac and pdac, so both diodes carry rppd degeneration
* that the DAC repeats device for device. XM4D stays a plain copy of the
* master diode. pdac is fed from ndac, not nbias, because the nbias diode
* cannot be degenerated without moving every OTA current.

* plain copy of the master diode
XM4DA m4d  routp avdd avdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM4DB ndac  routp m4d  avdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ndac diode, gm/ID 8 at L 10 um, 100 kOhm for gm*R near 4
XMND ndac  ndac  snd  avss sg13_hv_nmos w=22u l=10u as=7.48p ad=7.48p ps=44.68u pd=44.68u
XRND1 snd  rnd   avss rppd w=2u l=384u
XRND2 rnd  avss  avss rppd w=2u l=384u

* pdac feed, a copy of the ndac diode
XM6D pdac  ndac  s6d  avss sg13_hv_nmos w=22u l=10u as=7.48p ad=7.48p ps=44.68u pd=44.68u
XR6D1 s6d  r6d   avss rppd w=2u l=384u
XR6D2 r6d  avss  avss rppd w=2u l=384u

* pdac diode, gm/ID 10 at L 10 um, 40 kOhm keeps 0.2 V for the DAC source
XMPD pdac  pdac  spd  avdd sg13_hv_pmos w=120u l=10u ng=8 as=27.3p ad=22.8p ps=153.64u pd=123.04u
XRPD avdd  spd   avss rppd w=2u l=308u

* tail unit diode, gm/ID near 15 for a VDSAT near 0.1 V
XM5A m5   routp avdd avdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM5B ntail routp m5   avdd sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMTD ntail ntail avss avss sg13_hv_nmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* The replica passes a step of its tail current to routp for the time that the
* subtractor needs to follow, with a loop gain of about 7, and the master loop
* then oscillates. 31 pF on routp (1.7 us with the master diode) keeps the
* largest |T| of the loop at 0.32 at tt (bench bias_loop, schematic), so it
* never reaches unity. A series filter on ntail did the same but
* stopped the operating point from converging at the slow corner.
XCF1 routp avdd cap_cmim w=72u l=72u
XCF2 routp avdd cap_cmim w=72u l=72u
XCF3 routp avdd cap_cmim w=72u l=72u
XCF4 routp avdd cap_cmim w=72u l=72u

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* The replica tail comes from its own output, so zero current is a resting
* state. With nbias low, the weak pull-up lifts su and the injector pushes
* current into the tail unit diode; once nbias carries I_U, the sense device pulls
* su to avss and the injector is reverse biased.
XMU1 avdd avss u1   avdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 u1   avss u2   avdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 u2   avss u3   avdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 u3   avss su   avdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUS su   nbias avss avss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUI avdd su   ntail avss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
