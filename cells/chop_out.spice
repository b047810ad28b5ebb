* =============================================================================
* chop_out.spice : output chopper, swaps outp and outn into int1
* =============================================================================

* PMOS only, at the 2.0 V virtual grounds. ga low closes the straight pair
* (phase A), gb low the crossed pair (phase B).
.subckt chop_out outp outn vgp vgn ga gb avdd

* The input switch again, at most 230 Ohm in series with the core's output
* impedance of several MOhm. The channel charge of each edge reaches int1 as
* common mode, and only the mismatch within a pair is differential, about
* 1 fC against a budget of 90 fC per edge. The core side takes the three
* outer strips, as drawn.
XMA1 vgp ga outp avdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMB2 vgp gb outn avdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMB1 vgn gb outp avdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMA2 vgn ga outn avdd sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u

.ends chop_out
