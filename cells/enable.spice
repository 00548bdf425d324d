.subckt enable en enb enbuf vdd vss

* input inverter, long channels hold the crowbar current of a slow edge to a few uA
xn1 enl en vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xp1 enl en vdd vdd sg13_hv_pmos w=1.5u l=10u ng=1

* two drivers, their input edge already under 1 us; each line reaches the bias
* and six level shifters, and a weak line let the level shifters' resets and
* the bias start-up fight through the operating point at ss_bcs
xn2 enbuf enl vss vss sg13_hv_nmos w=1u l=1u ng=1
xp2 enbuf enl vdd vdd sg13_hv_pmos w=3u l=1u ng=1
xn3 enb enbuf vss vss sg13_hv_nmos w=1u l=1u ng=1
xp3 enb enbuf vdd vdd sg13_hv_pmos w=3u l=1u ng=1
.ends enable
