* ============================================================================
* icmfb.spice : virtual-ground common-mode control of int1
* ============================================================================

.subckt icmfb vgp vgn vcmi vcmc nbias avdd avss

* ----------------------------------------------------------------------------
* Sense pair
* ----------------------------------------------------------------------------

* tail, one nbias unit (5 uA)
XMt    tail  nbias avss  avss sg13_hv_nmos w=2u  l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gates only on the virtual grounds; long and narrow for low gm
XMa1   na    vgp   tail  avss sg13_hv_nmos w=1u  l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa2   na    vgn   tail  avss sg13_hv_nmos w=1u  l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1   nb    vcmi  tail  avss sg13_hv_nmos w=1u  l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2   nb    vcmi  tail  avss sg13_hv_nmos w=1u  l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* diodes (2.5 uA each)
XMpa   na    na    avdd  avdd sg13_hv_pmos w=8u  l=4u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u
XMpb   nb    nb    avdd  avdd sg13_hv_pmos w=8u  l=4u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u

* ----------------------------------------------------------------------------
* Output, both sides scaled down by 8
* ----------------------------------------------------------------------------

* The 1:8 scaling sets the integral gain near 1.2 uS, so its zero with the
* proportional path stays well below the loop crossing.
XMpo   vcmc  na    avdd  avdd sg13_hv_pmos w=1u  l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpq   nq    nb    avdd  avdd sg13_hv_pmos w=1u  l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnq   nq    nq    avss  avss sg13_hv_nmos w=1u  l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMno   vcmc  nq    avss  avss sg13_hv_nmos w=1u  l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Proportional path
* ----------------------------------------------------------------------------

* The virtual-ground common mode is already an integrator on C1, and the
* compensator gates put tens of pF on vcmc. Capacitors from the virtual
* grounds give the loop its proportional part, about 2*Cf over the vcmc
* capacitance, with no DC load on the virtual grounds.
XCfp   vgp   vcmc  cap_cmim      w=44.7u l=44.7u
XCfn   vgn   vcmc  cap_cmim      w=44.7u l=44.7u

.ends icmfb
