* channel: hand-written top level, included by every deck
.subckt channel inp inn vcm en outp outn vdd vadc vss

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

* node 1, 36 pF floating and 7.7 pF grounded a side
xc1 v1p v1n vss cap_array1

* node 2, 55 pF floating and 1.9 pF grounded a side
xc2 outp outn vss cap_array2

* output protection
xclamp outp outn vadc vss clamp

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
