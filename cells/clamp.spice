* clamp: hand-written
.subckt clamp outp outn vadc vss

* to vadc, the adc's own supply
* the kit's esd diodes are modelled forward; its antenna diodes are not
xdvp vadc outp vss diodevdd_2kv ; 0.6 V at the 120 nA one side of ota 2 pushes
xdvn vadc outn vss diodevdd_2kv ; matches xdvp

* to vss
xdsp vadc outp vss diodevss_2kv ; holds an output above -0.6 V
xdsn vadc outn vss diodevss_2kv ; matches xdsp
.ends clamp
