* clamp: hand-written
.subckt clamp outp outn vdd vss

* to vss, n+ in the substrate
xdnp vss outp dantenna l=1.0u w=1.0u
xdnn vss outn dantenna l=1.0u w=1.0u

* to vdd, p+ in the n-well
xdpp outp vdd dpantenna l=1.0u w=1.0u
xdpn outn vdd dpantenna l=1.0u w=1.0u
.ends clamp
