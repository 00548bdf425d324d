code_step: cutoff code stepped 32 to 0 to 63 to 32 with 0.4 V differential dc at the input
.include $ROOT/cells/channel.spice

* supply, references and enable edge at 100 us
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 pwl(0 0 100u 0 101u {vdd})
ren ensrc en 10k

* sensor, 0.4 V differential, 10 kohm a side
.param vicm = {vcm}
vip sp 0 {vicm+0.2}
vin sn 0 {vicm-0.2}
rsp sp inp 10k
rsn sn inn 10k

* logic supply and the code at its levels, 1 kohm a pin, 1 us edges: 32
* until the first step, then 0, 63 and 32 again
.param first = 10m second = 25m third = 40m
vddd vddd 0 {vddd}
vcode0 codesrc0 0 pwl(0 0 {second} 0 {second+1u} {vddd} {third} {vddd} {third+1u} 0)
vcode1 codesrc1 0 pwl(0 0 {second} 0 {second+1u} {vddd} {third} {vddd} {third+1u} 0)
vcode2 codesrc2 0 pwl(0 0 {second} 0 {second+1u} {vddd} {third} {vddd} {third+1u} 0)
vcode3 codesrc3 0 pwl(0 0 {second} 0 {second+1u} {vddd} {third} {vddd} {third+1u} 0)
vcode4 codesrc4 0 pwl(0 0 {second} 0 {second+1u} {vddd} {third} {vddd} {third+1u} 0)
vcode5 codesrc5 0 pwl(0 {vddd} {first} {vddd} {first+1u} 0 {second} 0 {second+1u} {vddd})
rcode0 codesrc0 code0 1k
rcode1 codesrc1 code1 1k
rcode2 codesrc2 code2 1k
rcode3 codesrc3 code3 1k
rcode4 codesrc4 code4 1k
rcode5 codesrc5 code5 1k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc sampling capacitors, switched at 4 kS/s and returned to vcm
xadcp outp 0 cap_cmim w=36.5u l=36.5u
xadcn outn 0 cap_cmim w=36.5u l=36.5u
radcp outp vcm 125meg
radcn outn vcm 125meg

* in power-down the stack and well nodes float at gigaohms; 1 Tohm from
* each node lets the operating point at the slow corner solve
.option rshunt=1e12

* stack nodes snap at the enable edge, and with 10 fF or less to ground the
* step control fails there
.option cshunt=1e-13

.include $ROOT/benches/power_down.inc

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 50u 55m 0 50u
wrdata code_step.dat v(outp) v(outn)
.endc
.end
