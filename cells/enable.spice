.subckt enable en enb enbuf vdd vss

* input inverter, long channels hold the crowbar current of a slow edge to a few uA
xn1 enb en vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xp1 enb en vdd vdd sg13_hv_pmos w=1.5u l=10u ng=1

* output inverter, its input edge is already under 1 us
xn2 enbuf enb vss vss sg13_hv_nmos w=0.5u l=5u ng=1
xp2 enbuf enb vdd vdd sg13_hv_pmos w=1.5u l=5u ng=1
.ends enable
