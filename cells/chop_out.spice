* =============================================================================
* chop_out.spice : output chopper, swaps outp and outn into int1
* =============================================================================

* PMOS only, at the 2.0 V virtual grounds. ga low closes the straight pair
* (phase A), gb low the crossed pair (phase B).
.subckt chop_out outp outn vgp vgn ga gb avdd

* Same device as the input switches, about 230 Ohm at the fast corner in
* series with the core's output impedance of several MOhm. Each edge moves
* the channel charge of a pair, about 0.15 pC a switch, into int1 as common
* mode, and only the mismatch within a pair, a few fC, is differential
* against a budget of 90 fC per edge.
XMA1 vgp ga outp avdd sg13_hv_pmos w=60u l=0.4u ng=4
XMB2 vgp gb outn avdd sg13_hv_pmos w=60u l=0.4u ng=4
XMB1 vgn gb outp avdd sg13_hv_pmos w=60u l=0.4u ng=4
XMA2 vgn ga outn avdd sg13_hv_pmos w=60u l=0.4u ng=4

.ends chop_out
