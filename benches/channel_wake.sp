channel_wake: settling from the enable edge with 0.4 V differential dc at the input
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable edge at 100 us
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 pwl(0 0 100u 0 101u {vdd})
ren ensrc en 10k

* sensor, 0.4 V differential, 10 kohm a side, its common mode vicm apart
* from vcm where a run sets it
.param vicm = {vcm}
vip sp 0 {vicm+0.2}
vin sn 0 {vicm-0.2}
rsp sp inp 10k
rsn sn inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc sampling capacitors
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u

* in power-down the stack and well nodes float at gigaohms, and without
* a path to ground the operating point at the slow corner does not solve;
* 1 Tohm from each node carries a few pA against 100 nA a side
.option rshunt=1e12

* stack nodes snap at the enable edge or after a supply ramp, and with 10 fF
* or less to ground the step control fails there
.option cshunt=1e-13

.include $ROOT/benches/power_down.inc

.control
set wr_singlescale
set wr_vecnames
save outp outn xdut.v1p xdut.v1n xdut.vcmfb1 xdut.vcmfb2
tran 10u 15m 0 10u
let cm1 = (v(xdut.v1p)+v(xdut.v1n))/2
let vcmfb1 = v(xdut.vcmfb1)
let vcmfb2 = v(xdut.vcmfb2)
wrdata channel_wake.dat v(outp) v(outn) cm1 vcmfb1 vcmfb2
.endc
.end
