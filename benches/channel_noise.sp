channel_noise: noise of the whole channel, referred to the differential input
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 {vdd}
ren ensrc en 10k

* sensor, one differential source about vcm and 10 kohm a side
vid vid 0 dc 0 ac 1
bip sp 0 v={vcm}+v(vid)/2
bin sn 0 v={vcm}-v(vid)/2
rsp sp inp 10k
rsn sn inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc sampling capacitors
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u

* start near the working point
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.v1p)={vcm} v(xdut.v1n)={vcm}
.nodeset v(xdut.vbp)={vdd-1.0} v(xdut.vbn)=0.9 v(xdut.vcmfb1)=0.9 v(xdut.vcmfb2)=0.9

* as in channel_ac, 1 Tohm from each node to ground lets the slow corner's
* operating point solve; it enters the matrix only and adds no noise
.option rshunt=1e12

* ngspice refuses .noise under klu
.option sparse

.control
set wr_singlescale
set wr_vecnames
op
print v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.vbp) v(xdut.vbn) v(xdut.vcmfb1) v(xdut.vcmfb2)

* every point summarised, so each device's density is kept
noise v(outp,outn) vid dec 50 0.1 10k 1

* the device vectors go to a binary rawfile, since some of their names
* hold spaces or repeat, which a wrdata header can't carry
setplot noise1
set filetype=binary
write channel_noise_devices.raw
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata channel_noise.dat inoise onoise
.endc
.end
