* small flat netlist with a known coupling
.subckt pair inp inn vdd vss
X0 sa inp outn vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=5u pre_layout=0
Cw0 sa vdd 1.25e-15
Cw1 vdd sa 0.5f
Cw2 sa
+ vdd 250a
Cw3 sb vdd 3e-15
Cw4 sa vss 2.0e-15
Cw5 sb vss 4fF
Rfloat0 net_1 0 1e15
.ends pair
