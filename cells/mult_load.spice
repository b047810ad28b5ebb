* =============================================================================
* mult_load.spice : multiplier tail and common-mode compensators
* =============================================================================

.subckt mult_load vs outp outn vcmc ntail avdd avss

* tail, 14 tail units of the ntail diode in bias (70 uA)
* gm/ID near 15 at L = 2 um keeps VDSAT near 0.1 V, so vs may fall to 0.20 V
XMT  vs   ntail avss avss sg13_hv_nmos w=336u l=2u ng=28 as=67.44p ad=63.84p ps=371.2u pd=346.6u

* compensator into outp
* 0.5 V across 14.3 kOhm on 28090 um2 of rppd gives 0.009% of current mismatch
XRP1 avdd rp1  avss rppd w=22.6u l=155.375u
XRP2 rp1  rp2  avss rppd w=22.6u l=155.375u
XRP3 rp2  rp3  avss rppd w=22.6u l=155.375u
XRP4 rp3  rp4  avss rppd w=22.6u l=155.375u
XRP5 rp4  rp5  avss rppd w=22.6u l=155.375u
XRP6 rp5  rp6  avss rppd w=22.6u l=155.375u
XRP7 rp6  rp7  avss rppd w=22.6u l=155.375u
XRP8 rp7  sp   avss rppd w=22.6u l=155.375u
* 6000 um2 keeps its VT share at 0.010%, gm/ID near 13 leaves 0.15 V of VDSAT
XMCP outp vcmc sp   avdd sg13_hv_pmos w=1200u l=5u ng=24 as=243p ad=228p ps=1310u pd=1209u

* compensator into outn
XRN1 avdd rn1  avss rppd w=22.6u l=155.375u
XRN2 rn1  rn2  avss rppd w=22.6u l=155.375u
XRN3 rn2  rn3  avss rppd w=22.6u l=155.375u
XRN4 rn3  rn4  avss rppd w=22.6u l=155.375u
XRN5 rn4  rn5  avss rppd w=22.6u l=155.375u
XRN6 rn5  rn6  avss rppd w=22.6u l=155.375u
XRN7 rn6  rn7  avss rppd w=22.6u l=155.375u
XRN8 rn7  sn   avss rppd w=22.6u l=155.375u
XMCN outn vcmc sn   avdd sg13_hv_pmos w=1200u l=5u ng=24 as=243p ad=228p ps=1310u pd=1209u

* wire load
XCsp sp   avss cparasitic c=5f
XCsn sn   avss cparasitic c=5f
XCvc vcmc avss cparasitic c=10f

.ends mult_load
