channel_tran: 50 Hz signal with a 4 kHz interferer through the whole channel after wake-up
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable edge at 100 us
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 pwl(0 0 100u 0 101u {vdd})
ren ensrc en 10k

* sensor, 0.4 Vpp differential at 50 Hz and 0.4 Vpp at 4 kHz, 10 kohm a side
vip sp 0 sin({vcm} 0.1 50 0 0 0)
vin sn 0 sin({vcm} -0.1 50 0 0 0)
vap sp ap sin(0 0.1 4k 0 0 0)
van sn an sin(0 -0.1 4k 0 0 0)
rsp ap inp 10k
rsn an inn 10k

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
save outp outn inp inn
tran 2u 60m 0 2u
let vdiff = v(outp)-v(outn)
let vin = v(inp)-v(inn)
wrdata channel_tran.dat vdiff vin
.endc
.end
