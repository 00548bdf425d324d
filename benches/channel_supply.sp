channel_supply: supply current of the enabled channel, inputs at common mode
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 pwl(0 0 100u 0 101u {vdd})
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

* stack nodes snap at the enable edge or after a supply ramp, and with 10 fF
* or less to ground the step control fails there
.option cshunt=1e-13

* with the level shifters' inner nodes floating in power-down the operating
* point at tt finds no solution; 100 Tohm from each node gives it one and
* moves the supply current by under 0.1 nA (0.45 nA at 1 Tohm)
.option rshunt=1e14

.include $ROOT/benches/power_down.inc

.control
save vdd#branch vddd#branch outp outn
tran 10u 20m 0 20u
meas tran iavg avg vdd#branch from=15m to=20m
meas tran ilogic avg vddd#branch from=15m to=20m
let idd_ua = -(iavg+ilogic)*1e6
print idd_ua
.endc
.end
