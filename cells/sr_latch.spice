* =============================================================================
* sr_latch.spice : set-reset latch with buffered active-low inputs
* =============================================================================

.subckt sr_latch sb rb q qb avdd avss

* Buffer both inputs with equal inverters. A gate of the latch itself would
* load sb and rb by an amount that depends on the held state, and that skews
* the StrongARM by more than the few mV it must resolve. Minimum-size
* inverters, since only the latch gates follow them.
XNS  set  sb   avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS  set  sb   avdd avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR  rst  rb   avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR  rst  rb   avdd avdd sg13_hv_pmos w=1u l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* q = nor(rst, qb), series PMOS doubled to match the NMOS
XPQ1 pq   rst  avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPQ2 q    qb   pq   avdd sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNQ1 q    rst  avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNQ2 q    qb   avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* qb = nor(set, q), sized as above
XPB1 pb   set  avdd avdd sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2 qb   q    pb   avdd sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNB1 qb   set  avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB2 qb   q    avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
XCset set  avss cparasitic c=1f
XCrst rst  avss cparasitic c=1f
XCpq  pq   avss cparasitic c=1f
XCpb  pb   avss cparasitic c=1f

.ends sr_latch
