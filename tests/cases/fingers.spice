* fingers.spice : a small extracted netlist for the finger merge test
.subckt pair a b g vs avss
X0 a g vs avss sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=5u l=2u pre_layout=0
X1 vs g a avss sg13_hv_nmos ad=3p pd=12u as=2p ps=10u w=5u l=2u pre_layout=0
X2 a g vs avss sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=5u l=2u pre_layout=0
X3 b g vs avss sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=5u l=2u pre_layout=0
X4 b g vs avss sg13_hv_nmos ad=2p pd=10u as=3p ps=12u w=5u l=4u pre_layout=0
X5 avss avss avss avss sg13_hv_nmos ad=6p pd=40u as=1n ps=9m w=5u l=2u pre_layout=0
X6 a b avss rppd l=0.155m w=2u b=0
Cw0 a avss 1.5e-15
Cw1 a b 2e-16
Rfloat0 net_1 0 1e15
.ends pair
