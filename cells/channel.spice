* channel: hand-written top level, included by every deck
.subckt channel inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vadc vss

* enable and bias
xenable en enb enbuf vdd vss enable
xbias enbuf enb vbp vbn vdd vss bias

* cutoff code to vdd levels, held at code 32 in power-down
xlu0 code0 enbuf enb vss s0 sb0 vddd vdd vss level_up
xlu1 code1 enbuf enb vss s1 sb1 vddd vdd vss level_up
xlu2 code2 enbuf enb vss s2 sb2 vddd vdd vss level_up
xlu3 code3 enbuf enb vss s3 sb3 vddd vdd vss level_up
xlu4 code4 enbuf enb vss s4 sb4 vddd vdd vss level_up
xlu5 code5 enbuf vss enb s5 sb5 vddd vdd vss level_up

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

* node 1, 37.3 pF floating at code 32 and 7.7 pF grounded a side
xc1 v1p v1n s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 vss cap_array1

* node 2, 55.8 pF floating at code 32 and 1.9 pF grounded a side
xc2 outp outn s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 vss cap_array2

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
xws0 s0 vss cparasitic c=60f
xws1 s1 vss cparasitic c=60f
xws2 s2 vss cparasitic c=60f
xws3 s3 vss cparasitic c=60f
xws4 s4 vss cparasitic c=60f
xws5 s5 vss cparasitic c=60f
xwsb0 sb0 vss cparasitic c=60f
xwsb1 sb1 vss cparasitic c=60f
xwsb2 sb2 vss cparasitic c=60f
xwsb3 sb3 vss cparasitic c=60f
xwsb4 sb4 vss cparasitic c=60f
xwsb5 sb5 vss cparasitic c=60f
.ends channel
