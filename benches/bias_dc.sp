bias_dc: current of the bias block alone into a tail-stack copy, from an enable edge
* enable is a bench device here
.include $ROOT/cells/enable.spice

* supply and enable edge at 100 us
vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 100u 0 101u {vdd})
ren ensrc en 10k
xenable en enb enbuf vdd 0 enable
xdut enbuf enb vbp vbn vdd 0 bias

* copy of the tail current: one ota tail stack on vbp into 1.5 V
xp1 vdd vbp p_1 vdd sg13_hv_pmos w=4u l=10u ng=1
xp2 p_1 vbp p_2 vdd sg13_hv_pmos w=4u l=10u ng=1
xp3 p_2 vbp p_3 vdd sg13_hv_pmos w=4u l=10u ng=1
xp4 p_3 vbp p_4 vdd sg13_hv_pmos w=4u l=10u ng=1
xp5 p_4 vbp p_5 vdd sg13_hv_pmos w=4u l=10u ng=1
xp6 p_5 vbp p_6 vdd sg13_hv_pmos w=4u l=10u ng=1
xp7 p_6 vbp pd vdd sg13_hv_pmos w=4u l=10u ng=1
vp pd 0 1.5

* stack nodes snap at the enable edge, and with 10 fF or less to ground the
* step control fails there
.option cshunt=1e-13

* from zero, with the inner nodes of the pmos stacks at vdd, where their
* well leakage holds them in power-down
.ic v(xdut.mp_1)={vdd} v(xdut.mp_2)={vdd} v(xdut.mp_3)={vdd} v(xdut.mp_4)={vdd} v(xdut.mp_5)={vdd} v(xdut.mp_6)={vdd}
.ic v(p_1)={vdd} v(p_2)={vdd} v(p_3)={vdd} v(p_4)={vdd} v(p_5)={vdd} v(p_6)={vdd}

.control
save vp#branch
tran 1u 3m 0 1u uic
meas tran final_current avg vp#branch from=2.9m to=3m
let final_na = final_current*1e9
print final_na
.endc
.end
