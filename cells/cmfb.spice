.subckt cmfb outp outn vcm vcmfb vbp enb vdd vss

* sense, each resistor eight serpentine units in series, interleaved with the other's
* a unit is written as the PCell draws it, 16 segments of l with b = 15 bends; the kit's
* model adds 0.68 um a bend, so eight units make 10190 um at w = 0.5 um, and as it
* narrows w by 0.08 um in all, 33 Mohm
xrsp1 outp rsp_1 vss rhigh w=0.5u l=78.97u b=15 ; 33 Mohm in all, 5.3/G of node loss
xrsp2 rsp_1 rsp_2 vss rhigh w=0.5u l=78.97u b=15
xrsp3 rsp_2 rsp_3 vss rhigh w=0.5u l=78.97u b=15
xrsp4 rsp_3 rsp_4 vss rhigh w=0.5u l=78.97u b=15
xrsp5 rsp_4 rsp_5 vss rhigh w=0.5u l=78.97u b=15
xrsp6 rsp_5 rsp_6 vss rhigh w=0.5u l=78.97u b=15
xrsp7 rsp_6 rsp_7 vss rhigh w=0.5u l=78.97u b=15
xrsp8 rsp_7 sense vss rhigh w=0.5u l=78.97u b=15
xrsn1 outn rsn_1 vss rhigh w=0.5u l=78.97u b=15 ; matches xrsp1 to xrsp8
xrsn2 rsn_1 rsn_2 vss rhigh w=0.5u l=78.97u b=15
xrsn3 rsn_2 rsn_3 vss rhigh w=0.5u l=78.97u b=15
xrsn4 rsn_3 rsn_4 vss rhigh w=0.5u l=78.97u b=15
xrsn5 rsn_4 rsn_5 vss rhigh w=0.5u l=78.97u b=15
xrsn6 rsn_5 rsn_6 vss rhigh w=0.5u l=78.97u b=15
xrsn7 rsn_6 rsn_7 vss rhigh w=0.5u l=78.97u b=15
xrsn8 rsn_7 sense vss rhigh w=0.5u l=78.97u b=15
* bottom plates on the node side, so the sense node carries only the top plates
xcsp sense outp cap_cmim w=25.8u l=25.8u ; 1 pF, cancels the body pole of xrsp1 to xrsp8
xcsn sense outn cap_cmim w=25.8u l=25.8u ; matches xcsp

* tail
xmt1 vdd vbp mt_1 vdd sg13_hv_pmos w=1.6u l=10u ng=1 ; 0.4 of an ota tail unit, 40 nA
xmt2 mt_1 vbp mt_2 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt3 mt_2 vbp mt_3 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt4 mt_3 vbp mt_4 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt5 mt_4 vbp mt_5 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt6 mt_5 vbp mt_6 vdd sg13_hv_pmos w=1.6u l=10u ng=1
xmt7 mt_6 vbp tail vdd sg13_hv_pmos w=1.6u l=10u ng=1

* error pair, each degeneration resistor two serpentine units of 2700 um in all,
* each transistor two halves in parallel
xrda1 tail rda_1 vss rhigh w=0.5u l=83.74u b=15 ; 8.7 Mohm in all, sets the loop crossover near 2 kHz
xrda2 rda_1 sa vss rhigh w=0.5u l=83.74u b=15
xrdb1 tail rdb_1 vss rhigh w=0.5u l=83.74u b=15 ; matches xrda1 and xrda2
xrdb2 rdb_1 sb vss rhigh w=0.5u l=83.74u b=15
xmpa1 dump sense sa sa sg13_hv_pmos w=2u l=10u ng=1 ; two halves make 40 um2 for under 1 mV of offset
xmpa2 dump sense sa sa sg13_hv_pmos w=2u l=10u ng=1
xmpb1 vcmfb vcm sb sb sg13_hv_pmos w=2u l=10u ng=1 ; matches xmpa1 and xmpa2
xmpb2 vcmfb vcm sb sb sg13_hv_pmos w=2u l=10u ng=1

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
