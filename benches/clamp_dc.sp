clamp_dc: forward drop, leakage and capacitance of the clamp on each output

* forward drop: 100 nA into each output, vadc at vdd
vadc vadc 0 {vdd}
ifp 0 fp 100n
ifn 0 fn 100n
xf fp fn vadc 0 clamp

* leakage and capacitance: each output held at vcm through 10 kohm, vadc at vdd
vlp slp 0 dc {vcm} ac 1
vln sln 0 dc {vcm}
rlp slp lp 10k
rln sln ln 10k
xl lp ln vadc 0 clamp
vmp smp 0 dc {vcm}
vmn smn 0 dc {vcm} ac 1
rmp smp mp 10k
rmn smn mn 10k
xm mp mn vadc 0 clamp

* the default gmin of 1 pS across each junction would pass 2 pA, far more
* than the diodes leak
.option gmin=1e-18

.control
op
let forward_drop_p_v = v(fp) - v(vadc)
let forward_drop_n_v = v(fn) - v(vadc)
let forward_drop_v = forward_drop_p_v
if forward_drop_n_v > forward_drop_p_v
  let forward_drop_v = forward_drop_n_v
end
let leakage_p_pa = -i(vlp)*1e12
let leakage_n_pa = -i(vln)*1e12
print forward_drop_v forward_drop_p_v forward_drop_n_v leakage_p_pa leakage_n_pa

* admittance at the clamp's own port, so the source resistance drops out
ac lin 1 1k 1k
let omega = 2*pi*1k
let capacitance_p_ff = imag(-i(vlp)/v(lp))/omega*1e15
let capacitance_n_ff = imag(-i(vmn)/v(mn))/omega*1e15
print capacitance_p_ff capacitance_n_ff
.endc
.end
