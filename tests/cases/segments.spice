* segments.spice : a small extracted netlist for the series merge test
.subckt divider top mid bottom gate avss
X0 top n1 avss rppd l=10u w=1u b=0
X1 n2 n1 avss rppd l=30u w=1u b=0
X2 n2 mid avss rppd l=60u w=1u b=0
X3 mid n3 avss rppd l=5u w=2u b=0
X4 n3 bottom avss rppd l=5u w=1u b=0
X5 mid gate n4 avss sg13_hv_nmos w=2u l=1u pre_layout=0
X6 n4 bottom avss rppd l=5u w=1u b=0
X7 n4 avss avss rppd l=5u w=1u b=0
Cw0 n1 avss 4e-15
Cw1 n2 top 1e-15
Cw2 n3 avss 2e-15
Rfloat0 net_1 0 1e15
.ends divider
