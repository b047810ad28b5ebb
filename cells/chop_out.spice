* =============================================================================
* chop_out.spice : output chopper, swaps outp and outn into int1
* =============================================================================

* PMOS only, at the 2.0 V virtual grounds. ga low closes the straight pair
* (phase A), gb low the crossed pair (phase B).
.subckt chop_out outp outn vgp vgn ga gb avdd

* in series with the core's high output impedance, so small for low charge
XMA1 vgp ga outp avdd sg13_hv_pmos w=10u l=0.4u ng=1
XMA2 vgn ga outn avdd sg13_hv_pmos w=10u l=0.4u ng=1
XMB1 vgn gb outp avdd sg13_hv_pmos w=10u l=0.4u ng=1
XMB2 vgp gb outn avdd sg13_hv_pmos w=10u l=0.4u ng=1

.ends chop_out
