.subckt cmfb outp outn vcm vcmfb vbp enb vdd vss

* sense
* the kit's rhigh model narrows w by 0.08 um in all, so 10190 um at w = 0.5 um gives 33 Mohm
xrsp outp sense vss rhigh w=0.5u l=10190u ; 33 Mohm, 5.3/G of node loss
xrsn outn sense vss rhigh w=0.5u l=10190u ; matches xrsp
* bottom plates on the node side, so the sense node carries only the top plates
xcsp sense outp cap_cmim w=25.8u l=25.8u ; 1 pF, cancels the body pole of xrsp
xcsn sense outn cap_cmim w=25.8u l=25.8u ; matches xcsp

* tail
xmt1 vdd vbp mt_1 vdd sg13_hv_pmos w=1.6u l=10u ng=1 ; 0.4 of an ota tail unit, 40 nA
xmt2 mt_1 vbp mt_2 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt3 mt_2 vbp mt_3 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt4 mt_3 vbp mt_4 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt5 mt_4 vbp mt_5 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt6 mt_5 vbp mt_6 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt7 mt_6 vbp tail vdd sg13_hv_pmos w=1.6u l=10u ng=1

* error pair
xrda tail sa vss rhigh w=0.5u l=2700u ; 8.7 Mohm, sets the loop crossover near 2 kHz
xrdb tail sb vss rhigh w=0.5u l=2700u ; matches xrda
xmpa dump sense sa sa sg13_hv_pmos w=4u l=10u ng=1 ; 40 um2 for under 1 mV of offset
xmpb vcmfb vcm sb sb sg13_hv_pmos w=4u l=10u ng=1 ; matches xmpa

* load-gate diode, one trim stack of the ota
xmd1 vcmfb vcmfb md_1 vss sg13_hv_nmos w=0.5u l=10u ng=1 ; 20 nA here gives 20 nA a trim stack
xmd2 md_1 vcmfb md_2 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd3 md_2 vcmfb md_3 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd4 md_3 vcmfb md_4 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd5 md_4 vcmfb md_5 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd6 md_5 vcmfb md_6 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd7 md_6 vcmfb md_7 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd8 md_7 vcmfb md_8 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd9 md_8 vcmfb md_9 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd10 md_9 vcmfb md_10 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd11 md_10 vcmfb md_11 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmd12 md_11 vcmfb vss vss sg13_hv_nmos w=0.5u l=10u ng=1

* matching diode
xmm1 dump dump mm_1 vss sg13_hv_nmos w=0.5u l=10u ng=1 ; equal drain voltages on the pair
xmm2 mm_1 dump mm_2 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm3 mm_2 dump mm_3 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm4 mm_3 dump mm_4 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm5 mm_4 dump mm_5 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm6 mm_5 dump mm_6 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm7 mm_6 dump mm_7 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm8 mm_7 dump mm_8 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm9 mm_8 dump mm_9 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm10 mm_9 dump mm_10 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm11 mm_10 dump mm_11 vss sg13_hv_nmos w=0.5u l=10u ng=1
xmm12 mm_11 dump vss vss sg13_hv_nmos w=0.5u l=10u ng=1

* power-down
xmsf vcmfb enb vss vss sg13_hv_nmos w=1u l=1u ng=1 ; under 1 pA off at fast and 70 C
xmsp outp enb vss vss sg13_hv_nmos w=1u l=1u ng=1 ; same as xmsf
xmsn outn enb vss vss sg13_hv_nmos w=1u l=1u ng=1 ; same as xmsf
.ends cmfb
