* channel: hand-written top level, included by every deck
.subckt channel inp inn vcm en outp outn vdd vss

* enable and bias
xenable en enb enbuf vdd vss enable
xbias enbuf enb vbp vbn vdd vss bias

* ota 1, input onto node 1
xota1 inp inn v1p v1n vbp vbn vcmfb1 vdd vss ota_in

* ota q, damping of node 1
xotaq v1n v1p v1p v1n vbp vbn vcmfb1 vdd vss ota

* ota 3, node 2 back onto node 1
xota3 outn outp v1p v1n vbp vbn vcmfb1 vdd vss ota

* ota 2, node 1 onto node 2
xota2 v1p v1n outp outn vbp vbn vcmfb2 vdd vss ota

* common-mode loops
xcmfb1 v1p v1n vcm vcmfb1 vbp enb vdd vss cmfb
xcmfb2 outp outn vcm vcmfb2 vbp enb vdd vss cmfb

* node 1, 36 pF floating in six 6.1 pF units, half each way round
xc1a v1p v1n cap_cmim w=63.6u l=63.6u
xc1b v1p v1n cap_cmim w=63.6u l=63.6u
xc1c v1p v1n cap_cmim w=63.6u l=63.6u
xc1d v1n v1p cap_cmim w=63.6u l=63.6u
xc1e v1n v1p cap_cmim w=63.6u l=63.6u
xc1f v1n v1p cap_cmim w=63.6u l=63.6u

* node 1, grounded 7.7 pF a side for the common-mode pole
xc1gp v1p vss cap_cmim w=71.5u l=71.5u
xc1gn v1n vss cap_cmim w=71.5u l=71.5u

* node 2, 55 pF floating in eight 6.8 pF units, half each way round
xc2a outp outn cap_cmim w=67.5u l=67.5u
xc2b outp outn cap_cmim w=67.5u l=67.5u
xc2c outp outn cap_cmim w=67.5u l=67.5u
xc2d outp outn cap_cmim w=67.5u l=67.5u
xc2e outn outp cap_cmim w=67.5u l=67.5u
xc2f outn outp cap_cmim w=67.5u l=67.5u
xc2g outn outp cap_cmim w=67.5u l=67.5u
xc2h outn outp cap_cmim w=67.5u l=67.5u

* node 2, grounded 1.9 pF a side
xc2gp outp vss cap_cmim w=35.7u l=35.7u
xc2gn outn vss cap_cmim w=35.7u l=35.7u

* output protection
xclamp outp outn vdd vss clamp

* estimated wire loads, 0.1 fF/um of Metal2 over the routed length
xwvbp vbp vss cparasitic c=150f
xwvbn vbn vss cparasitic c=150f
xwcm1 vcmfb1 vss cparasitic c=100f
xwcm2 vcmfb2 vss cparasitic c=50f
xw1p v1p vss cparasitic c=100f
xw1n v1n vss cparasitic c=100f
xwop outp vss cparasitic c=150f
xwon outn vss cparasitic c=150f
.ends channel
