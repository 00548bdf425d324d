adc_load: 50 Hz tone through the whole channel into the switched 2 pF sampling load of the adc
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* supply, references and enable edge at 100 us
vdd vdd 0 {vdd}
vcmref vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xcmdec vcm 0 cap_cmim w=73u l=73u
ven ensrc 0 pwl(0 0 100u 0 101u {vdd})
ren ensrc en 10k

* sensor, 0.4 Vpp differential at 50 Hz, 10 kohm a side
vip sp 0 sin({vcm} 0.1 50 0 0 0)
vin sn 0 sin({vcm} -0.1 50 0 0 0)
rsp sp inp 10k
rsn sn inn 10k

xdut inp inn vcm en code0 code1 code2 code3 code4 code5 outp outn vdd vddd vdd 0 channel

* adc clock at 4 kS/s with 20 ns edges, tracking for the first half of each
* 250 us period and resetting to vcm for the second; each phase rises only
* once the other has fallen to 0 V, and the edges abut without a gap because
* every further breakpoint costs some ten time steps of the whole channel.
* The adc starts converting 0.9 ms after the enable edge: with the clock
* running from 0 s in power-down, the first edges at fast held the step
* control for minutes within the first 20 us
vtrk trk 0 pulse(0 {vdd} 1m 20n 20n 124.96u 250u)
vtrkb trkb 0 pulse({vdd} 0 1m 20n 20n 124.96u 250u)
vrst rst 0 pulse(0 {vdd} 1.125m 20n 20n 124.96u 250u)
vrstb rstb 0 pulse({vdd} 0 1.125m 20n 20n 124.96u 250u)

* track switches, transmission gates from the outputs
xtnp outp trk holdp 0 sg13_hv_nmos w=1u l=0.5u ng=1
xtpp outp trkb holdp vdd sg13_hv_pmos w=2u l=0.5u ng=1
xtnn outn trk holdn 0 sg13_hv_nmos w=1u l=0.5u ng=1
xtpn outn trkb holdn vdd sg13_hv_pmos w=2u l=0.5u ng=1

* reset switches to vcm
xrnp vcm rst holdp 0 sg13_hv_nmos w=1u l=0.5u ng=1
xrpp vcm rstb holdp vdd sg13_hv_pmos w=2u l=0.5u ng=1
xrnn vcm rst holdn 0 sg13_hv_nmos w=1u l=0.5u ng=1
xrpn vcm rstb holdn vdd sg13_hv_pmos w=2u l=0.5u ng=1

* adc sampling capacitors
xadcp holdp 0 cap_cmim w=36.5u l=36.5u
xadcn holdn 0 cap_cmim w=36.5u l=36.5u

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
save outp outn inp inn holdp holdn trk rst
tran 20u 45m 0 20u
let vhold = v(holdp)-v(holdn)
let vin = v(inp)-v(inn)
wrdata adc_load.dat vhold vin v(outp) v(outn) v(trk) v(rst)
.endc
.end
