channel_sleep: power-down from a settled state with 0.4 V differential dc at the input
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references, enable edge at 100 us and a falling edge over 10 us at
* 8 ms, since a 1 us falling edge stops the step control in the clamp at fast
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 pwl(0 0 100u 0 101u {vdd} 8m {vdd} 8.01m 0)
ren ensrc en 10k

* sensor, 0.4 V differential, 10 kohm a side
vip sp 0 {vcm+0.2}
vin sn 0 {vcm-0.2}
rsp sp inp 10k
rsn sn inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc sampling capacitors
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u

* a shunt from each node to ground solves the operating point in power-down,
* as in channel_wake, but 1 Tohm there carries about 1.8 nA at tt once the
* channel is off. 1000 Tohm carries about 2 pA and runs five times longer at tt.
.option rshunt=1e15

* stack nodes snap at the enable edges, and with 10 fF or less to ground
* the step control fails there
.option cshunt=1e-13

* the default gmin of 1 pS would draw about 1.8 nA, as in channel_pd
.option gmin=1e-15

.include $ROOT/benches/power_down.inc

.control
set wr_singlescale
set wr_vecnames
save outp outn vdd#branch
tran 10u 12m 0 10u
meas tran ion avg vdd#branch from=7m to=8m
meas tran ioff find vdd#branch at=9m
meas tran outp_off find v(outp) at=9m
meas tran outn_off find v(outn) at=9m
let on_ua = -ion*1e6
let off_na = -ioff*1e9
let off_cm_v = (outp_off+outn_off)/2
print on_ua off_na off_cm_v
let idd = -vdd#branch
wrdata channel_sleep.dat v(outp) v(outn) idd
.endc
.end
