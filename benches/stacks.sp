stacks: gm/id of the tail and load stacks at the working point of the channel
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 {vdd}
ren ensrc en 10k

* sensor at rest, 10 kohm a side
rsp vcmsrc inp 10k
rsn vcmsrc inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc sampling capacitors
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u

.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.v1p)={vcm} v(xdut.v1n)={vcm}
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.9 v(xdut.vcmfb1)=0.9 v(xdut.vcmfb2)=0.9

* replicas of one unit stack each, gates on the channel's own lines through a
* step source, drains held at the channel's own drain voltages
vgt gt xdut.vbp 0
vgn gn xdut.vbn 0
vg1 g1 xdut.vcmfb1 0
vg2 g2 xdut.vcmfb2 0

* tail of ota 2 and of ota 1 (ota_in, 1.15 times as wide), into their source nodes
et2 dt2 0 xdut.xota2.sa 0 1
vt2 dt2 st2 0
xt2a vdd gt t2_1 vdd sg13_hv_pmos w=4u l=10u ng=1
xt2b t2_1 gt t2_2 vdd sg13_hv_pmos w=4u l=10u ng=1
xt2c t2_2 gt t2_3 vdd sg13_hv_pmos w=4u l=10u ng=1
xt2d t2_3 gt t2_4 vdd sg13_hv_pmos w=4u l=10u ng=1
xt2e t2_4 gt t2_5 vdd sg13_hv_pmos w=4u l=10u ng=1
xt2f t2_5 gt t2_6 vdd sg13_hv_pmos w=4u l=10u ng=1
xt2g t2_6 gt st2 vdd sg13_hv_pmos w=4u l=10u ng=1
et1 dt1 0 xdut.xota1.sa 0 1
vt1 dt1 st1 0
xt1a vdd gt t1_1 vdd sg13_hv_pmos w=4.6u l=10u ng=1
xt1b t1_1 gt t1_2 vdd sg13_hv_pmos w=4.6u l=10u ng=1
xt1c t1_2 gt t1_3 vdd sg13_hv_pmos w=4.6u l=10u ng=1
xt1d t1_3 gt t1_4 vdd sg13_hv_pmos w=4.6u l=10u ng=1
xt1e t1_4 gt t1_5 vdd sg13_hv_pmos w=4.6u l=10u ng=1
xt1f t1_5 gt t1_6 vdd sg13_hv_pmos w=4.6u l=10u ng=1
xt1g t1_6 gt st1 vdd sg13_hv_pmos w=4.6u l=10u ng=1

* fixed load on outp, trim loads on node 1 and on outp
el2 dl2 0 outp 0 1
vl2 dl2 sl2 0
xl2a sl2 gn l2_1 0 sg13_hv_nmos w=2u l=10u ng=1
xl2b l2_1 gn l2_2 0 sg13_hv_nmos w=2u l=10u ng=1
xl2c l2_2 gn l2_3 0 sg13_hv_nmos w=2u l=10u ng=1
xl2d l2_3 gn l2_4 0 sg13_hv_nmos w=2u l=10u ng=1
xl2e l2_4 gn l2_5 0 sg13_hv_nmos w=2u l=10u ng=1
xl2f l2_5 gn l2_6 0 sg13_hv_nmos w=2u l=10u ng=1
xl2g l2_6 gn l2_7 0 sg13_hv_nmos w=2u l=10u ng=1
xl2h l2_7 gn l2_8 0 sg13_hv_nmos w=2u l=10u ng=1
xl2i l2_8 gn l2_9 0 sg13_hv_nmos w=2u l=10u ng=1
xl2j l2_9 gn l2_10 0 sg13_hv_nmos w=2u l=10u ng=1
xl2k l2_10 gn l2_11 0 sg13_hv_nmos w=2u l=10u ng=1
xl2l l2_11 gn 0 0 sg13_hv_nmos w=2u l=10u ng=1
er1 dr1 0 xdut.v1p 0 1
vr1 dr1 sr1 0
xr1a sr1 g1 r1_1 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1b r1_1 g1 r1_2 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1c r1_2 g1 r1_3 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1d r1_3 g1 r1_4 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1e r1_4 g1 r1_5 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1f r1_5 g1 r1_6 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1g r1_6 g1 r1_7 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1h r1_7 g1 r1_8 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1i r1_8 g1 r1_9 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1j r1_9 g1 r1_10 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1k r1_10 g1 r1_11 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr1l r1_11 g1 0 0 sg13_hv_nmos w=0.5u l=10u ng=1
er2 dr2 0 outp 0 1
vr2 dr2 sr2 0
xr2a sr2 g2 r2_1 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2b r2_1 g2 r2_2 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2c r2_2 g2 r2_3 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2d r2_3 g2 r2_4 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2e r2_4 g2 r2_5 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2f r2_5 g2 r2_6 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2g r2_6 g2 r2_7 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2h r2_7 g2 r2_8 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2i r2_8 g2 r2_9 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2j r2_9 g2 r2_10 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2k r2_10 g2 r2_11 0 sg13_hv_nmos w=0.5u l=10u ng=1
xr2l r2_11 g2 0 0 sg13_hv_nmos w=0.5u l=10u ng=1

* at the slow corner (0 C) the gigaohm nodes inside the stacks leave the
* operating point without a solution, so 1 Tohm from each node to ground
* (3 pA at most, against 100 nA a side) lets it solve
.option rshunt=1e12

.control
op
let it2 = -i(vt2)
let it1 = -i(vt1)
let il2 = i(vl2)
let ir1 = i(vr1)
let ir2 = i(vr2)
let vsg_m1 = v(xdut.xota2.sa) - v(xdut.v1p)
let vsg_m1_in = v(xdut.xota1.sa) - v(inp)
alter vgt dc = -0.001
alter vgn dc = 0.001
alter vg1 dc = 0.001
alter vg2 dc = 0.001
op
let tail_na = op1.it2*1e9
let tail_in_na = op1.it1*1e9
let load_na = op1.il2*1e9
let trim1_na = op1.ir1*1e9
let trim2_na = op1.ir2*1e9
let gmid_tail = (-i(vt2) - op1.it2)/0.001/op1.it2
let gmid_tail_in = (-i(vt1) - op1.it1)/0.001/op1.it1
let gmid_load = (i(vl2) - op1.il2)/0.001/op1.il2
let gmid_trim1 = (i(vr1) - op1.ir1)/0.001/op1.ir1
let gmid_trim2 = (i(vr2) - op1.ir2)/0.001/op1.ir2
let vsg_m1_v = op1.vsg_m1
let vsg_m1_in_v = op1.vsg_m1_in
print tail_na tail_in_na load_na trim1_na trim2_na
print gmid_tail gmid_tail_in gmid_load gmid_trim1 gmid_trim2
print vsg_m1_v vsg_m1_in_v
.endc
.end
