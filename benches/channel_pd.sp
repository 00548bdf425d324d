channel_pd: supply current of the channel held in power-down
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable held low
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 0
ren ensrc en 10k

* sensor at rest, 10 kohm a side
vip sp 0 {vcm}
vin sn 0 {vcm}
rsp sp inp 10k
rsn sn inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc sampling capacitors
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u

* the default gmin of 1 pS across every junction draws about 1.8 nA from vdd
* at tt, a thousand times the devices' own leakage there, so it is set far
* below the leakage being measured
.option gmin=1e-15

.control
save vdd#branch vddd#branch outp outn
tran 10u 2m 0 20u
meas tran iavg avg vdd#branch from=1m to=2m
meas tran ilogic avg vddd#branch from=1m to=2m
let idd_na = -(iavg+ilogic)*1e9
print idd_na
.endc
.end
