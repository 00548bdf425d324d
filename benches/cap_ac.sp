cap_ac: differential capacitance of the integrator arrays at codes 0, 32 and 63

* code lines as level_up sets them: s high and sb low for a set bit, each
* line held at vdd or vss through 10 kohm
.subckt code0 s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 vdd vss
r0 s0 vss 10k
r1 s1 vss 10k
r2 s2 vss 10k
r3 s3 vss 10k
r4 s4 vss 10k
r5 s5 vss 10k
rb0 sb0 vdd 10k
rb1 sb1 vdd 10k
rb2 sb2 vdd 10k
rb3 sb3 vdd 10k
rb4 sb4 vdd 10k
rb5 sb5 vdd 10k
.ends code0

.subckt code32 s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 vdd vss
r0 s0 vss 10k
r1 s1 vss 10k
r2 s2 vss 10k
r3 s3 vss 10k
r4 s4 vss 10k
r5 s5 vdd 10k
rb0 sb0 vdd 10k
rb1 sb1 vdd 10k
rb2 sb2 vdd 10k
rb3 sb3 vdd 10k
rb4 sb4 vdd 10k
rb5 sb5 vss 10k
.ends code32

.subckt code63 s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 vdd vss
r0 s0 vdd 10k
r1 s1 vdd 10k
r2 s2 vdd 10k
r3 s3 vdd 10k
r4 s4 vdd 10k
r5 s5 vdd 10k
rb0 sb0 vss 10k
rb1 sb1 vss 10k
rb2 sb2 vss 10k
rb3 sb3 vss 10k
rb4 sb4 vss 10k
rb5 sb5 vss 10k
.ends code63

vdd vdd 0 {vdd}

* each array once a code, driven differentially about vcm through 10 kohm a side
vp sp 0 dc {vcm} ac 0.5
vn sn 0 dc {vcm} ac 0.5 180

rp1c0 sp p1c0 10k
rn1c0 sn n1c0 10k
xl1c0 s1c0_0 s1c0_1 s1c0_2 s1c0_3 s1c0_4 s1c0_5 b1c0_0 b1c0_1 b1c0_2 b1c0_3 b1c0_4 b1c0_5 vdd 0 code0
xa1c0 p1c0 n1c0 s1c0_0 s1c0_1 s1c0_2 s1c0_3 s1c0_4 s1c0_5 b1c0_0 b1c0_1 b1c0_2 b1c0_3 b1c0_4 b1c0_5 0 cap_array1

rp1c32 sp p1c32 10k
rn1c32 sn n1c32 10k
xl1c32 s1c32_0 s1c32_1 s1c32_2 s1c32_3 s1c32_4 s1c32_5 b1c32_0 b1c32_1 b1c32_2 b1c32_3 b1c32_4 b1c32_5 vdd 0 code32
xa1c32 p1c32 n1c32 s1c32_0 s1c32_1 s1c32_2 s1c32_3 s1c32_4 s1c32_5 b1c32_0 b1c32_1 b1c32_2 b1c32_3 b1c32_4 b1c32_5 0 cap_array1

rp1c63 sp p1c63 10k
rn1c63 sn n1c63 10k
xl1c63 s1c63_0 s1c63_1 s1c63_2 s1c63_3 s1c63_4 s1c63_5 b1c63_0 b1c63_1 b1c63_2 b1c63_3 b1c63_4 b1c63_5 vdd 0 code63
xa1c63 p1c63 n1c63 s1c63_0 s1c63_1 s1c63_2 s1c63_3 s1c63_4 s1c63_5 b1c63_0 b1c63_1 b1c63_2 b1c63_3 b1c63_4 b1c63_5 0 cap_array1

rp2c0 sp p2c0 10k
rn2c0 sn n2c0 10k
xl2c0 s2c0_0 s2c0_1 s2c0_2 s2c0_3 s2c0_4 s2c0_5 b2c0_0 b2c0_1 b2c0_2 b2c0_3 b2c0_4 b2c0_5 vdd 0 code0
xa2c0 p2c0 n2c0 s2c0_0 s2c0_1 s2c0_2 s2c0_3 s2c0_4 s2c0_5 b2c0_0 b2c0_1 b2c0_2 b2c0_3 b2c0_4 b2c0_5 0 cap_array2

rp2c32 sp p2c32 10k
rn2c32 sn n2c32 10k
xl2c32 s2c32_0 s2c32_1 s2c32_2 s2c32_3 s2c32_4 s2c32_5 b2c32_0 b2c32_1 b2c32_2 b2c32_3 b2c32_4 b2c32_5 vdd 0 code32
xa2c32 p2c32 n2c32 s2c32_0 s2c32_1 s2c32_2 s2c32_3 s2c32_4 s2c32_5 b2c32_0 b2c32_1 b2c32_2 b2c32_3 b2c32_4 b2c32_5 0 cap_array2

rp2c63 sp p2c63 10k
rn2c63 sn n2c63 10k
xl2c63 s2c63_0 s2c63_1 s2c63_2 s2c63_3 s2c63_4 s2c63_5 b2c63_0 b2c63_1 b2c63_2 b2c63_3 b2c63_4 b2c63_5 vdd 0 code63
xa2c63 p2c63 n2c63 s2c63_0 s2c63_1 s2c63_2 s2c63_3 s2c63_4 s2c63_5 b2c63_0 b2c63_1 b2c63_2 b2c63_3 b2c63_4 b2c63_5 0 cap_array2

* the current through each plus resistor over the voltage across the array's own
* ports, so the source resistance drops out
.control
ac lin 1 300 300
let omega = 2*pi*300
let c1_code0_pf = imag((v(sp)-v(p1c0))/1e4/(v(p1c0)-v(n1c0)))/omega*1e12
let c1_code32_pf = imag((v(sp)-v(p1c32))/1e4/(v(p1c32)-v(n1c32)))/omega*1e12
let c1_code63_pf = imag((v(sp)-v(p1c63))/1e4/(v(p1c63)-v(n1c63)))/omega*1e12
let c2_code0_pf = imag((v(sp)-v(p2c0))/1e4/(v(p2c0)-v(n2c0)))/omega*1e12
let c2_code32_pf = imag((v(sp)-v(p2c32))/1e4/(v(p2c32)-v(n2c32)))/omega*1e12
let c2_code63_pf = imag((v(sp)-v(p2c63))/1e4/(v(p2c63)-v(n2c63)))/omega*1e12
print c1_code0_pf
print c1_code32_pf
print c1_code63_pf
print c2_code0_pf
print c2_code32_pf
print c2_code63_pf
.endc
.end
