cap_ac: differential and common-mode capacitance of the integrator arrays

* each array twice, through 10 kohm a side: driven differentially about vcm,
* and with both sides tied and driven together against vss
vp1 sp1 0 dc {vcm} ac 0.5
vn1 sn1 0 dc {vcm} ac 0.5 180
rp1 sp1 p1 10k
rn1 sn1 n1 10k
xd1 p1 n1 0 cap_array1
vc1 sc1 0 dc {vcm} ac 1
rc1 sc1 c1 10k
xc1 c1 c1 0 cap_array1

vp2 sp2 0 dc {vcm} ac 0.5
vn2 sn2 0 dc {vcm} ac 0.5 180
rp2 sp2 p2 10k
rn2 sn2 n2 10k
xd2 p2 n2 0 cap_array2
vc2 sc2 0 dc {vcm} ac 1
rc2 sc2 c2 10k
xc2 c2 c2 0 cap_array2

* admittance at the array's own ports, so the source resistance drops out
.control
ac lin 1 300 300
let omega = 2*pi*300
let c1_diff_pf = imag(-i(vp1)/(v(p1)-v(n1)))/omega*1e12
let c1_cm_pf = imag(-i(vc1)/v(c1))/omega/2*1e12
let c2_diff_pf = imag(-i(vp2)/(v(p2)-v(n2)))/omega*1e12
let c2_cm_pf = imag(-i(vc2)/v(c2))/omega/2*1e12
print c1_diff_pf c1_cm_pf c2_diff_pf c2_cm_pf
.endc
.end
