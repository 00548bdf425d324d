bias_start: bias current from a zero state, at the enable edge and on a supply ramp
.include $ROOT/cells/channel.spice
.include $ROOT/benches/code.inc

* case a: supply steady, enable edge at 100 us
vdda vdda 0 {vdd}
vcma vcmsa 0 {vcm}
rcma vcmsa vcma 100
xcmda vcma 0 cap_cmim w=73u l=73u
vena ensa 0 pwl(0 0 100u 0 101u {vdd})
rena ensa ena 10k
rspa vcmsa inpa 10k
rsna vcmsa inna 10k
xdut inpa inna vcma ena code0 code1 code2 code3 code4 code5 outpa outna vdda vddd vdda 0 channel
xadcpa outpa 0 cap_cmim w=36.5u l=36.5u
xadcna outna 0 cap_cmim w=36.5u l=36.5u

* copy of the tail current: one ota tail stack on vbp into 1.5 V
xpa1 vdda xdut.vbp pa_1 vdda sg13_hv_pmos w=4u l=10u ng=1
xpa2 pa_1 xdut.vbp pa_2 vdda sg13_hv_pmos w=4u l=10u ng=1
xpa3 pa_2 xdut.vbp pa_3 vdda sg13_hv_pmos w=4u l=10u ng=1
xpa4 pa_3 xdut.vbp pa_4 vdda sg13_hv_pmos w=4u l=10u ng=1
xpa5 pa_4 xdut.vbp pa_5 vdda sg13_hv_pmos w=4u l=10u ng=1
xpa6 pa_5 xdut.vbp pa_6 vdda sg13_hv_pmos w=4u l=10u ng=1
xpa7 pa_6 xdut.vbp pda vdda sg13_hv_pmos w=4u l=10u ng=1
vpa pda 0 1.5

* case b: supply ramps from 0 over 100 us from 10 us, enable tied to the supply
vddb vddb 0 pwl(0 0 10u 0 110u {vdd})
vcmb vcmsb 0 pwl(0 0 10u 0 110u {vcm})
rcmb vcmsb vcmb 100
xcmdb vcmb 0 cap_cmim w=73u l=73u
renb vddb enb 10k
rspb vcmsb inpb 10k
rsnb vcmsb innb 10k
xdutb inpb innb vcmb enb code0 code1 code2 code3 code4 code5 outpb outnb vddb vddd vddb 0 channel
xadcpb outpb 0 cap_cmim w=36.5u l=36.5u
xadcnb outnb 0 cap_cmim w=36.5u l=36.5u

xpb1 vddb xdutb.vbp pb_1 vddb sg13_hv_pmos w=4u l=10u ng=1
xpb2 pb_1 xdutb.vbp pb_2 vddb sg13_hv_pmos w=4u l=10u ng=1
xpb3 pb_2 xdutb.vbp pb_3 vddb sg13_hv_pmos w=4u l=10u ng=1
xpb4 pb_3 xdutb.vbp pb_4 vddb sg13_hv_pmos w=4u l=10u ng=1
xpb5 pb_4 xdutb.vbp pb_5 vddb sg13_hv_pmos w=4u l=10u ng=1
xpb6 pb_5 xdutb.vbp pb_6 vddb sg13_hv_pmos w=4u l=10u ng=1
xpb7 pb_6 xdutb.vbp pdb vddb sg13_hv_pmos w=4u l=10u ng=1
vpb pdb 0 pwl(0 0 10u 0 110u 1.5)

* stack nodes snap at the enable edge or after a supply ramp, and with 10 fF
* or less to ground the step control fails there
.option cshunt=1e-13

* case a starts from zero (uic) with its tail-stack inner nodes, the copy's
* too, at vdd; case b starts from a dead supply with every node at 0
.include $ROOT/benches/power_down.inc
.ic v(pa_1)={vdd} v(pa_2)={vdd} v(pa_3)={vdd} v(pa_4)={vdd} v(pa_5)={vdd} v(pa_6)={vdd}

* at most 1 us a step: with 5 us steps across the enable edge the step
* control loses the load-stack nodes of ota_in and stops (ff, bcs, 0 C)
* or crawls for minutes (ss, bcs, 0 C), while the circuit starts in both.
* 1 ms holds the start-ups of at most 0.2 ms and their final currents
* (make long-runs compares it with 3 ms)
.param stop = 1m
.tran 1u {stop} 0 1u uic

.control
set wr_singlescale
set wr_vecnames
save vpa#branch vpb#branch xdut.vbn
run
let ia = vpa#branch
let ib = vpb#branch
wrdata bias_start.dat ia ib
* peak of vbn after the enable edge, designed 0.88 V: the start-up kick
let vbn_peak_v = vecmax(v(xdut.vbn))
print vbn_peak_v
.endc
.end
