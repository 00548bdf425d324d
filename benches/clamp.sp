clamp: vadc and vcm lost together under a running channel, overloaded and with 0.4 V dc in
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply and enable edge at 100 us
vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 100u 0 101u {vdd})
ren ensrc en 10k

* vadc and vcm, each from its own source, fall together over 50 us from
* 8 ms, stay at 0 V for 3 ms and come back over 50 us
.param fall = 8m
.param edge = 50u
.param down = 3m
vadcsrc adcs 0 pwl(0 {vdd} {fall} {vdd} {fall+edge} 0 {fall+edge+down} 0 {fall+2*edge+down} {vdd})
radc adcs adcm 100
vadcm adcm vadc 0
vcmref vcmsrc 0 pwl(0 {vcm} {fall} {vcm} {fall+edge} 0 {fall+edge+down} 0 {fall+2*edge+down} {vcm})
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u

* sensor, 0.4 V differential, 10 kohm a side; with overload = 1 inp goes
* to vdd and inn to ground from 3 ms with 10 us edges
.param overload = 1
vip sp 0 pwl(0 {vcm+0.2} 3m {vcm+0.2} 3.01m {vcm+0.2+overload*(vdd-vcm-0.2)})
vin sn 0 pwl(0 {vcm-0.2} 3m {vcm-0.2} 3.01m {vcm-0.2-overload*(vcm-0.2)})
rsp sp inp 10k
rsn sn inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vadc 0 channel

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
save outp outn vadc vadcm#branch
tran 10u 26m 0 10u
let iadc = -i(vadcm)
wrdata clamp_overload.dat v(outp) v(outn) v(vadc) iadc

alterparam overload = 0
reset
save outp outn vadc vadcm#branch
tran 10u 26m 0 10u
let iadc = -i(vadcm)
wrdata clamp_dc.dat v(outp) v(outn) v(vadc) iadc
.endc
.end
