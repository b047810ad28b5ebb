* ============================================================================
* dapwatt.spice : top level of the Dapwatt power modulator
* ============================================================================
* Decks include this level after levels/int1.spice and levels/int2.spice.

.subckt dapwatt avdd avss dvdd xp xn yp yn refp refn clk chop bit

* The instances up to int1 come in the order of benches/mult_dc.spice. The
* kit draws mismatch instance by instance in netlist order, so a sample of
* the whole modulator then holds the multiplier of the same mult_dc sample.

* bias and replica core
Xbias refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo
+     avdd avss bias
Xrep  rxp rxn ryp ryn routp routn rvs avss mult_replica

* multiplier into the first integrator's virtual grounds
Xcore xp xn cyp cyn outp outn vs vcmc avdd avss mult_core
Xtail vs ntail avss mult_tail

* loop filter
Xint1 vgp vgn v1p v1n vcmi vcmo vcmc nbias avdd avss int1
Xdac  q qb vgp vgn ndac pdac avdd avss dac
Xint2 v1p v1n v2p v2n vcmo nbias avdd avss int2

* quantizer; bit = 1 when v2 is negative, which raises v1
Xcomp v2n v2p clk q qb bit avdd dvdd avss comp

* choppers, y and the multiplier's outputs swapped together in chopped mode;
* chop low rests in phase A
Xcin  yp yn cyp cyn ga gb avdd chop_in
Xcout outp outn vgp vgn ga gb avdd chop_out
Xdrive chop ga gb avdd dvdd avss chop_drive

.ends dapwatt
