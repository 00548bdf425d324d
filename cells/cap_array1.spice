* cap_array1: typed out by cells/gen_caps.py, drawn by layout/caps.py
.subckt cap_array1 plus minus s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 vss

* node 1, fixed floating part, half each way round
xf0 plus minus cap_cmim w=20.705u l=20.705u ; 26 units of 0.6429 pF
xf1 plus minus cap_cmim w=20.705u l=20.705u
xf2 plus minus cap_cmim w=20.705u l=20.705u
xf3 plus minus cap_cmim w=20.705u l=20.705u
xf4 plus minus cap_cmim w=20.705u l=20.705u
xf5 plus minus cap_cmim w=20.705u l=20.705u
xf6 plus minus cap_cmim w=20.705u l=20.705u
xf7 plus minus cap_cmim w=20.705u l=20.705u
xf8 plus minus cap_cmim w=20.705u l=20.705u
xf9 plus minus cap_cmim w=20.705u l=20.705u
xf10 plus minus cap_cmim w=20.705u l=20.705u
xf11 plus minus cap_cmim w=20.705u l=20.705u
xf12 plus minus cap_cmim w=20.705u l=20.705u
xf13 minus plus cap_cmim w=20.705u l=20.705u
xf14 minus plus cap_cmim w=20.705u l=20.705u
xf15 minus plus cap_cmim w=20.705u l=20.705u
xf16 minus plus cap_cmim w=20.705u l=20.705u
xf17 minus plus cap_cmim w=20.705u l=20.705u
xf18 minus plus cap_cmim w=20.705u l=20.705u
xf19 minus plus cap_cmim w=20.705u l=20.705u
xf20 minus plus cap_cmim w=20.705u l=20.705u
xf21 minus plus cap_cmim w=20.705u l=20.705u
xf22 minus plus cap_cmim w=20.705u l=20.705u
xf23 minus plus cap_cmim w=20.705u l=20.705u
xf24 minus plus cap_cmim w=20.705u l=20.705u
xf25 minus plus cap_cmim w=20.705u l=20.705u

* node 1, grounded 7.67 pF a side in two halves
xgp0 plus vss cap_cmim w=50.565u l=50.565u ; common-mode pole of the cmfb loop
xgp1 plus vss cap_cmim w=50.565u l=50.565u
xgm0 minus vss cap_cmim w=50.565u l=50.565u
xgm1 minus vss cap_cmim w=50.565u l=50.565u

* bank 0, 1 unit
xb0p0 t0p plus cap_cmim w=14.64u l=14.64u ; half a unit each way round
xs0pon t0p s0 minus vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 9.8 kohm at 1.75 V, ss, 0 C, 3.0 V
xs0poff t0p sb0 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xb0n0 t0n minus cap_cmim w=14.64u l=14.64u
xs0non t0n s0 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs0noff t0n sb0 minus vss sg13_hv_nmos w=1u l=0.45u ng=1

* bank 1, 2 units
xb1p0 t1p plus cap_cmim w=20.705u l=20.705u ; 1 unit each way round
xs1pon t1p s1 minus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs1poff t1p sb1 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xb1n0 t1n minus cap_cmim w=20.705u l=20.705u
xs1non t1n s1 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs1noff t1n sb1 minus vss sg13_hv_nmos w=1u l=0.45u ng=1

* bank 2, 4 units
xb2p0 t2p plus cap_cmim w=20.705u l=20.705u ; 2 units each way round
xb2p1 t2p plus cap_cmim w=20.705u l=20.705u
xs2pon t2p s2 minus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs2poff t2p sb2 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xb2n0 t2n minus cap_cmim w=20.705u l=20.705u
xb2n1 t2n minus cap_cmim w=20.705u l=20.705u
xs2non t2n s2 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs2noff t2n sb2 minus vss sg13_hv_nmos w=1u l=0.45u ng=1

* bank 3, 8 units
xb3p0 t3p plus cap_cmim w=20.705u l=20.705u ; 4 units each way round
xb3p1 t3p plus cap_cmim w=20.705u l=20.705u
xb3p2 t3p plus cap_cmim w=20.705u l=20.705u
xb3p3 t3p plus cap_cmim w=20.705u l=20.705u
xs3pon t3p s3 minus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs3poff t3p sb3 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xb3n0 t3n minus cap_cmim w=20.705u l=20.705u
xb3n1 t3n minus cap_cmim w=20.705u l=20.705u
xb3n2 t3n minus cap_cmim w=20.705u l=20.705u
xb3n3 t3n minus cap_cmim w=20.705u l=20.705u
xs3non t3n s3 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs3noff t3n sb3 minus vss sg13_hv_nmos w=1u l=0.45u ng=1

