enable_dc: switching threshold of the enable buffer, en swept up through the supply

* en is a fraction of vdd, so the sweep variable is the figure itself
vdd vdd 0 {vdd}
vfrac frac 0 0
ben en 0 v = v(frac)*v(vdd)
vhalf half 0 {vdd/2}

xdut en enb enbuf vdd 0 enable

.control
dc vfrac 0 1 0.5m
* enbuf rises once, when en passes the threshold of the first inverter
meas dc threshold_frac when v(enbuf)=v(half) rise=1
meas dc vdd_v find v(vdd) at=0.5
let threshold_v = threshold_frac*vdd_v
print threshold_frac threshold_v
.endc
.end
