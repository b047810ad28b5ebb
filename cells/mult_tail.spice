* =============================================================================
* mult_tail.spice : multiplier tail current source
* =============================================================================

.subckt mult_tail vs ntail avss

* tail, 14 tail units of the ntail diode in bias (70 uA)
* gm/ID near 15 at L = 2 um keeps VDSAT near 0.1 V, so vs may fall to 0.20 V
XMT  vs   ntail avss avss sg13_hv_nmos w=336u l=2u ng=28 as=67.44p ad=63.84p ps=371.2u pd=346.6u

.ends mult_tail
