* =============================================================================
* chop_in.spice : input chopper, swaps yp and yn into the core
* =============================================================================

* PMOS only, since y sits at 2.30 V and leaves an NMOS about 0.7 V of drive at
* 3.0 V. Wells on avdd. ga low closes the straight pair (phase A), gb low the
* crossed pair (phase B).
.subckt chop_in yp yn cyp cyn ga gb avdd

* Minimum length, and 60 um for at most 200 Ohm with y at 2.0 V and the fast
* corner, 2% of the 10 kOhm source. The core's gates draw no current, so the
* switch only adds to the y time constant. Four fingers with the pin side on
* the three outer strips, as drawn.
XMA1 cyp ga yp avdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMB2 cyp gb yn avdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMB1 cyn gb yp avdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMA2 cyn ga yn avdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u

.ends chop_in
