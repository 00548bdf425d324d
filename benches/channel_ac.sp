channel_ac: differential small-signal response of the whole channel
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 {vdd}
ren ensrc en 10k

* sensor, 10 kohm a side, its common mode vicm apart from vcm where a run sets it
.param vicm = {vcm}
vip sp 0 dc {vicm} ac 0.5
vin sn 0 dc {vicm} ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc sampling capacitors
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u

* the adc's 2 pF a side switched at 4 kS/s and returned to vcm, as a resistor
radcp outp vcm 125meg
radcn outn vcm 125meg

* the gigaohm nodes need a start near their working point: outputs at vcm,
* the bias lines and both load-gate lines where the bias copies put them
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.v1p)={vcm} v(xdut.v1n)={vcm}
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.9 v(xdut.vcmfb1)=0.9 v(xdut.vcmfb2)=0.9

* at the slow corner (0 C) the gigaohm nodes inside the stacks leave the
* operating point without a solution, so 1 Tohm from each node to ground
* (3 pA at most, against 100 nA a side) lets it solve
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
op
print v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.vbp) v(xdut.vbn) v(xdut.vcmfb1) v(xdut.vcmfb2)
let vlogic = v(vddd)
set logic = $&vlogic
ac dec 50 1 100k
let gain = db(v(outp)-v(outn))
wrdata channel_ac.dat gain

* the ends of the code: every bank off, then every bank on
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
ac dec 50 1 100k
let gain = db(v(outp)-v(outn))
wrdata channel_ac_code0.dat gain
alter vcode0 dc = $logic
alter vcode1 dc = $logic
alter vcode2 dc = $logic
alter vcode3 dc = $logic
alter vcode4 dc = $logic
alter vcode5 dc = $logic
ac dec 50 1 100k
let gain = db(v(outp)-v(outn))
wrdata channel_ac_code63.dat gain
.endc
.end