* bank 4, 16 units
xb4p0 t4p plus cap_cmim w=20.705u l=20.705u ; 8 units each way round
xb4p1 t4p plus cap_cmim w=20.705u l=20.705u
xb4p2 t4p plus cap_cmim w=20.705u l=20.705u
xb4p3 t4p plus cap_cmim w=20.705u l=20.705u
xb4p4 t4p plus cap_cmim w=20.705u l=20.705u
xb4p5 t4p plus cap_cmim w=20.705u l=20.705u
xb4p6 t4p plus cap_cmim w=20.705u l=20.705u
xb4p7 t4p plus cap_cmim w=20.705u l=20.705u
xs4pon t4p s4 minus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs4poff t4p sb4 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xb4n0 t4n minus cap_cmim w=20.705u l=20.705u
xb4n1 t4n minus cap_cmim w=20.705u l=20.705u
xb4n2 t4n minus cap_cmim w=20.705u l=20.705u
xb4n3 t4n minus cap_cmim w=20.705u l=20.705u
xb4n4 t4n minus cap_cmim w=20.705u l=20.705u
xb4n5 t4n minus cap_cmim w=20.705u l=20.705u
xb4n6 t4n minus cap_cmim w=20.705u l=20.705u
xb4n7 t4n minus cap_cmim w=20.705u l=20.705u
xs4non t4n s4 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs4noff t4n sb4 minus vss sg13_hv_nmos w=1u l=0.45u ng=1

* bank 5, 32 units
xb5p0 t5p plus cap_cmim w=20.705u l=20.705u ; 16 units each way round
xb5p1 t5p plus cap_cmim w=20.705u l=20.705u
xb5p2 t5p plus cap_cmim w=20.705u l=20.705u
xb5p3 t5p plus cap_cmim w=20.705u l=20.705u
xb5p4 t5p plus cap_cmim w=20.705u l=20.705u
xb5p5 t5p plus cap_cmim w=20.705u l=20.705u
xb5p6 t5p plus cap_cmim w=20.705u l=20.705u
xb5p7 t5p plus cap_cmim w=20.705u l=20.705u
xb5p8 t5p plus cap_cmim w=20.705u l=20.705u
xb5p9 t5p plus cap_cmim w=20.705u l=20.705u
xb5p10 t5p plus cap_cmim w=20.705u l=20.705u
xb5p11 t5p plus cap_cmim w=20.705u l=20.705u
xb5p12 t5p plus cap_cmim w=20.705u l=20.705u
xb5p13 t5p plus cap_cmim w=20.705u l=20.705u
xb5p14 t5p plus cap_cmim w=20.705u l=20.705u
xb5p15 t5p plus cap_cmim w=20.705u l=20.705u
xs5pon t5p s5 minus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs5poff t5p sb5 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xb5n0 t5n minus cap_cmim w=20.705u l=20.705u
xb5n1 t5n minus cap_cmim w=20.705u l=20.705u
xb5n2 t5n minus cap_cmim w=20.705u l=20.705u
xb5n3 t5n minus cap_cmim w=20.705u l=20.705u
xb5n4 t5n minus cap_cmim w=20.705u l=20.705u
xb5n5 t5n minus cap_cmim w=20.705u l=20.705u
xb5n6 t5n minus cap_cmim w=20.705u l=20.705u
xb5n7 t5n minus cap_cmim w=20.705u l=20.705u
xb5n8 t5n minus cap_cmim w=20.705u l=20.705u
xb5n9 t5n minus cap_cmim w=20.705u l=20.705u
xb5n10 t5n minus cap_cmim w=20.705u l=20.705u
xb5n11 t5n minus cap_cmim w=20.705u l=20.705u
xb5n12 t5n minus cap_cmim w=20.705u l=20.705u
xb5n13 t5n minus cap_cmim w=20.705u l=20.705u
xb5n14 t5n minus cap_cmim w=20.705u l=20.705u
xb5n15 t5n minus cap_cmim w=20.705u l=20.705u
xs5non t5n s5 plus vss sg13_hv_nmos w=1u l=0.45u ng=1
xs5noff t5n sb5 minus vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends cap_array1
