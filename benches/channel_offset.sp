channel_offset: input-referred differential offset at dc, one mismatch sample a run
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 {vdd}
ren ensrc en 10k

* sensor at rest, 10 kohm a side; the dc steps give the gain, the ac
* excitation the cutoff of the same sample
vip sp vcmsrc dc 0 ac 0.5
vin sn vcmsrc dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc sampling capacitors
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u

* the gigaohm nodes need a start near their working point: outputs at vcm,
* the bias lines and both load-gate lines where the bias copies put them
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.v1p)={vcm} v(xdut.v1n)={vcm}
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.9 v(xdut.vcmfb1)=0.9 v(xdut.vcmfb2)=0.9

* at the slow corner (0 C) the gigaohm nodes inside the stacks leave the
* operating point without a solution, so 1 Tohm from each node to ground
* (3 pA at most, against 100 nA a side) lets it solve
.option rshunt=1e12

* the offset is a few mV on a 1.5 V node
.option reltol=1e-4

.control
op
let vo0 = v(outp)-v(outn)
alter vip dc = 0.005
alter vin dc = -0.005
op
let vo1 = v(outp)-v(outn)
let cm_out_v = (v(outp)+v(outn))/2
let dc_gain = (op2.vo1 - op1.vo0)/0.01
let offset_mv = op1.vo0/dc_gain*1000
print cm_out_v dc_gain offset_mv

* cutoff of this sample, 3 dB under its own low-frequency gain
ac dec 50 1 100k
let gain = db(v(outp)-v(outn))
let corner_level = gain[0]-3
meas ac cutoff_hz when gain=$&corner_level fall=1
.endc
.end
