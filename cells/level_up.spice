* level_up: hand-written
.subckt level_up i en rst set o ob vddd vdd vss

* input inverter on the logic supply
xni ib i vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpi ib i vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1

* latch, pull-ups long so the pull-downs win at 1.08 V in
xpo o ob vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1
xpb ob o vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1

* pull-downs from the input, only while enabled
xnb ob i db vss sg13_hv_nmos w=2u l=0.45u ng=1
xeb db en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xno o ib do vss sg13_hv_nmos w=2u l=0.45u ng=1
xeo do en vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* default state in power-down: rst clears o, set sets it
xro o rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsb ob set vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends level_up
