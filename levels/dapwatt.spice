* ============================================================================
* dapwatt.spice : top level of the Dapwatt power modulator
* ============================================================================
* Decks include this level after levels/int1.spice and levels/int2.spice.

.subckt dapwatt avdd avss dvdd xp xn yp yn refp refn clk bit

* bias and replica core
Xbias refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo
+     avdd avss bias
Xrep  rxp rxn ryp ryn routp routn rvs avss mult_replica

* multiplier into the first integrator's virtual grounds
Xcore xp xn yp yn vgp vgn vs vcmc avdd avss mult_core
Xtail vs ntail avss mult_tail
Xdac  q qb vgp vgn ndac pdac avdd avss dac

* loop filter
Xint1 vgp vgn v1p v1n vcmi vcmo vcmc nbias avdd avss int1
Xint2 v1p v1n v2p v2n vcmo nbias avdd avss int2

* quantizer; bit = 1 when v2 is negative, which raises v1
Xcomp v2n v2p clk q qb bit avdd dvdd avss comp

.ends dapwatt
