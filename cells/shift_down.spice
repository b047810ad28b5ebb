* =============================================================================
* shift_down.spice : output level shifter, avdd to dvdd
* =============================================================================

.subckt shift_down in out dvdd avss

* thick-oxide inverter on dvdd takes the 3.3 V swing at its gates
XN1  mid  in   avss avss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wide because dvdd leaves it about 0.3 V of overdrive at slow and cold
XP1  mid  in   dvdd dvdd sg13_hv_pmos w=4u   l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* thin-oxide output inverter
XN2  out  mid  avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2  out  mid  dvdd dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
XCmid mid  avss cparasitic c=2f

.ends shift_down
