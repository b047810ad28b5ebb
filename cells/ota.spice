* ============================================================================
* ota.spice : two-stage fully differential Miller OTA
* ============================================================================

.subckt ota inp inn outp outn vcmo nbias avdd avss

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* tail, four nbias units (20 uA)
XMt1   tail1 nbias avss  avss sg13_hv_nmos w=8u  l=8u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* input pair near gm/ID 15, wide so the tail keeps headroom at 1.5 V input
XM1p   s1p   inp   tail1 avss sg13_hv_nmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XM1n   s1n   inn   tail1 avss sg13_hv_nmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u

* loads, twice the CMFB diode (10 uA each), at low gm/ID for noise; short
* enough that pcm stays a fast node of the CMFB loop
XM3p   s1p   pcm   avdd  avdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XM3n   s1n   pcm   avdd  avdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* common source near gm/ID 10 (40 uA each); int1 loads it with C1 in series
* with several pF on the virtual grounds
XM6p   outp  s1p   avdd  avdd sg13_hv_pmos w=80u l=1u ng=8 as=17p   ad=13.6p ps=104.1u pd=83.26u
XM6n   outn  s1n   avdd  avdd sg13_hv_pmos w=80u l=1u ng=8 as=17p   ad=13.6p ps=104.1u pd=83.26u

* sinks, eight nbias units each
XM7p   outp  nbias avss  avss sg13_hv_nmos w=16u l=8u ng=8 as=3.4p  ad=2.72p ps=23.4u  pd=18.72u
XM7n   outn  nbias avss  avss sg13_hv_nmos w=16u l=8u ng=8 as=3.4p  ad=2.72p ps=23.4u  pd=18.72u

* Miller capacitors; nulling resistors near twice 1/gm of M6 put the zero
* in the left half plane
XRzp   s1p   mzp   avss rppd     w=1u   l=19.4u
XRzn   s1n   mzn   avss rppd     w=1u   l=19.4u
XCcp   mzp   outp  cap_cmim      w=44.7u l=44.7u
XCcn   mzn   outn  cap_cmim      w=44.7u l=44.7u

* ----------------------------------------------------------------------------
* Output common-mode feedback
* ----------------------------------------------------------------------------

* sense divider, 500 kOhm per side, capacitors carry it above 0.6 MHz
XRsp   outp  cms   avss rppd     w=1u   l=1940u
XRsn   outn  cms   avss rppd     w=1u   l=1940u
XCsp   outp  cms   cap_cmim      w=18.2u l=18.2u
XCsn   outn  cms   cap_cmim      w=18.2u l=18.2u

* Series resistor into the sense gate. The loop bench opens the CMFB loop
* across it, so keep it when the cell is drawn.
XRst   cms   cmg   avss rppd     w=1u   l=7.8u

* error pair against vcmo, two nbias units (10 uA)
XMtc   tailc nbias avss  avss sg13_hv_nmos w=4u  l=8u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMc1   pcm   cmg   tailc avss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XMc2   pdm   vcmo  tailc avss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* diodes, half of M3 (5 uA); pdm balances the pair
XMc3   pcm   pcm   avdd  avdd sg13_hv_pmos w=8u  l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMc4   pdm   pdm   avdd  avdd sg13_hv_pmos w=8u  l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends ota
