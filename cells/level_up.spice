* level_up: hand-written, drawn by layout/level_up.py
.subckt level_up i en rst set o ob vddd vdd vss

* input inverter on vddd
xni ib i vss vss sg13_hv_nmos w=0.3u l=1u ng=1 ; drives only xno's gate; 1 um cuts the leakage from vddd
xpi ib i vddd vddd sg13_hv_pmos w=0.3u l=1u ng=1 ; as xni

* latch, mirrored halves
xpo o ob vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; 2.4 uA at ss, 0 C, 3.0 V (3.7 uA at 3.6 V), a sixteenth of xno at 1.08 V
xpb ob o vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; as xpo
xko o ob vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ; holds the low side with the input path off; weak and long for low leakage
xkb ob o vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ; as xko

* pull-downs from the input, only while enabled
xno o ib do vss sg13_hv_nmos w=4u l=1u ng=1 ; 40 uA at 1.08 V, ss, 0 C, so the latch still flips at 0.8 V; 1 um leaks a fifth of a 0.45 um device of equal drive
xeo do en vss vss sg13_hv_nmos w=2u l=1u ng=1 ; gate at vdd, drops little below xno; long for low leakage in power-down
xnb ob i db vss sg13_hv_nmos w=4u l=1u ng=1 ; as xno
xeb db en vss vss sg13_hv_nmos w=2u l=1u ng=1 ; as xeo

* default state in power-down
xro o rst vss vss sg13_hv_nmos w=0.3u l=2u ng=1 ; gate at vdd, 42 uA at ss, 0 C against 2.4 uA of xpo
xsb ob set vss vss sg13_hv_nmos w=0.3u l=2u ng=1 ; as xro
.ends level_up
