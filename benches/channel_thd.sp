channel_thd: distortion of a 1 Vpp differential 50 Hz tone through the whole channel
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 pwl(0 0 10u 0 11u {vdd})
ren ensrc en 10k

* sensor, 1 Vpp differential at 50 Hz, 10 kohm a side, its common mode
* vicm apart from vcm where a run sets it
.param vicm = {vcm}
vip sp 0 sin({vicm} 0.25 50 0 0 0)
vin sn 0 sin({vicm} -0.25 50 0 0 0)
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

* harmonics near -53 dBc; 1e-4 gives the same figure at tt and slow but
* stalls at fast
.option reltol=3e-4

* stack nodes snap at the enable edge or after a supply ramp, and with 10 fF
* or less to ground the step control fails there
.option cshunt=1e-13

.include $ROOT/benches/power_down.inc

.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn xdut.v1p xdut.v1n
tran 20u 140m 0 20u
let vdiff = v(outp)-v(outn)
let vin = v(inp)-v(inn)
wrdata channel_thd.dat vdiff vin v(outp) v(xdut.v1p)
.endc
.end
